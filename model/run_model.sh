#!/usr/bin/env bash
# usage: model/run_model.sh PARAMS [--reads N] [--seed S]
set -euo pipefail

die() {
  echo "run_model: $*" >&2
  exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)

[ $# -ge 1 ] || die "usage: $0 PARAMS [--reads N] [--seed S]"
params=$1
shift
reads=0
seed=1
while [ $# -gt 0 ]; do
  case "$1" in
    --reads)
      [ $# -ge 2 ] || die "--reads needs a count"
      reads=$2
      shift 2
      ;;
    --seed)
      [ $# -ge 2 ] || die "--seed needs a number"
      seed=$2
      shift 2
      ;;
    *)
      die "unknown argument '$1'"
      ;;
  esac
done
[[ "$reads" =~ ^[0-9]+$ ]] && [ "$reads" -le 2000000000 ] || die "bad read count '$reads'"
[[ "$seed" =~ ^[0-9]+$ ]] && [ "$seed" -le 2147483647 ] || die "bad seed '$seed'"
[ -f "$params" ] || die "missing parameter file $params"
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || die "$tool not found"
done

sources=("$root/model/sram16x16.sv" "$root/rtl/sequencer.sv" "$root/model/model_run.sv")
for file in "${sources[@]}"; do
  [ -f "$file" ] || die "missing input $file"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  run_dir=$SIGNOFF_DIR/model
else
  run_dir=$root/build/model/$(basename "$params" .txt)
fi
rm -rf "$run_dir"
mkdir -p "$run_dir"

if ! iverilog -g2012 -o "$run_dir/model_run.vvp" "${sources[@]}" >"$run_dir/compile.log" 2>&1; then
  cat "$run_dir/compile.log" >&2
  die "compilation failed"
fi

status=0
vvp -n "$run_dir/model_run.vvp" "+params=$params" "+reads=$reads" "+seed=$seed" \
  >"$run_dir/run.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -q -e "model error" -e "FATAL" "$run_dir/run.log"; then
  cat "$run_dir/run.log" >&2
  die "model run failed (exit $status)"
fi

names=(model_access_ns model_dv_mv)
[ "$reads" -eq 0 ] || names+=(reads read_failures read_fail_log10_upper read_margin_sigma)
number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
for name in "${names[@]}"; do
  lines=$(grep -E "^$name = $number\$" "$run_dir/run.log" || true)
  [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] \
    || die "expected exactly one '$name = number' line in $run_dir/run.log"
  echo "$lines"
done
