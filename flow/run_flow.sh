#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -ge 1 ]]; then
  work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
cores=${NUM_CORES:-3}

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

# tools and kit
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the flow's Makefile"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
for lib in "$slow_lib" "$fast_lib"; do
  [[ -f $lib ]] || fail "missing $lib"
done

# fresh work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results,sta}
mkdir -p "$work/sta"
results=$work/results/ihp-sg13g2/bgr_cal/base

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# stock flow
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow: routed in $((SECONDS - start)) s, $work" >&2

# sign-off timing, one corner at a time
for corner in slow fast; do
  lib=$slow_lib
  [[ $corner == fast ]] && lib=$fast_lib
  if ! STA_CORNER=$corner STA_LIBERTY=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
      STA_SDC=$root/flow/bgr_cal.sdc STA_REPORT=$work/sta/$corner.rpt \
      openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta/$corner.log" 2>&1; then
    tail -n 20 "$work/sta/$corner.log" >&2
    fail "STA at the $corner corner failed"
  fi
done

# final layout
if ! CHECK_ODB=$results/6_final.odb CHECK_REPORT=$work/sta/final.rpt \
    openroad -no_init -threads "$cores" -exit "$root/flow/final_checks.tcl" > "$work/sta/final.log" 2>&1; then
  tail -n 20 "$work/sta/final.log" >&2
  fail "the final layout check failed"
fi

python3 "$root/flow/report.py" "$work/sta/slow.rpt" "$work/sta/fast.rpt" "$work/sta/final.rpt"
