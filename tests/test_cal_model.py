import math

import numpy as np
import pytest

from analysis.logs import SimulationError
from analysis.waveform import MeasurementError
from model.parameter_runs import INJECTION, NS, TRANSFER_END
from model.sweep import measured_transfer

STEP = 0.1e-9


def write_transfer(folder, title, transfer):
    (folder / "transfer.sp").write_text(title + "\n.end\n")
    time = STEP * np.arange(int(round(TRANSFER_END * NS / STEP)) + 1)
    response = np.real(transfer * -1j * INJECTION * np.exp(2j * math.pi * 20e6 * time))
    rows = [" time v(outp) v(outm)"] + [f" {t:.12e} {0.7 + r:.12e} 0.7" for t, r in zip(time, response)]
    (folder / "transfer.txt").write_text("\n".join(rows) + "\n")


def test_measured_point_at_the_title_codes(tmp_path):
    write_transfer(tmp_path, "* calibration: Z_DP of the whole mixer at LO_DC1 = 41, LO_DC2 = 38", complex(2.25, -0.95))
    (codes, value), = measured_transfer(str(tmp_path)).items()
    assert codes == (41, 38)
    assert value == pytest.approx(complex(2.25, -0.95), abs=0.01)


def test_no_transfer_run_gives_no_point(tmp_path):
    assert measured_transfer(str(tmp_path)) == {}


def test_garbled_title_or_missing_waveform_fails(tmp_path):
    write_transfer(tmp_path, "* calibration: Z_DP of the whole mixer", complex(1, 0))
    with pytest.raises(SimulationError):
        measured_transfer(str(tmp_path))
    write_transfer(tmp_path, "* calibration: Z_DP of the whole mixer at LO_DC1 = 41, LO_DC2 = 38", complex(1, 0))
    (tmp_path / "transfer.txt").unlink()
    with pytest.raises(MeasurementError):
        measured_transfer(str(tmp_path))
