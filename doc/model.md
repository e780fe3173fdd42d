# Calibration model

The model predicts what the calibration does to one sample of the mixer: the two codes that
the state machine stores, the output offset at those codes and the IIP2 that follows. It is a
few lines of Python (`model/mixer_model.py`) on parameters that the calibration bench takes
from transistor runs of the whole mixer at the same corner and seed, so that the model and the
transistors see the same mismatch draw. The equations follow Section III of "Cancellation
Method of Second-Order Distortion and DC Offset in a Down-Conversion Mixer for Wireless
Receivers" (Jung et al., Journal of the IEEK, 2006, translated title), with one change for the
IMD2, which is explained below.

## Notation

Pair 1 (switches P1 and M1) steers the current of M_P, which carries the RF signal, and pair 2
(P2 and M2) steers the current of M_M, which carries bias only. The share of a pair's current
that one switch carries over an LO period is its duty cycle, for example eta_M1, and
eta_P1 = 1 - eta_M1. LO_DC1 trims eta_M1 and LO_DC2 trims eta_P2. Signs follow
V(OUTP) - V(OUTM).

## Offset

With the RF port terminated, the low-pass output of equation 15 of the paper reduces to

    V_off = -T1(LO_DC1) I_P - kappa T2(LO_DC2) I_M            (RF_EN high)
    V_off = -T2(LO_DC2) I_M                                  (RF_EN low)

    T1 = eta_P1 R_LP - eta_M1 R_LM
    T2 = eta_M2 R_LP - eta_P2 R_LM

T1 and T2 are the two bracketed terms of equations 14 and 15. kappa is the one addition to the
paper's form: with pair 1 switching, its switches shunt the loads, so a step of LO_DC2 moves
the output by only kappa (0.7 to 0.9) times what it does with RF_EN low.

## IMD2

Equations 8 and 14 of the paper give the IMD2 at the output as the gm stage's second-order
current, alpha_2 g_mP A_RFP^2 / 2, carried to the output by T1 evaluated with the loads at the
IMD2 frequency. The first model did exactly that, with the duty cycles that the offset reveals,
and it predicted 12.9 dB less IIP2 at codes 32 and 32 than the transistors gave (typ, extracted
core). Two things were missing. The duty cycles in T1 are large-signal splits of the bias
current, while a small current at DP divides between the two switches in the ratio of their
transconductances, which is nearer to one half during the soft LO transitions. The split also
moves with LO_DC2 and with the output levels. Second, the switches make a product of their own
from the RF current that they steer. The model therefore reads

    V_IMD2 = S conj(i1) i2 - k2 conj(a1) a2 Z_DP(LO_DC1, LO_DC2)

    Z_DP = dV_out(f2 - f1) / di_DP(f2 - f1)

with phasors at f1, f2 and f2 - f1. a1 and a2 are the tones at M_P's gate, k2 is M_P's
second-order coefficient at the tones (its drain current at f2 - f1 is k2 conj(a1) a2, so
k2 = alpha_2 g_mP in the paper's terms), Z_DP is the transimpedance from a current injected
at DP to the differential output at 20 MHz, i1 and i2 are the RF currents at DP, and S is the
switches' own f2 - f1 output per conj(i1) i2. The minus sign is M_P's drain current leaving DP.

Z_DP is complex and far from planar. At fast_hot, seed 2, extracted core, it read 3.04 ohm at
codes (36, 32), 0.30 ohm at (40, 32) and -4.2 ohm at (52, 32), so a plane through three points
misses it by more than the IMD2 that the calibration leaves. The bench therefore measures Z_DP
again at the codes where the model is judged (the model's calibrated codes, or 32 and 32 in the
two-tone bench) and uses the plane only between other codes, as in the offset sweeps of
`make cal-model` and the code sweeps of `make imd2-sweep`.

i1 and i2 are not M_P's drain current. With the tones on, the IF outputs are about 1.45 times
what M_P's RF drain current gives when it is injected at DP alone. We therefore scale M_P's
drain current at both tones by one complex factor: the IF output at f2 - LO per unit of M_P's
drain current at f2, over the same IF output per unit of a test current at f2 into DP. The IIP2 is

    IIP2 = P_in + 20 log10(G A / |V_IMD2|)

with A the tone amplitude at the RF pin, P_in its power in 50 ohm and G the conversion gain from
the RF pin to the output at 10 MHz.

## Parameters and their runs

Every parameter comes from the calibration bench's parameter decks, which instantiate the
whole `mixer` netlist first, so that ngspice draws the same mismatch as in the transistor runs.
The copies of M_P and M_M sit at the core's gate and drain voltages after the mixer.

| Parameter | Symbol | Run |
|---|---|---|
| DAC outputs against code | V_DC1, V_DC2 | static deck, operating point at each of the 64 codes |
| Loads | R_LP, R_LM | static deck, AC test current into each output, bias off |
| I_M in each phase | I_M | static deck (copy of M_M) and the phase-2 output levels |
| Duty cycle of pair 2 against code | eta_P2 | parameter transient, output levels with RF_EN low at LO_DC2 of 36 and 52 |
| Duty cycle of pair 1 against code, I_P, kappa | eta_M1 | parameter transient, output levels with RF_EN high at (36, 32), (52, 32) and (36, 52) |
| Small-signal DP transimpedance | Z_DP | parameter transient, 50 uA at 20 MHz into DP in the same three states, fitted over a settling tail, and a 90 ns transfer deck with the same current at the codes where the model is judged |
| Conversion gain, tone level | G, A | parameter transient, tones at codes 32 and 32 |
| M_P's gate tones and second-order coefficient | a1, a2, k2 | the same window: gate voltage, and the drain current of a copy of M_P whose gate and drain replay the core's waveforms |
| Switches' own product and the RF current at DP | S, i1, i2 | parameter transient, RF port quiet, 300 uA at 2.38 and 2.40 GHz into DP at codes 32 and 32; their product falls on 20 MHz and their IF outputs on 30 and 50 MHz |
| Load imbalance | (R_LP - R_LM) / R_L | from the loads above |
| Comparator threshold, each phase, direct and swapped | V_th | comparator ramps inside the whole mixer with the LO held (the threshold bench checks the running LO) |

## Calibration search

The model runs the same successive approximation as mixer_cal. Each search takes six
decisions, first with the comparator inputs direct and then swapped, and a trial bit stays set
while the comparator, with its own threshold for that phase and polarity, still reads the
output as negative. The stored code is the rounded mean of the two results. LO_DC2 is searched
with RF_EN low and LO_DC1 with RF_EN high at the stored LO_DC2.

## Agreement with the transistors

The calibration bench runs the whole mixer on transistors at the codes that the model's search
returns and prints the model's and the transistors' IIP2 side by side. The two rows that hold
them together are the specification's agreement at codes 32 and 32 (typ) and the project's own
row after calibration (every corner and seed, within 3 dB).

After calibration the two IMD2 products are each about 50 uV and cancel to 3 to 30 uV, so a
10% error in either one moves the calibrated IIP2 by several dB. The model then tracks the
transistors' floor near +39 dBm but cannot follow a seed whose transistors reach a deeper null
(fast_hot seed 1: model +41.4 dBm against +55.5 dBm on the transistors). The design notes give
the three forms of the model that were tried against this row.
