#!/usr/bin/env bash
# Calibration logic bench

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
outdir="${SIGNOFF_DIR:-$root/build/logic}"
rtl="$root/logic/karvane_cal.sv"

# Check the tools and sources
for tool in verilator iverilog vvp g++ make; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic_bench: $tool not found" >&2
        exit 1
    fi
done
for source in "$rtl" "$root/logic/karvane_cal_tb.sv" "$root/logic/karvane_cal_reset_tb.sv"; do
    if [ ! -f "$source" ]; then
        echo "logic_bench: $source not found" >&2
        exit 1
    fi
done

# Prepare a clean work folder
mkdir -p "$outdir"
work="$(cd "$outdir" && pwd)/logic_bench"
rm -rf "$work"
mkdir -p "$work/verilator" "$work/icarus"
echo "logic_bench: work folder $work"

# Isolate the compiler from the caller
# Inherited flags are dropped because they could carry -march=native, which gcc 12 miscompiles on some hosts.
export OBJCACHE=""
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS MAKEFLAGS

# Build the testbench with Verilator
# The C++ is compiled without optimization and in one unit, because the build costs far more than the run.
echo "logic_bench: building the Verilator testbench (log in $work/verilator/build.log)"
if ! verilator --binary --timing --timescale 1ns/1ps -j 1 --top-module karvane_cal_tb \
        --Mdir "$work/verilator" -o karvane_cal_tb \
        -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
        "$rtl" "$root/logic/karvane_cal_tb.sv" > "$work/verilator/build.log" 2>&1; then
    cat "$work/verilator/build.log" >&2
    echo "logic_bench: FAILED, the Verilator build stopped" >&2
    exit 1
fi
if [ ! -x "$work/verilator/karvane_cal_tb" ]; then
    echo "logic_bench: FAILED, no testbench binary was built" >&2
    exit 1
fi
if grep -q -- '-march=native' "$work/verilator/build.log"; then
    echo "logic_bench: FAILED, the compiler was given -march=native" >&2
    exit 1
fi

# Run the testbench
echo "logic_bench: running the Verilator testbench (log in $work/verilator/run.log)"
# The figure line is held back and printed last.
set +e
"$work/verilator/karvane_cal_tb" 2>&1 | tee "$work/verilator/run.log" \
    | sed -u -n -E '/^(failures = |- )/!s/^/logic_bench: /p'
status="${PIPESTATUS[0]}"
set -e
if [ "$status" -ne 0 ]; then
    echo "logic_bench: FAILED, the Verilator testbench exited with status $status" >&2
    exit 1
fi

# Build and run the reset test with Icarus
echo "logic_bench: building the Icarus reset test (log in $work/icarus/build.log)"
if ! iverilog -g2012 -o "$work/icarus/karvane_cal_reset_tb.vvp" -s karvane_cal_reset_tb \
        "$rtl" "$root/logic/karvane_cal_reset_tb.sv" > "$work/icarus/build.log" 2>&1; then
    cat "$work/icarus/build.log" >&2
    echo "logic_bench: FAILED, the Icarus build stopped" >&2
    exit 1
fi
echo "logic_bench: running the Icarus reset test (log in $work/icarus/run.log)"
set +e
vvp -n "$work/icarus/karvane_cal_reset_tb.vvp" 2>&1 | tee "$work/icarus/run.log" \
    | sed -u -n -E '/^unknown_outputs = |\$finish called/!s/^/logic_bench: /p'
status="${PIPESTATUS[0]}"
set -e
if [ "$status" -ne 0 ]; then
    echo "logic_bench: FAILED, the Icarus reset test exited with status $status" >&2
    exit 1
fi

# Read one figure line from a log
figure() {
    local name="$1" log="$2" lines
    lines="$(grep -c -E "^$name = " "$log" || true)"
    if [ "$lines" -ne 1 ] || ! grep -q -E "^$name = [0-9]+\$" "$log"; then
        echo "logic_bench: FAILED, $log has no single line '$name = N'" >&2
        return 1
    fi
    grep -E "^$name = " "$log" | sed -E "s/^$name = //"
}

failures="$(figure failures "$work/verilator/run.log")"
unknown_outputs="$(figure unknown_outputs "$work/icarus/run.log")"

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
