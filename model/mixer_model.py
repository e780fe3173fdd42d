"""Calibration model of the mixer: offset, IMD2 and the two trim searches.

Signs follow V(OUTP) - V(OUTM). Pair 1 (P1, M1) steers I_P, pair 2 (P2, M2)
steers I_M, and eta is the share of a pair's tail current that one switch
carries over an LO period.
"""

import math
from dataclasses import dataclass, field

CODES = 64
MID = 32
LOW = 36
HIGH = 52


@dataclass
class Parameters:
    vdd: float
    dac1: list             # LO_DC1 DAC output against code (V)
    dac2: list             # LO_DC2 DAC output against code (V)
    r_p: float             # R_LP with everything on OUTP, low frequency (ohm)
    r_m: float
    z_p: complex           # the same at the IMD2 frequency
    z_m: complex
    phase2: dict           # LO_DC2 code -> (V(OUTP), V(OUTM)), RF_EN low
    phase1: dict           # (LO_DC1, LO_DC2) -> (V(OUTP), V(OUTM)), RF_EN high, at (24, 32), (40, 32), (24, 40)
    k2: float              # second-order coefficient of M_P, i = gm v + k2 v^2 (A/V^2)
    gain: float            # conversion gain at IF 10 MHz, RF pin to differential output
    gate_ratio: tuple      # |v(gate)/v(RF pin)| at f1 and f2
    thresholds: dict = field(default_factory=dict)   # (rf_en, swap) -> comparator threshold (V)


def line(points, x):
    """Straight line through two (x, y) points, evaluated at x."""
    (x0, y0), (x1, y1) = points
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class Mixer:
    def __init__(self, parameters):
        self.p = parameters
        p = parameters

        # pair 2 alone: VDD - V(OUTP) = R_LP eta_M2 I_M, VDD - V(OUTM) = R_LM eta_P2 I_M
        eta_p2 = []
        currents_m = []
        for code in sorted(p.phase2):
            outp, outm = p.phase2[code]
            through_m2 = (p.vdd - outp) / p.r_p
            through_p2 = (p.vdd - outm) / p.r_m
            currents_m.append(through_m2 + through_p2)
            eta_p2.append((p.dac2[code], through_p2 / (through_m2 + through_p2)))
        self.eta_p2_points = eta_p2
        self.i_m = sum(currents_m) / len(currents_m)

        # I_P from the rise of both outputs when pair 1 is switched off
        phase2_mid = [line([(p.dac2[c], p.phase2[c][side]) for c in sorted(p.phase2)], p.dac2[MID])
                      for side in (0, 1)]
        outp_a, outm_a = p.phase1[(LOW, MID)]
        self.i_p = (phase2_mid[0] - outp_a) / p.r_p + (phase2_mid[1] - outm_a) / p.r_m

        # With pair 1 switching, its switches shunt the loads, so pair 2 moves the output
        # by kappa times what it does with RF_EN low. We take kappa from a step of LO_DC2.
        def differential(levels):
            return levels[0] - levels[1]

        step2_phase1 = differential(p.phase1[(LOW, HIGH)]) - differential(p.phase1[(LOW, MID)])
        step2_phase2 = differential(p.phase2[HIGH]) - self._phase2_offset(MID)
        self.kappa = step2_phase1 / step2_phase2

        # pair 1's own part, then eta_M1 from term1 = (1 - eta_M1) R_LP - eta_M1 R_LM
        eta_m1 = []
        for code in (LOW, HIGH):
            pair1 = differential(p.phase1[(code, MID)]) + self.kappa * self.term2(MID) * self.i_m
            term1 = -pair1 / self.i_p
            eta_m1.append((p.dac1[code], (p.r_p - term1) / (p.r_p + p.r_m)))
        self.eta_m1_points = eta_m1

    def _phase2_offset(self, code):
        p = self.p
        return line([(p.dac2[c], p.phase2[c][0] - p.phase2[c][1]) for c in sorted(p.phase2)], p.dac2[code])

    # duty cycles against code
    def eta_p2(self, code):
        return line(self.eta_p2_points, self.p.dac2[code])

    def eta_m1(self, code):
        return line(self.eta_m1_points, self.p.dac1[code])

    # offset terms
    def term1(self, code1, load_p=None, load_m=None):
        """eta_P1 Z_LP - eta_M1 Z_LM, the factor that carries I_P and its IMD2.

        Without loads given it is the low-frequency term of the offset.
        """
        load_p = self.p.r_p if load_p is None else load_p
        load_m = self.p.r_m if load_m is None else load_m
        eta_m1 = self.eta_m1(code1)
        return (1.0 - eta_m1) * load_p - eta_m1 * load_m

    def term2(self, code2):
        """eta_M2 R_LP - eta_P2 R_LM, the factor that carries I_M."""
        eta_p2 = self.eta_p2(code2)
        return (1.0 - eta_p2) * self.p.r_p - eta_p2 * self.p.r_m

    def offset(self, code1, code2, rf_en=True):
        if rf_en:
            return -self.term1(code1) * self.i_p - self.kappa * self.term2(code2) * self.i_m
        return -self.term2(code2) * self.i_m

    # second-order intercept
    def iip2_dbm(self, code1, input_amplitude):
        a1 = input_amplitude * self.p.gate_ratio[0]
        a2 = input_amplitude * self.p.gate_ratio[1]
        imd2 = abs(self.term1(code1, self.p.z_p, self.p.z_m)) * abs(self.p.k2) * a1 * a2
        fundamental = self.p.gain * input_amplitude
        power_dbm = 10.0 * math.log10(input_amplitude ** 2 / 100.0 / 1e-3)
        if imd2 == 0:
            return math.inf
        return power_dbm + 20.0 * math.log10(fundamental / imd2)

    # the calibration state machine's searches
    def positive(self, value, rf_en, swap):
        """The comparator's reading of V(OUTP) - V(OUTM) > 0, as cmp XOR swap."""
        seen = -value if swap else value
        threshold = self.p.thresholds.get((rf_en, swap), 0.0)
        return (seen > threshold) != swap

    def search(self, offset_of_code, rf_en):
        codes = []
        for swap in (False, True):
            code = 0
            for bit in range(5, -1, -1):
                trial = code | (1 << bit)
                if not self.positive(offset_of_code(trial), rf_en, swap):
                    code = trial
            codes.append(code)
        direct, swapped = codes
        return (direct + swapped + 1) // 2, direct, swapped

    def calibrate(self):
        code2, direct2, swapped2 = self.search(lambda code: self.offset(MID, code, rf_en=False), False)
        code1, direct1, swapped1 = self.search(lambda code: self.offset(code, code2, rf_en=True), True)
        return {
            "code1": code1, "code2": code2,
            "direct1": direct1, "swapped1": swapped1,
            "direct2": direct2, "swapped2": swapped2,
        }
