import math

import pytest

from model.mixer_model import HIGH, LOW, MID, Mixer, Parameters

VDD = 1.2
R_P, R_M = 490.0, 466.0
I_P, I_M = 1.1e-3, 1.08e-3
SLOPE = 1.0 / (math.pi * 0.33)        # duty per volt of gate DC
DAC = [0.85 + (code - MID) * 2.6e-3 for code in range(64)]


def eta_p2(code, skew):
    return 0.5 + SLOPE * (DAC[code] - DAC[MID]) + skew


def eta_m1(code, skew):
    return 0.5 + SLOPE * (DAC[code] - DAC[MID]) + skew


def truth_offset(code1, code2, skew1, skew2, rf_en=True, kappa=1.0):
    term2 = (1 - eta_p2(code2, skew2)) * R_P - eta_p2(code2, skew2) * R_M
    term1 = (1 - eta_m1(code1, skew1)) * R_P - eta_m1(code1, skew1) * R_M
    if not rf_en:
        return -term2 * I_M
    return -kappa * term2 * I_M - term1 * I_P


# DP to output at f2 - f1: planar in the DAC voltages, with unequal complex slopes
TRANSFER_BASE = complex(6.0, -2.0)
TRANSFER_SLOPE1 = complex(-300.0, 40.0)     # ohm per volt of LO_DC1's DAC
TRANSFER_SLOPE2 = complex(90.0, -25.0)      # ohm per volt of LO_DC2's DAC


# M_P and the switches at the tones
K2 = complex(0.07, 0.01)
TONE = 14.5e-3
GATES = (complex(0.012, -0.004), complex(0.011, -0.005))
RF_CURRENTS = (complex(1.3e-4, 2.7e-4), complex(-1.35e-4, -2.65e-4))
SWITCHING = complex(600.0, -300.0)


def truth_transfer(code1, code2):
    return TRANSFER_BASE + TRANSFER_SLOPE1 * (DAC[code1] - DAC[LOW]) + TRANSFER_SLOPE2 * (DAC[code2] - DAC[MID])


def parameters(skew1=0.004, skew2=-0.003, thresholds=None, kappa=1.0):
    """Output levels of a mixer whose pair 2 moves the output kappa times less with pair 1 on."""
    phase2 = {}
    for code in (LOW, HIGH):
        eta = eta_p2(code, skew2)
        phase2[code] = (VDD - R_P * (1 - eta) * I_M, VDD - R_M * eta * I_M)
    phase1 = {}
    for code1, code2 in ((LOW, MID), (HIGH, MID), (LOW, HIGH)):
        eta = eta_m1(code1, skew1)
        pair2 = eta_p2(code2, skew2)
        outp = VDD - R_P * (1 - eta) * I_P - R_P * (1 - pair2) * I_M
        outm = VDD - R_M * eta * I_P - R_M * pair2 * I_M
        # shunting scales pair 2's differential part only
        differential = -((1 - pair2) * R_P - pair2 * R_M) * I_M * (kappa - 1.0)
        phase1[(code1, code2)] = (outp + differential / 2, outm - differential / 2)
    return Parameters(vdd=VDD, dac1=DAC, dac2=DAC, r_p=R_P, r_m=R_M,
                      phase2=phase2, phase1=phase1, k2=K2, gain=3.5, tone=TONE, gates=GATES, rf_currents=RF_CURRENTS,
                      switching=SWITCHING, thresholds=thresholds or {},
                      transfer={codes: truth_transfer(*codes) for codes in ((LOW, MID), (HIGH, MID), (LOW, HIGH))})


def test_currents_and_duty_recovered():
    mixer = Mixer(parameters())
    assert mixer.i_p == pytest.approx(I_P, rel=1e-9)
    assert mixer.i_m == pytest.approx(I_M, rel=1e-9)
    assert mixer.eta_p2(50) == pytest.approx(eta_p2(50, -0.003), abs=1e-9)
    assert mixer.eta_m1(10) == pytest.approx(eta_m1(10, 0.004), abs=1e-9)


def test_offset_matches_equation_in_both_phases():
    mixer = Mixer(parameters())
    for code1, code2 in ((32, 32), (5, 60), (60, 5)):
        assert mixer.offset(code1, code2) == pytest.approx(truth_offset(code1, code2, 0.004, -0.003), abs=1e-12)
        assert mixer.offset(code1, code2, rf_en=False) == pytest.approx(
            truth_offset(code1, code2, 0.004, -0.003, rf_en=False), abs=1e-12)


def test_shunted_pair2_in_phase1():
    mixer = Mixer(parameters(kappa=0.7))
    assert mixer.kappa == pytest.approx(0.7, rel=1e-9)
    assert mixer.i_p == pytest.approx(I_P, rel=1e-3)
    for code1, code2 in ((32, 32), (5, 60), (60, 5)):
        assert mixer.offset(code1, code2) == pytest.approx(
            truth_offset(code1, code2, 0.004, -0.003, kappa=0.7), abs=20e-6)


def test_higher_code_raises_output_in_both_searches():
    mixer = Mixer(parameters())
    assert mixer.offset(MID, 40, rf_en=False) > mixer.offset(MID, 24, rf_en=False)
    assert mixer.offset(40, MID) > mixer.offset(24, MID)


def nearest_null(values):
    return min(range(64), key=lambda code: abs(values(code)))


@pytest.mark.parametrize("threshold", [0.0, 4e-3, -4e-3])
def test_search_lands_next_to_null_with_comparator_offset(threshold):
    thresholds = {(False, False): threshold, (False, True): threshold,
                  (True, False): threshold, (True, True): threshold}
    mixer = Mixer(parameters(thresholds=thresholds))
    result = mixer.calibrate()
    null2 = nearest_null(lambda code: mixer.offset(MID, code, rf_en=False))
    assert abs(result["code2"] - null2) <= 1
    null1 = nearest_null(lambda code: mixer.offset(code, result["code2"]))
    assert abs(result["code1"] - null1) <= 1
    assert abs(mixer.offset(result["code1"], result["code2"])) < 2 * 1.3e-3
    if threshold > 0:
        assert result["direct2"] > result["swapped2"]
    if threshold < 0:
        assert result["direct2"] < result["swapped2"]


def test_transfer_between_the_points():
    mixer = Mixer(parameters())
    for code1, code2 in ((44, 40), (MID, MID), (HIGH, LOW), (LOW, HIGH)):
        assert mixer.transfer(code1, code2) == pytest.approx(truth_transfer(code1, code2), abs=1e-9)


def test_measured_transfer_stands_at_its_codes():
    params = parameters()
    measured = complex(-1.5, 0.8)
    params.transfer[(44, 40)] = measured
    mixer = Mixer(params)
    assert mixer.transfer(44, 40) == measured
    assert mixer.transfer_plane(44, 40) == pytest.approx(truth_transfer(44, 40), abs=1e-9)
    assert mixer.transfer(45, 40) == pytest.approx(truth_transfer(45, 40), abs=1e-9)
    a1, a2 = GATES
    i1, i2 = RF_CURRENTS
    imd2 = SWITCHING * i1.conjugate() * i2 - K2 * a1.conjugate() * a2 * measured
    assert mixer.imd2(44, 40) == pytest.approx(imd2, abs=1e-12)


def test_iip2_known_answer():
    mixer = Mixer(parameters())
    a1, a2 = GATES
    i1, i2 = RF_CURRENTS
    imd2 = SWITCHING * i1.conjugate() * i2 - K2 * a1.conjugate() * a2 * truth_transfer(MID, 40)
    assert mixer.imd2(MID, 40) == pytest.approx(imd2, abs=1e-12)
    expected = 10 * math.log10(TONE ** 2 / 0.1) + 20 * math.log10(3.5 * TONE / abs(imd2))
    assert mixer.iip2_dbm(MID, 40) == pytest.approx(expected, abs=1e-9)
    assert mixer.iip2_dbm(40, MID) != pytest.approx(expected, abs=0.1)


def test_each_product_scales_on_its_own():
    gm_only = parameters()
    gm_only.switching = 0j
    base = Mixer(gm_only).iip2_dbm(MID, 40)
    gm_only.k2 = 2 * K2
    assert Mixer(gm_only).iip2_dbm(MID, 40) == pytest.approx(base - 6.0206, abs=1e-3)

    switches_only = parameters()
    switches_only.k2 = 0j
    base = Mixer(switches_only).iip2_dbm(MID, 40)
    switches_only.rf_currents = tuple(2 * current for current in RF_CURRENTS)
    assert Mixer(switches_only).iip2_dbm(MID, 40) == pytest.approx(base - 12.0412, abs=1e-3)
    assert Mixer(switches_only).iip2_dbm(HIGH, LOW) == pytest.approx(base - 12.0412, abs=1e-3)


def test_missing_parameter_point_fails():
    broken = parameters()
    broken.phase1 = {key: value for key, value in broken.phase1.items() if key != (LOW, HIGH)}
    with pytest.raises(KeyError):
        Mixer(broken)


def test_missing_transfer_point_fails():
    broken = parameters()
    del broken.transfer[(HIGH, MID)]
    with pytest.raises(KeyError):
        Mixer(broken).iip2_dbm(MID, MID)
