"""Calibration records on the model: every saved calibration run, swept over comparator offsets.

Reads the run folders that the calibration bench left under build/signoff/, so run
`make test` or `make mc` first. Z_DP is the bench's measured value at the codes of its own
search and the plane elsewhere. Writes build/cal_model/records.csv and prints the worst cases.
"""

import csv
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis.logs import SimulationError  # noqa: E402
from analysis.waveform import MeasurementError  # noqa: E402
from model.mixer_model import Mixer  # noqa: E402
from model.parameter_runs import read_parameters, read_transfer  # noqa: E402

OFFSETS_MV = [-10, -6, -3, -1, 0, 1, 3, 6, 10]


def supply(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        found = re.search(r"^\.param vdd=([0-9.eE+-]+)", handle.read(), re.MULTILINE)
    if not found:
        raise SimulationError(f"{folder}: no supply in header.spice")
    return float(found.group(1))


def measured_transfer(folder):
    """{(LO_DC1, LO_DC2): Z_DP} of the bench's transfer run at the model's codes, or {} if it left none."""
    deck = os.path.join(folder, "transfer.sp")
    if not os.path.isfile(deck):
        return {}
    with open(deck) as handle:
        found = re.match(r"\* calibration: Z_DP of the whole mixer at LO_DC1 = (\d+), LO_DC2 = (\d+)$",
                         handle.readline().strip())
    if not found:
        raise SimulationError(f"{deck}: no codes on the title line")
    return {(int(found.group(1)), int(found.group(2))): read_transfer(os.path.join(folder, "transfer.txt"))}


def records(folder):
    parameters, _ = read_parameters(folder, supply(folder))
    measured = measured_transfer(folder)
    parameters.transfer.update(measured)
    rows = []
    for offset in OFFSETS_MV:
        parameters.thresholds = {(rf_en, swap): offset * 1e-3 for rf_en in (False, True) for swap in (False, True)}
        mixer = Mixer(parameters)
        result = mixer.calibrate()
        rows.append({
            "run": os.path.basename(folder),
            "comparator_offset_mv": offset,
            "lo_dc1": result["code1"], "lo_dc2": result["code2"],
            "offset_mv": round(1e3 * mixer.offset(result["code1"], result["code2"]), 4),
            "iip2_dbm": round(mixer.iip2_dbm(result["code1"], result["code2"]), 3),
            "z_dp": "measured" if (result["code1"], result["code2"]) in measured else "plane",
        })
    return rows


def main():
    folders = sorted(glob.glob(os.path.join(ROOT, "build", "signoff", "*", "spec", "calibration", "*")))
    folders = [folder for folder in folders if os.path.isfile(os.path.join(folder, "parameters.txt"))]
    if not folders:
        print("cal-model: no calibration run folders under build/signoff; run make test or make mc first",
              file=sys.stderr)
        return 1
    table = []
    try:
        for folder in folders:
            table.extend(records(folder))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"cal-model: {error}", file=sys.stderr)
        return 1
    out = os.path.join(ROOT, "build", "cal_model")
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "records.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    worst_offset = max(table, key=lambda row: abs(row["offset_mv"]))
    worst_iip2 = min(table, key=lambda row: row["iip2_dbm"])
    print(f"runs = {len(folders)}, comparator offsets from {OFFSETS_MV[0]} to {OFFSETS_MV[-1]} mV")
    print(f"worst_offset_mv = {abs(worst_offset['offset_mv'])} ({worst_offset['run']}, "
          f"{worst_offset['comparator_offset_mv']} mV)")
    print(f"worst_iip2_cal_dbm = {worst_iip2['iip2_dbm']} ({worst_iip2['run']}, {worst_iip2['comparator_offset_mv']} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
