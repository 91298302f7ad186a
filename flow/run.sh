#!/bin/bash
# dabtag_ctrl through the stock flow on sky130hd, then its final layout timed at the slow and fast corners
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/dabtag_ctrl/base
logs=$work/logs/sky130hd/dabtag_ctrl/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

if [ ! -f "$root/flow/config.mk" ]; then
  echo "run.sh: start it from the project's root" >&2
  exit 1
fi

# every run starts from the RTL
rm -rf "$work"
mkdir -p "$work"

# A make that calls this script must not hand its flags or job server to the flow's own make.
start=$SECONDS
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s"

# sign-off timing, one corner at a time
for corner in slow fast; do
  case $corner in
    slow) file=sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) file=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! CORNER=$corner LIBERTY="$liberty/$file" RESULTS_DIR="$results" SDC="$root/flow/constraint.sdc" \
      REPORT="$work/timing_$corner.rpt" \
      openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$work/timing_slow.rpt" "$work/timing_fast.rpt"
