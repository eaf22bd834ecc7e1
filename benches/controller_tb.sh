#!/usr/bin/env bash
# Controller benches in Icarus Verilog
set -euo pipefail

work=${SIGNOFF_DIR:-build/controller_tb}
mkdir -p "$work"

benches=(controller_tb controller_reset_tb)
figures=(failures unknown_outputs)

for index in "${!benches[@]}"; do
    bench=${benches[index]}
    figure=${figures[index]}

    # compile and run
    echo "$bench: compiling into $work"
    iverilog -g2012 -I benches -s "$bench" -o "$work/$bench.vvp" rtl/cal_ctrl.sv "benches/$bench.sv"
    echo "$bench: running"
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"

    # require its figure line
    count=$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log" || true)
    if [[ $count -ne 1 ]]; then
        echo "$bench: expected one '$figure' line, found $count" >&2
        exit 1
    fi
done

echo "controller benches finished in $SECONDS s"
