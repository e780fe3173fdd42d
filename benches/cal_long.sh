#!/usr/bin/env bash
# Transistor-level calibration of the whole mixer at typ, with mixer_cal in d_cosim (make cal-long)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/cal_long}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

for tool in ngspice python3; do
    command -v "$tool" > /dev/null || { echo "cal_long: $tool not found" >&2; exit 1; }
done
for cell in mixer_core lo_bias lo_dac input_swap comparator; do
    [[ -s $root/build/netlist/$cell.spice ]] || { echo "cal_long: run make netlist first ($cell)" >&2; exit 1; }
done

bash "$root/scripts/build_cosim.sh"

# ngspice reads the kit's init file (the OSDI models) from the run folder, so HOME plays no part.
mkdir -p "$work/init"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/init/"
export SPICE_USERINIT_DIR=$work/init
export SIGNOFF_DIR=$work

python3 "$root/benches/cal_long.py" "$@"
