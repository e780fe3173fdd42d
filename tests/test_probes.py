import re
from pathlib import Path

import pytest

from benches import calibration

ROOT = Path(__file__).resolve().parents[1]
COPIES = {"xmrfp_copy": "MRFP", "xmrfm_copy": "MRFM"}


def device_sizes(lines, names):
    """{name: (w, l, ng)} of the named devices, from 'key=value' fields; every name must be there."""
    sizes = {}
    for line in lines:
        fields = line.replace("{", " ").replace("}", " ").split()
        for field in fields:
            if field.lower().startswith("name="):
                name = field[5:]
                break
        else:
            name = fields[0] if fields else ""
        if name.lower() not in names:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes[name.lower()] = tuple(values[key] for key in ("w", "l", "ng"))
    missing = set(names) - set(sizes)
    if missing:
        raise ValueError(f"no size for {sorted(missing)}")
    return sizes


def schematic_sizes():
    text = (ROOT / "xschem" / "mixer_core.sch").read_text()
    found = device_sizes(text.splitlines(), {name.lower() for name in COPIES.values()})
    return {copy: found[name.lower()] for copy, name in COPIES.items()}


@pytest.fixture
def static_deck(bench_env):
    return calibration.static_deck()


def decks(static_deck):
    return {"conversion": (ROOT / "benches" / "conversion.sp").read_text(), "static": static_deck}


COPIES_FILE = ROOT / "benches" / "rf_copies.inc"


def test_copies_have_the_core_size():
    assert device_sizes(COPIES_FILE.read_text().splitlines(), set(COPIES)) == schematic_sizes()


def test_both_decks_read_the_copies(static_deck):
    for name, text in decks(static_deck).items():
        assert re.search(r"^\.include \S*benches/rf_copies\.inc$", text, re.MULTILINE), name


def test_no_probe_inside_the_core(static_deck):
    # The extracted core renames its devices, so a probe into it fails there.
    texts = dict(decks(static_deck), copies=COPIES_FILE.read_text())
    for name, text in texts.items():
        assert not re.search(r"@\w\.xmix\.xcore\.", text, re.IGNORECASE), name


def test_a_missing_device_fails():
    lines = ["XMrfp_copy d g 0 0 sg13_lv_nmos w=300u l=0.2u ng=100 m=1"]
    with pytest.raises(ValueError, match="xmrfm_copy"):
        device_sizes(lines, set(COPIES))


def test_sizes_are_read_per_device():
    lines = ["XMrfp_copy d g 0 0 sg13_lv_nmos w=300u l=0.2u ng=100 m=1",
             "C {sg13_lv_nmos.sym} 0 0 0 0 {name=XMrfm_copy l=0.13u w=40u ng=16 m=1}"]
    assert device_sizes(lines, set(COPIES)) == {"xmrfp_copy": ("300u", "0.2u", "100"),
                                                "xmrfm_copy": ("40u", "0.13u", "16")}
