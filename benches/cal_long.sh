#!/usr/bin/env bash
# Transistor-level calibration of the whole mixer with mixer_cal in d_cosim (make cal-long)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/cal_long
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

corner=slow_cold
sample=1
while (( $# )); do
    case $1 in
        --corner) corner=${2:?}; shift 2 ;;
        --sample) sample=${2:?}; shift 2 ;;
        *) echo "cal_long: unknown argument $1" >&2; exit 1 ;;
    esac
done
[[ $sample =~ ^[0-9]+$ ]] || { echo "cal_long: the sample is a whole number, 0 for nominal devices" >&2; exit 1; }

for tool in signoff ngspice python3; do
    command -v "$tool" > /dev/null || { echo "cal_long: $tool not found" >&2; exit 1; }
done
for cell in mixer_core lo_bias lo_dac input_swap comparator; do
    [[ -s $root/build/netlist/$cell.spice ]] || { echo "cal_long: run make netlist first ($cell)" >&2; exit 1; }
done

bash "$root/scripts/build_cosim.sh"

# draw runs
# signoff writes each run folder's header (corner, mismatch, seed) and cells (extracted core). It takes
# --samples 0 or at least 2, so sample 1 comes with an unused sample 2, which costs no simulation.
samples=$(( sample == 0 ? 0 : (sample < 2 ? 2 : sample) ))
cd "$root"
signoff sim benches/cal_long.toml draw --corner "$corner" --samples "$samples" --out "$work"

# The records also feed the datasheet.
rm -f "$work/records.txt"
python3 "$root/benches/cal_long.py" --runs "$work/spec/draw" --corner "$corner" --sample "$sample" | tee "$work/records.txt.part"
mv "$work/records.txt.part" "$work/records.txt"
