#!/usr/bin/env bash
# Icarus benches of the model: bash tests/logic/run.sh [all|bench|reset|patterns] [folder]
# The folder defaults to $SIGNOFF_DIR, then build/logic. Prints the figures only.
# MODEL_PARAMS names another folder holding bagrbl_params.svh (default: model).
set -euo pipefail
cd "$(dirname "$0")/../.."

mode=${1:-all}
out=${2:-${SIGNOFF_DIR:-build/logic}}
params=${MODEL_PARAMS:-model}
mkdir -p "$out"

[ -f "$params/bagrbl_params.svh" ] || { echo "no $params/bagrbl_params.svh" >&2; exit 1; }
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

sources=(model/bagrbl.sv rtl/bagrbl_counter.sv)

# the counter has no delays and no timescale of its own, so its inherited timescale is no warning
simulate() {
  local name=$1 bench=$2
  if ! iverilog -g2012 -Wall -Wno-timescale -I "$params" -o "$out/$name.vvp" "${sources[@]}" "$bench" \
      > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    exit 1
  fi
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log" >&2
    exit 1
  fi
  grep '^FAIL' "$out/$name.log" | head -n 20 >&2 || true
}

# the bench's last line before $finish must be the figure
figure() {
  local name=$1 log=$2 line
  line=$(grep -v '\$finish called' "$out/$log.log" | tail -n 1)
  if ! [[ $line =~ ^$name\ =\ [0-9]+$ ]]; then
    echo "no '$name = N' line at the end of $out/$log.log" >&2
    exit 1
  fi
  echo "$line"
}

case $mode in
  all | bench | reset)
    if [ "$mode" != reset ]; then
      simulate logic tests/logic/tb_logic.sv
      figure failures logic
    fi
    if [ "$mode" != bench ]; then
      simulate reset tests/logic/tb_reset.sv
      figure reset_unknowns reset
    fi
    ;;
  patterns)
    simulate patterns tests/logic/patterns.sv
    grep -E '^[a-z_]+ errors = [0-9]+' "$out/patterns.log"
    total=$(figure pattern_errors patterns)
    echo "$total"
    [ "$total" = "pattern_errors = 0" ]
    ;;
  *)
    echo "usage: bash tests/logic/run.sh [all|bench|reset|patterns] [folder]" >&2
    exit 2
    ;;
esac
