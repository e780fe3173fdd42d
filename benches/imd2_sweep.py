"""IMD2 as a phasor and the output offset against LO_DC1, at two LO_DC2 codes, on the whole mixer.

Runs through `make imd2-sweep` (benches/sweep.toml), not in CI. Each point is the
calibration bench's final transient and its Z_DP run at fixed codes, in a folder of its own.
"""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.waveform import MeasurementError  # noqa: E402
from benches.calibration import extract_parameters, measure_transfer, transistor_figures  # noqa: E402
from benches.mixer_deck import SimulationError  # noqa: E402
from model.mixer_model import Mixer  # noqa: E402

COLUMNS = ["code1", "code2", "offset_mv", "imd2_re_uv", "imd2_im_uv", "iip2_tr_dbm", "product_2f1_dbc",
           "model_offset_mv", "model_imd2_uv", "model_iip2_dbm"]


def codes(text):
    values = [int(part) for part in text.split(",")]
    if not values or any(not 0 <= value < 64 for value in values):
        raise argparse.ArgumentTypeError(f"codes must lie in 0..63: {text}")
    return values


def point(folder, code1, code2):
    work = os.path.join(folder, f"c{code1:02d}_{code2:02d}")
    os.makedirs(work, exist_ok=True)
    figures = transistor_figures(work, code1, code2)
    return {
        "code1": code1, "code2": code2,
        "offset_mv": figures["offset_mv"],
        "imd2_re_uv": 1e6 * figures["imd2"].real,
        "imd2_im_uv": 1e6 * figures["imd2"].imag,
        "iip2_tr_dbm": figures["iip2_tr_dbm"],
        "product_2f1_dbc": figures["product_2f1_dbc"],
        "transfer": measure_transfer(work, code1, code2),
    }


def with_model(row, mixer):
    """The model's offset, IMD2 magnitude and IIP2 beside a transistor point, with Z_DP measured there."""
    code1, code2 = row["code1"], row["code2"]
    mixer.p.transfer[(code1, code2)] = row.pop("transfer")
    return dict(row, model_offset_mv=1e3 * mixer.offset(code1, code2),
                model_imd2_uv=1e6 * abs(mixer.imd2(code1, code2)),
                model_iip2_dbm=mixer.iip2_dbm(code1, code2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code1", type=codes, default=codes("36,39,42,45,48,51"))
    parser.add_argument("--code2", type=codes, default=codes("32,42"))
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "imd2_sweep")
    os.makedirs(folder, exist_ok=True)

    grid = [(code1, code2) for code2 in arguments.code2 for code1 in arguments.code1]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        with ProcessPoolExecutor(max_workers=arguments.workers) as pool:
            model_run = pool.submit(extract_parameters, folder, vdd)
            rows = list(pool.map(point, [folder] * len(grid), *zip(*grid)))
            mixer = Mixer(model_run.result()[0])
        rows = [with_model(row, mixer) for row in rows]
    except (SimulationError, MeasurementError, KeyError) as error:
        print(f"imd2 sweep: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "imd2_sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(" ".join(f"{name}={row[name]:.4g}" for name in COLUMNS))
    worst = min(row["iip2_tr_dbm"] for row in rows)
    best = max(rows, key=lambda row: row["iip2_tr_dbm"])
    print(f"iip2_best_dbm = {best['iip2_tr_dbm']:.4g}")
    print(f"iip2_best_code1 = {best['code1']}")
    print(f"iip2_worst_dbm = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
