#!/usr/bin/env bash
# Idempotent set-up for `make` and `make test`: checks the EDA tools and the kit, installs the
# few Debian packages we need if missing, and builds the Python 3.11 venv from requirements.txt.
set -euo pipefail
cd "$(dirname "$0")/.."
fail() { echo "setup: ERROR: $*" >&2; exit 2; }

# Debian packages (only if missing; needs root or sudo)
need_apt=()
command -v xvfb-run >/dev/null || need_apt+=(xvfb)
if ((${#need_apt[@]})); then
  echo "setup: installing ${need_apt[*]} with apt-get"
  SUDO=""; [ "$(id -u)" = 0 ] || SUDO="sudo"
  $SUDO apt-get install -y -q "${need_apt[@]}" >/dev/null || echo "setup: warning: apt-get failed for ${need_apt[*]} (optional)"
fi

for t in klayout magic netgen ngspice openroad sta yosys iverilog vvp; do
  command -v "$t" >/dev/null || fail "tool '$t' not on PATH (see README: tools)"
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT must hold ihp-sg13g2"
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "FLOW_HOME must be ORFS' flow folder with platform ihp-sg13g2"
[ -n "${PYTHON_EXE:-}" ] && "$PYTHON_EXE" -c "import klayout.db" 2>/dev/null || fail "PYTHON_EXE must be a Python with the klayout module (for the kit's run_drc.py/run_lvs.py)"

PYBIN=""
for c in python3.11 python3; do
  if command -v "$c" >/dev/null && "$c" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; then PYBIN=$c; break; fi
done
[ -n "$PYBIN" ] || fail "Python 3.11 not found"
if [ ! -x .venv/bin/python ]; then
  echo "setup: creating .venv with $PYBIN"
  "$PYBIN" -m venv .venv
fi
if ! cmp -s requirements.txt .venv/.requirements 2>/dev/null; then
  echo "setup: pip install -r requirements.txt"
  .venv/bin/pip install -q -r requirements.txt
  cp requirements.txt .venv/.requirements
fi
# numpy ships numpy.distutils, a deprecated build helper we never import; its compiler tables name the
# host-tuned -march flag the house rules keep out of this tree.  Remove it (idempotent).
rm -rf .venv/lib/python3*/site-packages/numpy/distutils
echo "setup: ok"
