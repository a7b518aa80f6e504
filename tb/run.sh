#!/usr/bin/env bash
# Logic bench in Icarus: tb/run.sh [model parameter file]
set -uo pipefail
cd "$(dirname "$0")/.."

params=${1:-${MODEL_PARAMS:-model/params/tt.txt}}
seed=${LOGIC_SEED:-1}
bursts=${LOGIC_BURSTS:-40}
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
  echo "tb/run.sh: $*" >&2
  exit 1
}

[ -f "$params" ] || fail "no model parameter file $params"
command -v iverilog >/dev/null || fail "iverilog is not installed"
command -v vvp >/dev/null || fail "vvp is not installed"

# build
iverilog -g2012 -s logic_tb -o "$out/logic_tb.vvp" rtl/seq.sv model/sampler.sv tb/logic_tb.sv \
  >"$out/logic_tb.compile.log" 2>&1 || { cat "$out/logic_tb.compile.log" >&2; fail "logic_tb does not compile"; }
iverilog -g2012 -s reset_tb -o "$out/reset_tb.vvp" rtl/seq.sv tb/reset_tb.sv \
  >"$out/reset_tb.compile.log" 2>&1 || { cat "$out/reset_tb.compile.log" >&2; fail "reset_tb does not compile"; }

# run
vvp -n "$out/logic_tb.vvp" +model_params="$params" +seed="$seed" +bursts="$bursts" \
  +summary="$out/logic_tb.summary" >"$out/logic_tb.log" 2>&1 || { tail -n 20 "$out/logic_tb.log" >&2; fail "logic_tb failed"; }
vvp -n "$out/reset_tb.vvp" >"$out/reset_tb.log" 2>&1 || { tail -n 20 "$out/reset_tb.log" >&2; fail "reset_tb failed"; }

# figures, only when every expected line is there
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic_tb.summary")
checked=$(sed -n 's/^checked \([0-9][0-9]*\) samples.*/\1/p' "$out/logic_tb.summary")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset_tb.log")
[ "$(echo "$failures" | wc -w)" = 1 ] || fail "no single failures line in $out/logic_tb.summary"
[ "$(echo "$checked" | wc -w)" = 1 ] || fail "no single checked line in $out/logic_tb.summary"
[ "$checked" -gt 0 ] || fail "logic_tb checked no sample"
[ "$(echo "$unknowns" | wc -w)" = 1 ] || fail "no single unknowns line in $out/reset_tb.log"

echo "model parameters: $params"
grep -v '^failures = ' "$out/logic_tb.summary"
grep '^reset_tb: ' "$out/reset_tb.log"
echo "failures = $failures"
echo "unknowns = $unknowns"
