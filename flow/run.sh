#!/bin/sh
# Runs the OpenROAD flow of the wake-up sequencer in a fresh folder and prints its figures.
set -eu

update_netlist=0
if [ "${1:-}" = "--update-netlist" ]; then
  update_netlist=1
  shift
fi
base=${1:-${SIGNOFF_DIR:-}}
if [ -z "$base" ]; then
  echo "usage: sh flow/run.sh [--update-netlist] FOLDER (or SIGNOFF_DIR set)" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd -P)
base=$(realpath -m "$base")
case "$base/" in
  "$root/build/"*) ;;
  "$root/"*) echo "flow/run.sh: $base lies in the source tree" >&2; exit 2 ;;
esac
mkdir -p "$base"
work=$base/orfs
if [ -e "$work" ]; then
  echo "flow/run.sh: $work holds an earlier run; give every run its own folder" >&2
  exit 2
fi
mkdir "$work"

# FLOW
export TMPDIR=/tmp
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 OR_SEED=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow/run.sh: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

# POWER-DOWN POWER AND CELL NETLIST
export RESULTS_DIR=$work/results/ihp-sg13g2/wake_seq/base
export POWER_REPORT=$work/power_down.rpt
export CDL_NETLIST=$work/wake_seq_routed.cdl
export FAST_LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CELL_SPICE=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
openroad -exit -no_init "$root/flow/power_down.tcl" > "$work/power_down.log" 2>&1 \
  || { tail -n 20 "$work/power_down.log"; exit 1; }
openroad -exit -no_init "$root/flow/cdl.tcl" > "$work/cdl.log" 2>&1 \
  || { tail -n 20 "$work/cdl.log"; exit 1; }
python3 "$root/flow/spice_netlist.py" "$CDL_NETLIST" "$work/wake_seq_routed.spice"

# FIGURES
# The fast Liberty is characterised at 1.32 V, the DVDD of the fast corner, but
# at -40 C, so pd_dvdd_ua holds far less leakage than at 125 C. The pdcur bench
# gives the 125 C figure from the cells' transistor netlists.
python3 "$root/flow/figures.py" "$work" 1.32

# NETLIST AGAINST THE COMMITTED COPY
if [ "$update_netlist" = 1 ]; then
  cp "$work/wake_seq_routed.spice" "$root/flow/wake_seq_routed.spice"
  echo "flow/wake_seq_routed.spice written"
elif ! cmp -s "$work/wake_seq_routed.spice" "$root/flow/wake_seq_routed.spice"; then
  diff "$root/flow/wake_seq_routed.spice" "$work/wake_seq_routed.spice" | head -n 20
  echo "flow/run.sh: flow/wake_seq_routed.spice differs from this run's netlist; run make flow-netlist" >&2
  exit 1
fi
