import pytest


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    """Empty sign-off header and netlist, enough for the benches to write their decks."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(variable, str(path))
    return tmp_path
