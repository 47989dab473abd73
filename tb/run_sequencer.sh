#!/usr/bin/env bash
# usage: tb/run_sequencer.sh [--figures] rtl|netlist|model   (from the repository root)
# Exits 1 when the bench reports a failure. With --figures it exits 0 after any
# simulation that finished and printed its figures, so that the figures carry
# the verdict (signoff's bench); a crash, a time-out or a missing figure still
# exits non-zero.
set -euo pipefail

die() {
  echo "run_sequencer: $*" >&2
  exit 2
}

figures_only=0
if [ "${1:-}" = "--figures" ]; then
  figures_only=1
  shift
fi
[ $# -eq 1 ] || die "usage: $0 [--figures] rtl|netlist|model"
mode=$1
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || die "$tool not found"
done

bench=tb/sequencer_tb.sv
plusargs=()
case "$mode" in
  rtl)
    sources=(rtl/sequencer.sv)
    ;;
  netlist)
    [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
    models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    sources=(build/synth/sequencer.v "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v")
    ;;
  model)
    bench=tb/model_tb.sv
    sources=(model/sram16x16.sv rtl/sequencer.sv)
    plusargs=(+params=tests/cases/model/params_tt.txt)
    [ -f tests/cases/model/params_tt.txt ] || die "missing input tests/cases/model/params_tt.txt"
    ;;
  *)
    die "unknown mode '$mode', expected rtl, netlist or model"
    ;;
esac

for file in "$bench" "${sources[@]}"; do
  [ -f "$file" ] || die "missing input $file"
done

run_dir=build/sim/sequencer_$mode
rm -rf "$run_dir"
mkdir -p "$run_dir"

# the kit models draw "sorry" notes for ifnone paths, so compiler output goes to a log
if ! iverilog -g2012 -o "$run_dir/sequencer_tb.vvp" "${sources[@]}" "$bench" \
    >"$run_dir/compile.log" 2>&1; then
  cat "$run_dir/compile.log" >&2
  die "compilation failed"
fi

status=0
timeout 60 vvp -n "$run_dir/sequencer_tb.vvp" "${plusargs[@]}" >"$run_dir/sim.log" 2>&1 || status=$?
cat "$run_dir/sim.log"
[ "$status" -ne 124 ] || die "simulation timed out"

figure() {
  local values
  values=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$run_dir/sim.log")
  [ "$(printf '%s' "$values" | grep -c .)" -eq 1 ] \
    || die "expected exactly one '$1 = N' line in $run_dir/sim.log"
  echo "$values"
}
failures=$(figure failures)
reset_unknowns=$(figure reset_unknowns)

[ "$status" -eq 0 ] || die "vvp exited with $status"
if [ "$failures" -ne 0 ] || [ "$reset_unknowns" -ne 0 ]; then
  if [ "$figures_only" -eq 1 ]; then
    echo "run_sequencer: $mode failed on its figures"
    exit 0
  fi
  echo "run_sequencer: $mode FAILED" >&2
  exit 1
fi
echo "run_sequencer: $mode passed"
