#!/usr/bin/env bash
set -u

bench=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)

case "$bench" in
    logic_bench)
        sources=("$root/rtl/sar_logic.sv" "$root/model/sar_adc_model.sv" "$root/benches/logic_bench.sv")
        arguments=("+parameters=$root/tests/cases/model_parameters_logic.txt" "+seed=5")
        figure=failures
        ;;
    logic_reset)
        sources=("$root/rtl/sar_logic.sv" "$root/benches/logic_reset.sv")
        arguments=()
        figure=unknown_outputs
        ;;
    *)
        echo "usage: bash benches/logic_run.sh logic_bench|logic_reset" >&2
        exit 2
        ;;
esac

folder=${SIGNOFF_DIR:-$root/build/work/logic_run/$bench}
mkdir -p "$folder" || exit 1
rm -f "$folder/$bench.vvp" "$folder/$bench.log"

# COMPILE
if ! iverilog -g2012 -s "$bench" -o "$folder/$bench.vvp" "${sources[@]}"; then
    echo "$bench: compilation failed" >&2
    exit 1
fi

# SIMULATE
vvp -n "$folder/$bench.vvp" "${arguments[@]}" > "$folder/$bench.log" 2>&1
status=$?
grep -v "^$figure = " "$folder/$bench.log"

if [ $status -ne 0 ]; then
    echo "$bench: simulation failed with status $status" >&2
    exit 1
fi

# FIGURE
# Only a lone, whole figure line counts; anything else means the bench did not finish.
lines=$(grep -Ec "^$figure = [0-9]+$" "$folder/$bench.log")
if [ "$lines" -ne 1 ]; then
    echo "$bench: expected one line \"$figure = N\", found $lines" >&2
    exit 1
fi
grep -E "^$figure = [0-9]+$" "$folder/$bench.log"
