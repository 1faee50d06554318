"""Process pools that share make's cores: every pool of the project runs through `imap()`.

A recipe that make starts holds one job slot.  A pool inside it runs its first task on that slot
and each further task at once only on a slot it takes from make's jobserver (GNU make 4.4:
`--jobserver-auth=fifo:PATH` in MAKEFLAGS), given back when the task ends; so `make -jN` never has
more than N processes at work, however many recipes run pools.  Outside make (a direct
`python -m ...`), a pool runs at most `workers()` tasks at once: NPROC (the Makefile and .ci/run
export it), else the machine's core count.  Under a make that names a jobserver this process
cannot open, a pool runs one task at a time.

    imap(fn, items, workers=None, threads=False)   yields (index, result) as tasks end
    workers(default=None)                           the most tasks a pool here runs at once
"""
from __future__ import annotations

import os
import re
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait


class JobServerError(RuntimeError):
    pass


def workers(default: int | None = None) -> int:
    """NPROC when set (a positive integer), else `default`, else the machine's core count."""
    v = os.environ.get("NPROC", "").strip()
    if v:
        if not v.isdigit() or int(v) < 1:
            raise JobServerError(f"NPROC={v!r}: give a positive number of cores")
        return int(v)
    return max(1, default or os.cpu_count() or 1)


class JobServer:
    """make's jobserver, when this process runs under `make -jN` (None fields otherwise)."""

    def __init__(self, makeflags: str | None = None):
        flags = os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags
        self.rfd = self.wfd = None
        self.held: list[bytes] = []
        self.parallel = bool(re.search(r"(?:^|\s)-j\d*|--jobs", flags))
        m = re.search(r"--jobserver-auth=fifo:(\S+)", flags)
        if m:
            try:
                self.rfd = os.open(m.group(1), os.O_RDONLY | os.O_NONBLOCK)
                self.wfd = os.open(m.group(1), os.O_WRONLY)
            except OSError:
                self.close()
        self.usable = self.rfd is not None

    def try_take(self) -> bool:
        if not self.usable:
            return False
        try:
            b = os.read(self.rfd, 1)
        except BlockingIOError:
            return False
        if not b:
            return False
        self.held.append(b)
        return True

    def give(self):
        if self.held:
            os.write(self.wfd, self.held.pop())

    def close(self):
        while self.held:
            self.give()
        for fd in (self.rfd, self.wfd):
            if fd is not None:
                os.close(fd)
        self.rfd = self.wfd = None


def limit(want: int, js: JobServer) -> int:
    """The most tasks at once: `want` outside make or under a usable jobserver (which then bounds
    it further, slot by slot); 1 under a parallel make whose jobserver cannot be opened."""
    if js.parallel and not js.usable:
        return 1
    return max(1, want)


class _TokenWaiter:
    """A thread that waits (select, no time limit) until make's fifo has a slot and takes it, or
    until cancel(); `future` completes with True (a slot taken) or False (cancelled)."""

    def __init__(self, js: JobServer):
        import select
        import threading
        from concurrent.futures import Future
        self.future = Future()
        self.cancel_r, self.cancel_w = os.pipe()

        def wait():
            while True:
                ready, _, _ = select.select([js.rfd, self.cancel_r], [], [])
                if self.cancel_r in ready:
                    self.future.set_result(False)
                    return
                if js.try_take():                 # another process may have taken it first
                    self.future.set_result(True)
                    return
        self.thread = threading.Thread(target=wait, daemon=True)
        self.thread.start()

    def cancel(self):
        os.write(self.cancel_w, b"x")
        self.thread.join()
        for fd in (self.cancel_r, self.cancel_w):
            os.close(fd)


def imap(fn, items, workers_: int | None = None, threads: bool = False):
    """Run fn(item) for every item; yield (index, result) in the order the tasks end.  An exception
    in a task is raised here after the running tasks have ended and every slot is given back.
    No time limit anywhere: it waits for a task to end or for make to free a slot."""
    items = list(items)
    if not items:
        return
    js = JobServer()
    waiter = None
    try:
        most = min(len(items), limit(workers_ if workers_ is not None else workers(), js))
        if most == 1:
            for i, it in enumerate(items):
                yield i, fn(it)
            return
        Ex = ThreadPoolExecutor if threads else ProcessPoolExecutor
        todo = list(enumerate(items))[::-1]
        running = {}
        own = True                  # this recipe's own slot is free
        with Ex(most) as ex:
            try:
                while todo or running:
                    while todo and len(running) < most:
                        # under make: the first task on this recipe's own slot, each further one on
                        # a slot taken from make; outside make: up to `most` at once
                        if not js.parallel:
                            slot = None
                        elif own:
                            slot, own = "own", False
                        elif waiter is not None and waiter.future.done():
                            took = waiter.future.result()
                            waiter.cancel()
                            waiter = None
                            if not took:
                                break
                            slot = "taken"
                        elif js.try_take():
                            slot = "taken"
                        else:
                            break
                        i, it = todo.pop()
                        running[ex.submit(fn, it)] = (i, slot)
                    hungry = bool(js.parallel and todo and len(running) < most)
                    if hungry and waiter is None:
                        waiter = _TokenWaiter(js)
                    elif not hungry and waiter is not None:     # a slot we no longer need: back
                        waiter.cancel()
                        if waiter.future.result():
                            js.give()
                        waiter = None
                    watch = set(running) | ({waiter.future} if hungry else set())
                    done, _ = wait(watch, return_when=FIRST_COMPLETED)
                    for f in done:
                        if f not in running:
                            continue                # the waiter: a slot is ours, taken above
                        i, slot = running.pop(f)
                        if slot == "taken":
                            js.give()
                        elif slot == "own":
                            own = True
                        yield i, f.result()
            finally:
                for f in running:
                    f.cancel()
    finally:
        if waiter is not None:
            waiter.cancel()          # a slot it took is among js.held: close() gives it back
        js.close()


class slots:
    """`with slots(want) as n:` n threads for a multi-threaded tool (ORFS's NUM_CORES): this
    recipe's own slot and up to want - 1 more that make's jobserver has free now (not waited for),
    given back on exit; `want` (at least 1) outside make."""

    def __init__(self, want: int):
        self.want = max(1, int(want))
        self.js = None

    def __enter__(self) -> int:
        self.js = JobServer()
        if not self.js.parallel:
            return self.want
        n = 1
        while n < self.want and self.js.try_take():
            n += 1
        return n

    def __exit__(self, *exc):
        self.js.close()
        return False


class char_jobs(slots):
    """The characteriser's pool (gtl/char.py runs GTL_JOBS workers of its own; its text is hashed
    into lib/manifest.json, so an edit to it would make every committed Liberty stale):
    `with char_jobs():` sets GTL_JOBS to this recipe's slot and the ones free now (slots()), up to
    GTL_JOBS if the caller set it, else NPROC, and restores it on exit."""

    def __init__(self):
        v = os.environ.get("GTL_JOBS", "").strip()
        self.old = os.environ.get("GTL_JOBS")
        super().__init__(int(v) if v.isdigit() and int(v) > 0 else workers())

    def __enter__(self) -> int:
        n = super().__enter__()
        os.environ["GTL_JOBS"] = str(n)
        return n

    def __exit__(self, *exc):
        if self.old is None:
            os.environ.pop("GTL_JOBS", None)
        else:
            os.environ["GTL_JOBS"] = self.old
        return super().__exit__(*exc)
