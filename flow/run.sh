#!/usr/bin/env bash
# usage: flow/run.sh   (work folder $SIGNOFF_DIR/flow, or build/flow)
set -euo pipefail

die() {
  echo "flow: $*" >&2
  exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || die "$tool not found"
done
[ -f "$flow_home/Makefile" ] || die "no ORFS flow in $flow_home"
[ -f build/synth/sequencer.v ] || die "no build/synth/sequencer.v, run make sequencer first"

work=${SIGNOFF_DIR:-build}
mkdir -p "$work"
work=$(cd "$work" && pwd)/flow
rm -rf "$work"
mkdir -p "$work"

# the benches' netlist, with tie cells on the flip-flops' constant resets,
# since the router takes a net at a constant for a supply
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
yosys -q -l "$work/tie.log" -p "read_liberty -lib $liberty; read_verilog build/synth/sequencer.v;
  hierarchy -check -top sequencer; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
  opt_clean; write_verilog -noattr $work/sequencer.v" || die "tie cells could not be added, see $work/tie.log"

# place and route, with no make flags from a calling make
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" FLOW_NETLIST="$work/sequencer.v" NUM_CORES=1 >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  die "the flow failed, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# one session for each corner, as sign-off times them
for corner in slow fast; do
  FLOW_CORNER=$corner FLOW_RESULTS=$results PROJECT_ROOT="$root" \
    openroad -no_init -threads 1 -exit flow/slack.tcl >"$work/slack_$corner.rpt" 2>&1 \
    || { tail -n 20 "$work/slack_$corner.rpt" >&2; die "timing at $corner failed"; }
done

python3 flow/figures.py --slack "$work/slack_slow.rpt" "$work/slack_fast.rpt" \
  --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt"
