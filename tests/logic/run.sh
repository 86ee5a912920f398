#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# COMPILE AND RUN
for bench in logic reset; do
    iverilog -g2012 -Wall -o "$out/tb_$bench" rtl/zoom_ctrl.sv "tests/logic/tb_$bench.sv"
    vvp -n "$out/tb_$bench" > "$out/tb_$bench.log"
done

# FAILING CHECKS
grep -E '^(FAIL|UNKNOWN) ' "$out/tb_logic.log" "$out/tb_reset.log" | head -n 200 || true
grep -hE ' checked, | samples of ' "$out/tb_logic.log" "$out/tb_reset.log" || true

# FIGURES
failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$out/tb_logic.log")
x_outputs=$(sed -nE 's/^x_outputs = ([0-9]+)$/\1/p' "$out/tb_reset.log")
if [ -z "$failures" ] || [ -z "$x_outputs" ]; then
    echo "logic: a bench printed no figure (logs in $out)" >&2
    exit 1
fi
echo "failures = $failures"
echo "x_outputs = $x_outputs"
