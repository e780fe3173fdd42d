import math

import pytest

from benches import noise_post
from benches.noise_post import MeasurementError, device_noise, estimate, figures, group, read_values

KT4 = 4 * 1.380649e-23 * 300.15


def noise_lines(devices):
    """A 'print all' of one noise run: each device with a part or two, and the total."""
    lines = ["frequency = 1.0000000000e+06", "inoise_spectrum = 1.0e-06"]
    for device, density in devices.items():
        lines.append(f"onoise_{device} = {density:.10e}")
        lines.append(f"onoise_{device}_body thermal noise = {density * 0.8:.10e}")
        lines.append(f"onoise_{device}_1overf = {density * 0.6:.10e}")
    total = math.sqrt(sum(density ** 2 for density in devices.values()))
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def values_of(devices):
    return {line.rpartition(" = ")[0]: float(line.rpartition(" = ")[2]) for line in noise_lines(devices).splitlines()}


RF = {
    "rrf": 1e-10,
    "n.xmix.xcore.xmrfp.nsg13_lv_nmos": 2e-10,
    "n.xmix.xcore.xmp1.nsg13_lv_nmos": 1e-10,
}
HELD = {
    "n.xmix.xcore.xrlp[0].nr1": math.sqrt(KT4 * 500),
    "n.xmix.xcore.xrlm[0].nr1": math.sqrt(KT4 * 480),
    "n.xmix.xswap.xr1.nr1": 1e-9,
    "n.xmix.xbias1.xrbp.nr1": 5e-9,
    "n.xmix.xcore.xrb.nr1": 1e-7,
}
BALANCED = {
    "n.xmix.xcore.xmp1.nsg13_lv_nmos": 1e-8,
    "n.xmix.xcore.xrlp[0].nr1": 3e-9,
    "n.xmix.xdac1.xmf[0].nsg13_lv_pmos": 2e-8,
}
GATES = {"gate1": 1.2e-8, "gate2": 1.2e-8}
AC = {"zp_if_re": 500, "zp_if_im": 0, "zm_if_re": -480, "zm_if_im": 0,
      "zp_lo_re": 0, "zp_lo_im": 10, "zp_hi_re": 0, "zp_hi_im": -10,
      "gain_lo_re": 0.2, "gain_lo_im": 0, "gain_hi_re": 0, "gain_hi_im": 0.2}
OPERATING = {"gm_p1": 6e-3, "gm_m1": 6e-3, "gm_p2": 6e-3, "gm_m2": 6e-3, "gate_on_v": 1.05, "gate_off_v": 0.55,
             "v_vdd": 1.2, "v_outp": 0.7, "v_outm": 0.72, "i_outp": 1e-3, "i_outm": 1e-3, "i_dp": 1e-3, "i_dm": 1e-3}


def run_estimate(rf=RF, held=HELD, balanced=BALANCED, gates=GATES, ac=AC, operating=OPERATING):
    return estimate({sideband: device_noise(values_of(rf)) for sideband in ("lo", "hi")},
                    device_noise(values_of(held)), device_noise(values_of(balanced)), gates, ac, operating, 27)


def write_run(folder):
    (folder / "noise_rf_lo.txt").write_text(noise_lines(RF))
    (folder / "noise_rf_hi.txt").write_text(noise_lines(RF))
    (folder / "noise_held.txt").write_text(noise_lines(HELD))
    (folder / "noise_balanced.txt").write_text(noise_lines(BALANCED))
    (folder / "noise_gates.txt").write_text("".join(f"{name} = {value}\n" for name, value in GATES.items()))
    (folder / "noise_ac.txt").write_text("".join(f"{name} = {value}\n" for name, value in AC.items()))
    (folder / "noise_op.txt").write_text("".join(f"{name} = {value}\n" for name, value in OPERATING.items()))


# reading ngspice's print

def test_values_with_spaces_in_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("onoise_n.x1.nr1_body 1/f noise = 2.5e-12\n\nv_outp = 6.0e-01\n")
    assert read_values(path) == {"onoise_n.x1.nr1_body 1/f noise": 2.5e-12, "v_outp": 0.6}


@pytest.mark.parametrize("text", ["v_outp 0.6\n", "v_outp = 0.6.1\n", " = 0.6\n", "v_outp = nan\n", "\n"])
def test_garbled_or_empty_file_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "none.txt")


# per-device densities

def test_devices_are_squared_totals_without_their_parts():
    devices = device_noise(values_of({"rrf": 3e-9, "n.xmix.xcore.xrlp[0].nr1": 4e-9}))
    assert devices == pytest.approx({"rrf": 9e-18, "n.xmix.xcore.xrlp[0].nr1": 16e-18})


def test_missing_contribution_fails():
    values = values_of({"rrf": 3e-9, "rlop": 4e-9})
    values = {name: value for name, value in values.items() if not name.startswith("onoise_rlop")}
    with pytest.raises(MeasurementError):
        device_noise(values)
    with pytest.raises(MeasurementError):
        device_noise({"onoise_rrf": 3e-9})


@pytest.mark.parametrize("device, expected", [
    ("rrf", "source"),
    ("n.xmix.xcore.xmrfm.nsg13_lv_nmos", "gm"),
    ("r.xmix.xcore.xcrf.r1", "gm"),
    ("n.xmix.xcore.xmm2.nsg13_lv_nmos", "switch"),
    ("n.xmix.xcore.xrlm[40].nr1", "load"),
    ("n.xmix.xbias2.xrbm.nr1", "gate"),
    ("n.xmix.xdac1.xmcl[4].nsg13_lv_pmos", "gate"),
    ("rlom", "gate"),
    ("n.xmix.xswap.xm3.nsg13_lv_nmos", "rest"),
    ("r.xcnp.r1", "rest"),
])
def test_groups(device, expected):
    assert group(device) == expected


# the estimate

def test_known_answer():
    # scale (2/pi)^2 980^2 / (4 100) = 973.09 for each sideband; N_source 1.946e-17, N_gm 7.785e-17,
    # N_load 4kT 980 = 1.624e-17, N_rest 1e-18, N_switch 1e-16 (1 mA / (pi 0.25 V)) / 6 mS = 2.122e-17,
    # N_gate (490 ohm 1.273 mS)^2 2 (12 nV)^2 = 1.121e-16
    results = run_estimate()
    assert results["nf_dsb_db"] == pytest.approx(11.0505, abs=0.001)
    assert results["gain_est_db"] == pytest.approx(15.9021, abs=0.001)
    assert results["duty_gain"] == pytest.approx(0.62389, rel=1e-4)
    assert results["noise_source_nv"] == pytest.approx(4.4116, rel=1e-4)
    assert results["noise_gate_nv"] == pytest.approx(10.5877, rel=1e-4)
    assert results["noise_switch_nv"] == pytest.approx(4.6066, rel=1e-4)
    assert results["noise_load_nv"] == pytest.approx(4.0305, rel=1e-4)
    assert results["load_r_ohm"] == pytest.approx(490)
    assert results["load_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_source_and_loads_only():
    # F = 1 + 4kT 980 / N_source = 1 + 1.6245e-17 / 1.9462e-17
    results = run_estimate(rf={"rrf": 1e-10}, balanced={"n.xmix.xcore.xmrfp.nsg13_lv_nmos": 1e-8},
                           held={"n.xmix.xcore.xrlp[0].nr1": math.sqrt(KT4 * 500),
                                 "n.xmix.xcore.xrlm[0].nr1": math.sqrt(KT4 * 480)},
                           gates={"gate1": 0.0, "gate2": 0.0})
    assert results["noise_gm_nv"] == 0
    assert results["noise_switch_nv"] == 0
    assert results["nf_dsb_db"] == pytest.approx(2.6357, abs=0.001)


def test_outm_transimpedance_sign_matters():
    # zm_if with the wrong sign would leave a 20 ohm differential impedance
    swapped = run_estimate(ac=dict(AC, zm_if_re=480))
    assert swapped["noise_source_nv"] == pytest.approx(4.4116 * 20 / 980, rel=1e-3)


def test_silent_loads_fail():
    held = dict(HELD)
    held["n.xmix.xcore.xrlp[0].nr1"] = 1e-12
    held["n.xmix.xcore.xrlm[0].nr1"] = 1e-12
    with pytest.raises(MeasurementError):
        run_estimate(held=held)


def test_no_source_noise_fails():
    with pytest.raises(MeasurementError):
        run_estimate(rf={"n.xmix.xcore.xmrfp.nsg13_lv_nmos": 2e-10})


def test_held_quad_without_swing_fails():
    with pytest.raises(MeasurementError):
        run_estimate(operating=dict(OPERATING, gate_on_v=0.8, gate_off_v=0.8))


# the run folder

def test_run_folder(tmp_path):
    write_run(tmp_path)
    assert figures(tmp_path, 27)["nf_dsb_db"] == pytest.approx(11.0505, abs=0.001)


@pytest.mark.parametrize("name", ["noise_gates.txt", "noise_rf_hi.txt", "noise_op.txt"])
def test_missing_file_in_the_run_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        figures(tmp_path, 27)


def test_missing_operating_value_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_op.txt").write_text("".join(f"{name} = {value}\n" for name, value in OPERATING.items()
                                                   if name != "i_dm"))
    with pytest.raises(MeasurementError):
        figures(tmp_path, 27)


def test_main_needs_the_temperature(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise_post.main() == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise_post.main() == 0
    assert "nf_dsb_db = 11.05" in capsys.readouterr().out
