"""A picture of a layout (PNG, SIZE pixels along its longer side), rendered by KLayout's LayoutView with the kit's layer properties.

    python -m pnr.picture GDS PNG [--size PIXELS]

Runs in $PYTHON_EXE (it has the klayout module) as a child process; the kit's
libs.tech/klayout/tech/sg13g2.lyp colours the layers.  Exit 2 when the GDS, the layer properties or
the rendering is missing: a report that names a picture must have it.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from gtl.env import EnvError, kit_path, kit_python

_RENDER = """
import sys
import klayout.lay as lay
v = lay.LayoutView()
v.load_layout(sys.argv[1], 0)
v.load_layer_props(sys.argv[3])
v.max_hier()
v.zoom_fit()
# the picture takes the layout's aspect: SIZE pixels along its longer side
b = v.active_cellview().layout().top_cell().dbbox()
n = int(sys.argv[4])
w, h = (n, max(int(n * b.height() / b.width()), n // 8)) if b.width() >= b.height() else (max(int(n * b.width() / b.height()), n // 8), n)
v.save_image(sys.argv[2], w, h)
"""


def render(gds: Path, png: Path, size: int = 800) -> Path:
    gds, png = Path(gds), Path(png)
    lyp = kit_path("libs.tech/klayout/tech/sg13g2.lyp")
    for f, what in ((gds, "layout"), (lyp, "kit layer properties")):
        if not Path(f).is_file():
            raise EnvError(f"picture: {what} {f} missing")
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_suffix(".tmp.png")
    p = subprocess.run([kit_python(), "-c", _RENDER, str(gds), str(tmp), str(lyp), str(size)],
                       capture_output=True, text=True)
    if p.returncode or not tmp.is_file() or tmp.stat().st_size == 0:
        raise EnvError(f"picture: KLayout did not render {gds.name}: {(p.stderr or p.stdout).strip()[-300:]}")
    tmp.replace(png)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--size", type=int, default=800)
    a = ap.parse_args(argv)
    try:
        render(Path(a.gds), Path(a.png), a.size)
    except EnvError as e:
        print(f"pnr picture: error: {e}", file=sys.stderr)
        return 2
    print(f"pnr picture: {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
