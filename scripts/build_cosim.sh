#!/usr/bin/env bash
# Build the calibration logic for d_cosim

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
vlnggen="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"
name=karvane_cal_cosim

# Check the tools
for tool in ngspice verilator g++ make; do
    if ! command -v "$tool" > /dev/null; then
        echo "build_cosim: $tool not found" >&2
        exit 1
    fi
done
if [ ! -f "$vlnggen" ]; then
    echo "build_cosim: vlnggen not found at $vlnggen" >&2
    exit 1
fi

# Prepare a clean work folder
mkdir -p "$1"
outdir="$(cd "$1" && pwd)"
work="$outdir/work"
rm -rf "$work" "$outdir/$name.so"
mkdir -p "$work/home"
echo "build_cosim: work folder $work"

# Isolate the tools from the caller
# Inherited compiler flags are dropped because they could carry -march=native, which gcc 12 miscompiles on some hosts.
export HOME="$work/home"
export OBJCACHE=""
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS MAKEFLAGS

# Copy the sources
# vlnggen names its library after the first source ending in .v, so the wrapper is copied under that name.
cp "$root/logic/karvane_cal.sv" "$work/karvane_cal.sv"
cp "$root/logic/$name.sv" "$work/$name.v"

# Run Verilator through vlnggen
echo "build_cosim: verilating and compiling $name (log in $work/vlnggen.log)"
status=0
(cd "$work" && ngspice -b "$vlnggen" -- -Wall --top-module "$name" karvane_cal.sv "$name.v") \
    > "$work/vlnggen.log" 2>&1 || status=$?

# Check the result
# vlnggen exits with status 0 even when Verilator or the compiler fails, so the log and the library are checked.
if [ "$status" -ne 0 ] || grep -q -E '^%(Error|Warning)|error:' "$work/vlnggen.log" || [ ! -f "$work/$name.so" ]; then
    cat "$work/vlnggen.log" >&2
    echo "build_cosim: FAILED, no $name.so was built" >&2
    exit 1
fi
if grep -q -- '-march=native' "$work/vlnggen.log"; then
    echo "build_cosim: FAILED, the compiler was given -march=native" >&2
    exit 1
fi

# Install the library
cp "$work/$name.so" "$outdir/$name.so"
echo "build_cosim: built $outdir/$name.so"
