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
    phase2: dict           # LO_DC2 code -> (V(OUTP), V(OUTM)), RF_EN low
    phase1: dict           # (LO_DC1, LO_DC2) -> (V(OUTP), V(OUTM)), RF_EN high, at (36, 32), (52, 32), (36, 52)
    k2: complex            # M_P's second-order coefficient at the tones, i(f2 - f1) = k2 conj(a1) a2 (A/V^2)
    gain: float            # conversion gain at IF 10 MHz, RF pin to differential output
    tone: float            # amplitude of each tone at the RF pin in the parameter run (V)
    gates: tuple           # a1, a2: M_P's gate voltage at f1 and f2 (V)
    rf_currents: tuple     # i1, i2: RF current at DP at f1 and f2 that the IF outputs of the tones imply (A)
    transfer: dict         # (LO_DC1, LO_DC2) -> DP to V(OUTP) - V(OUTM) at f2 - f1 (ohm), at the phase-1 points
                           # and at any codes where it was measured on its own
    switching: complex     # the switches' own f2 - f1 output per conj(I1) I2 of RF current into DP (V/A^2)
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
    def term1(self, code1):
        """eta_P1 R_LP - eta_M1 R_LM, the factor that carries I_P into the offset."""
        eta_m1 = self.eta_m1(code1)
        return (1.0 - eta_m1) * self.p.r_p - eta_m1 * self.p.r_m

    def term2(self, code2):
        """eta_M2 R_LP - eta_P2 R_LM, the factor that carries I_M."""
        eta_p2 = self.eta_p2(code2)
        return (1.0 - eta_p2) * self.p.r_p - eta_p2 * self.p.r_m

    def offset(self, code1, code2, rf_en=True):
        if rf_en:
            return -self.term1(code1) * self.i_p - self.kappa * self.term2(code2) * self.i_m
        return -self.term2(code2) * self.i_m

    # second-order intercept
    def transfer(self, code1, code2):
        """Small-signal DP to output transimpedance at f2 - f1.

        It takes the place of term 1 at the IMD2 frequency. The switches split a small current
        at DP by their transconductances, not by their large-signal currents, and pair 2 and the
        output levels shift that split, so it is measured rather than taken from the duty cycles.
        At codes where it was measured, that value stands. Elsewhere it is a plane in the two DAC
        voltages through the three phase-1 points, which misses its curvature in LO_DC1.
        """
        if (code1, code2) in self.p.transfer:
            return self.p.transfer[(code1, code2)]
        return self.transfer_plane(code1, code2)

    def transfer_plane(self, code1, code2):
        p = self.p
        base = p.transfer[(LOW, MID)]
        along1 = (p.dac1[code1] - p.dac1[LOW]) / (p.dac1[HIGH] - p.dac1[LOW])
        along2 = (p.dac2[code2] - p.dac2[MID]) / (p.dac2[HIGH] - p.dac2[MID])
        return (base + along1 * (p.transfer[(HIGH, MID)] - base)
                + along2 * (p.transfer[(LOW, HIGH)] - base))

    def imd2(self, code1, code2):
        """V(OUTP) - V(OUTM) at f2 - f1 for the tones of the parameter run.

        M_P's own product enters DP and the switches carry it out through Z_DP, and the
        switches add a product of their own from the RF current that they steer.
        """
        p = self.p
        (a1, a2), (i1, i2) = p.gates, p.rf_currents
        return p.switching * i1.conjugate() * i2 - p.k2 * a1.conjugate() * a2 * self.transfer(code1, code2)

    def iip2_dbm(self, code1, code2):
        """IIP2 referred to the tone's power at the RF pin in 50 ohm."""
        imd2 = abs(self.imd2(code1, code2))
        if imd2 == 0:
            return math.inf
        power_dbm = 10.0 * math.log10(self.p.tone ** 2 / 100.0 / 1e-3)
        return power_dbm + 20.0 * math.log10(self.p.gain * self.p.tone / imd2)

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
