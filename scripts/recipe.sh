#!/bin/bash
# make's SHELL (Makefile): runs one recipe line in bash.  When GTL_LEDGER names the cost ledger of
# this make run and GTL_TARGET the target being made (both exported by the Makefile), the line's
# cost is appended to the ledger (gtl/cost.py reads it):
#   recipe <target> - <wall s> <user s> <sys s> <exit code>
# user and sys count every process the line started and waited for (tool runs included).
if [ -z "${GTL_LEDGER:-}" ] || [ -z "${GTL_TARGET:-}" ] || [ ! -x /usr/bin/time ]; then
  exec /bin/bash "$@"      # set-up before /usr/bin/time is installed, or outside a counted run
fi
exec /usr/bin/time -a -o "$GTL_LEDGER" -f "recipe $GTL_TARGET - %e %U %S %x" /bin/bash "$@"
