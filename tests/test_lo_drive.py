import pytest

from benches.mixer_deck import LO_AMPLITUDE, SimulationError, lo_amplitude


def write(tmp_path, text):
    path = tmp_path / "lo_drive.inc"
    path.write_text(text)
    return str(path)


def test_project_file_gives_the_gate_drive():
    assert lo_amplitude() == pytest.approx(0.278)
    assert LO_AMPLITUDE == pytest.approx(0.278)


def test_known_file_with_comments_and_spacing(tmp_path):
    path = write(tmp_path, "* LO drive\n\n.PARAM alo = 0.31\n")
    assert lo_amplitude(path) == pytest.approx(0.31)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        lo_amplitude(str(tmp_path / "none.inc"))


@pytest.mark.parametrize("text", [
    ".param alo 0.278\n",
    ".param alo=0.2x8\n",
    ".param alo=\n",
    ".param alo=0.278 alo2=1\n",
    ".param alo=-0.278\n",
    ".param alo=0.278\n.param alo=0.3\n",
    "* comment only\n",
    "",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        lo_amplitude(write(tmp_path, text))
