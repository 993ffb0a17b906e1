#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh  compile and run the calla_ctrl Icarus bench
# ------------------------------------------------------------------
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
figures='^(failures|reset_unknown) = '

# The RTL carries no delays, so the default time unit it gets is harmless.
if ! iverilog -g2012 -Wall -Wno-timescale -s calla_ctrl_tb -o "$out/calla_ctrl_tb.vvp" \
        rtl/calla_ctrl.sv tb/calla_ctrl_tb.sv > "$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "run.sh: compilation failed" >&2
    exit 1
fi
cat "$out/compile.log" >&2

if ! vvp -n "$out/calla_ctrl_tb.vvp" > "$out/sim.log" 2>&1; then
    grep -v -E "$figures" "$out/sim.log" >&2
    echo "run.sh: simulation failed" >&2
    exit 1
fi

# each figure exactly once, as a whole number
for name in failures reset_unknown; do
    if [ "$(grep -c -E "^$name = [0-9]+\$" "$out/sim.log")" != 1 ]; then
        grep -v -E "$figures" "$out/sim.log" >&2
        echo "run.sh: no single $name line in the simulation log" >&2
        exit 1
    fi
done

cat "$out/sim.log"
