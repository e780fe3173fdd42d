#!/usr/bin/env bash
# Calibration logic bench: Icarus runs of the self-checking testbench and the reset test
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
cases=$root/tests/cases/logic_plants.txt

mkdir -p "$work"
cd "$work"
rm -f bench.vvp reset.vvp bench.log reset.log

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done
[[ -r $cases ]] || { echo "logic: $cases not readable" >&2; exit 1; }

# Compile
rtl=("$root/rtl/mixer_control.sv" "$root/rtl/mixer_cal.sv" "$root/rtl/lo_select.sv")
iverilog -g2012 -Wall -Wno-timescale -o bench.vvp "$root/tb/mixer_cal_tb.sv" "${rtl[@]}"
iverilog -g2012 -Wall -Wno-timescale -o reset.vvp "$root/tb/mixer_cal_reset_tb.sv" "${rtl[@]}"

# Run
vvp -n bench.vvp "+cases=$cases" > bench.log 2>&1 || { cat bench.log; echo "logic: bench run failed" >&2; exit 1; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log; echo "logic: reset run failed" >&2; exit 1; }
grep -E '^(MISS|pass|ERROR)' bench.log reset.log --no-filename || true

# Figures
status=0
figure() {
    local name=$1 log=$2 pattern=$3 lines
    lines=$(grep -E "^$name = $pattern\$" "$log" || true)
    if [[ $(printf '%s' "$lines" | grep -c .) -ne 1 ]]; then
        echo "logic: no single '$name' figure in $log" >&2
        status=1
        return
    fi
    echo "$lines"
}
figure failures bench.log '[0-9]+'
figure cal_time_us bench.log '[0-9]+(\.[0-9]+)?'
figure reset_unknowns reset.log '[0-9]+'
exit $status
