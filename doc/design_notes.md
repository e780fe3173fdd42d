# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that gave them. All are schematic simulations unless said otherwise.

## mixer_core

**Gain of 8.4 dB in the first cut.** A 2 pF RF coupling cap against M_P's gate, which is near
0.55 pF with overlaps, lost 2.3 dB, and an L of 0.13 um gave low gm/ID at the mirrored current.
Fix: L = 0.2 um for M_REF, M_P and M_M, a 4 pF coupling cap, and loads of 480 ohm. Scratch
transients at typ went from 8.4 dB to 11.3 dB.

**Mirror current 20% low.** With L = 0.13 um, DIBL made M_P carry 1.0 mA instead of 1.25 mA,
because DP sits near 0.3 V while the diode sits at 0.49 V. The longer gm devices bring it to
about 1.2 mA, which the calibration bench prints as `i_p_ma`.

**DP at 0.23 V with 20 um switches.** The switches needed 0.62 V of V_GS at 0.85 V of gate DC.
Fix: 60 um switches. Longer switches (0.2 um) were tried for their output resistance and
failed badly at fast_hot (6.5 dB), because their lower threshold lifts DP and pushes them
towards triode. We kept 0.13 um.

**Gain of 9.1 dB at fast_hot.** At the fast corner the switches' threshold drops, DP rises,
and the switches lose V_DS, so the differential output is shunted around the LO crossings.
A ratio-metric DAC window cannot follow the threshold. Fix: the bottom of each DAC string is a
diode-connected replica of a switch at its current density, so the gate DC follows the switches'
threshold, and the window is centred 60 mV lower (code 32 near 0.79 V at typ). Scratch runs of
`conversion` gave 10.3 dB at fast_hot and a V_DS - V_DSAT margin of 102 mV at slow_cold.
This departs from the 0.85 V of the original plan on purpose.

**I_M moves 1.7% between phases.** With RF_EN low the outputs rise by 0.3 V, DM follows them a
little through the switches' finite output resistance, and M_M's DIBL adds current. The
pull-down starvation that the series switch removes is not the cause. Not fixed yet. The effect
on the calibration is small because the model takes pair 2's gain in phase 1 from a code step
(see kappa below), so it stays on the pending list against the 1% aim.

## lo_dac

**A PMOS tree made the top level ten times slower.** A scratch transient with 252 static PMOS
added to the core took 162 s for 200 ns against 15 s without them, about 19 us for each PSP
device and time step. A calibration transient would have cost about 17 CPU-minutes. The tree
also settled in 61 ns at slow_cold, over the 50 ns cycle, because its string was 50 uA. Fix: a
two-step string, 100 uA coarse string of eight 208 ohm segments and a 26 kohm fine string that
two coarse switches put across the chosen segment, with one-hot active-low selects (24 PMOS a
DAC). The selects are decoded from the six-bit code in logic. The whole mixer then ran 100 ns in
37 s.

## Calibration model

**Load resistance read 20% low.** An AC test current into OUTP with the mixer biased read 392
ohm for a 490 ohm load, because the two switches on DP shunt the output with their output
resistance when the LO is stopped. Fix: the loads are read with IREF at zero, so the switches
carry no current.

**Model offset 4.5 mV away from the transistors.** The first model took pair 2's share of the
output in phase 1 from the phase-2 run. With pair 1 switching, pair 1's switches shunt the loads,
and a step of LO_DC2 moved the output only 0.71 to 0.83 times as much as with RF_EN low. Fix: a
third phase-1 state steps LO_DC2, and the model scales pair 2 by that ratio (kappa). At typ with
seed 1 the model then predicted -0.33 mV against -0.85 mV on the transistors at the same codes.

## Calibration logic

**Unused bit of the rounding sum.** Verilator's lint stopped the cosimulation build. The average
is now an explicit six-bit cast of the seven-bit sum.

**Settle counter too narrow.** A fixed five-bit counter cut settle counts of 33 and more short.
It is now sized from the parameters.

**Slow detailed routing.** The platform's routing tracks miss the cells' grid. Tracks at the
cell pitch and a layer adjustment cut routing from 104 s to 57 s.
