#!/usr/bin/env bash
# Every tool and kit sel-weave uses, checked before anything runs (make setup, so both README
# commands and CI). What Debian packages in a version that serves us is installed with apt-get
# (apt-get update once, only when something is missing); what no registry serves gets ONE
# line naming it, and exit 1. Nothing is skipped later for a missing tool: it fails here.
#
# Not checked: netgen (LVS is the kit's KLayout deck; nothing here calls netgen).
set -uo pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
PYTHON=${PYTHON:-python3}

fail() { echo "check_tools: $*" >&2; exit 1; }

# tool -> Debian package that serves it ("" = no registry serves a version we can use:
# Debian 13 has ngspice 44 (we need 45), no magic and no OpenROAD/OpenSTA of this age, and its
# yosys 0.52 lacks read_slang, which the flow's yosys has built in).
declare -A DEBIAN=(
  [make]=make [git]=git [iverilog]=iverilog [vvp]=iverilog [klayout]=klayout
  [ngspice]="" [magic]="" [sta]="" [openroad]="" [yosys]="")
ORDER=(make git ngspice magic iverilog vvp sta openroad klayout yosys)

missing_pkgs=()
for tool in "${ORDER[@]}"; do
  command -v "$tool" >/dev/null 2>&1 && continue
  pkg=${DEBIAN[$tool]}
  [ -n "$pkg" ] || fail "$tool is not on PATH and no package registry here serves it: install it on PATH"
  missing_pkgs+=("$pkg")
done
if ! "$PYTHON" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then
  missing_pkgs+=(python3 python3-venv)
fi

if [ ${#missing_pkgs[@]} -gt 0 ]; then
  [ "$(id -u)" = 0 ] || fail "missing Debian package(s) ${missing_pkgs[*]}: run as root, or apt-get install them"
  echo "check_tools: apt-get install ${missing_pkgs[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq >/dev/null || fail "apt-get update failed"
  apt-get install -y -qq "${missing_pkgs[@]}" >/dev/null || fail "apt-get install ${missing_pkgs[*]} failed"
  for tool in "${ORDER[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is still not on PATH after apt-get install"
  done
  "$PYTHON" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null \
    || fail "$PYTHON is not Python >= 3.11 with venv"
fi

# Versions that matter.
ngspice --version 2>/dev/null | grep -q "ngspice-45" \
  || fail "ngspice 45 is needed, found: $(ngspice --version 2>&1 | grep -o 'ngspice-[0-9]*' | head -1)"
yosys -p 'help read_slang' >/dev/null 2>&1 || fail "yosys without read_slang built in: the flow needs it"

# The kit, its runners' Python and the flow: from no registry; one line each.
kit=$PDK_ROOT/ihp-sg13g2
for f in libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds libs.ref/sg13g2_stdcell/lib \
         libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py \
         libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/magic/ihp-sg13g2.magicrc \
         libs.tech/librelane/openrcx; do
  [ -e "$kit/$f" ] || fail "the IHP SG13G2 kit is not complete at $kit (no $f): set PDK_ROOT"
done
[ -x "$PYTHON_EXE" ] || fail "PYTHON_EXE=$PYTHON_EXE (the kit runners' Python) does not exist"
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || fail "PYTHON_EXE=$PYTHON_EXE has no klayout module"
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] \
  || fail "OpenROAD-flow-scripts with platform ihp-sg13g2 not found at FLOW_HOME=$FLOW_HOME"

echo "check_tools: ok ($(ngspice --version 2>&1 | grep -o 'ngspice-[0-9]*' | head -1), magic $(magic --version 2>/dev/null), $(iverilog -V 2>&1 | head -1 | cut -d' ' -f1-4), $(sta -no_init -version 2>/dev/null | head -1 | cut -d" " -f1-2), openroad $(openroad -version 2>/dev/null | head -1 | tr -d " "), $(klayout -v 2>/dev/null), $(yosys -V 2>/dev/null | cut -d' ' -f1-2); kit $kit; flow $FLOW_HOME)"
