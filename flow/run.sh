#!/usr/bin/env bash
# the stock flow on the clock logic, in the kit's 1.2 V standard cells, and its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
for tool in yosys openroad make python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$work"
work=$(cd "$work" && pwd)

# yosys's abc can hang where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=2
export ISOCASH_ROOT=$root

# make lvs fails as installed, so the flow stops at finish
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/clkgen/base
export FLOW_RESULTS=$results
export SLOW_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1 || {
  tail -n 20 "$work/timing.log" >&2
  echo "flow: timing of the routed design failed, see $work/timing.log" >&2
  exit 1
}

python3 "$root/flow/figures.py" "$work"
