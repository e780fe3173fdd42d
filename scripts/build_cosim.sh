#!/usr/bin/env bash
# Builds mixer_control into a d_cosim library for ngspice (build/cosim/mixer_cal_cosim.so)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/cosim
library=$out/mixer_cal_cosim.so

for tool in ngspice verilator g++; do
    command -v "$tool" > /dev/null || { echo "cosim: $tool not found" >&2; exit 1; }
done

mkdir -p "$out"
cd "$out"
rm -rf mixer_cal_cosim_obj_dir "$library" build.log

# vlnggen names the library after the first source ending in .v, so we give it a link with that ending.
ln -sf "$root/rtl/mixer_cal_cosim.sv" mixer_cal_cosim.v

# ngspice exits 0 even when vlnggen stops, so the library itself is the proof.
ngspice vlnggen -- -sv --top-module mixer_cal_cosim -Wall \
    mixer_cal_cosim.v "$root/rtl/mixer_control.sv" "$root/rtl/mixer_cal.sv" "$root/rtl/lo_select.sv" > build.log 2>&1 || true
if [[ ! -s $library ]]; then
    cat build.log >&2
    echo "cosim: vlnggen did not build $library" >&2
    exit 1
fi

# The benches' instance lines take the flags ahead of the selects, which is the order Verilator chose.
ports=$(sed -n 's/^VL_DATA([0-9]*, *\([A-Za-z_]*\),.*/\1/p' mixer_cal_cosim_obj_dir/outputs.h | paste -sd ' ')
if [[ $ports != "flags selects" ]]; then
    echo "cosim: output ports in the order '$ports', not 'flags selects'" >&2
    exit 1
fi
if grep -q -- '-march=native' build.log; then
    echo "cosim: the build used -march=native" >&2
    exit 1
fi
echo "cosim: built $library"
