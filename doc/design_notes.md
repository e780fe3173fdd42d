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
Fix: 60 um switches, later narrowed to 40 um (see the IMD2 floor below). Longer switches (0.2 um) were tried for their output resistance and
failed badly at fast_hot (6.5 dB), because their lower threshold lifts DP and pushes them
towards triode. We kept 0.13 um.

**Gain of 9.1 dB at fast_hot.** At the fast corner the switches' threshold drops, DP rises,
and the switches lose V_DS, so the differential output is shunted around the LO crossings.
A ratio-metric DAC window cannot follow the threshold. Fix: the bottom of each DAC string is a
diode-connected replica of a switch at its current density, so the gate DC follows the switches'
threshold, and the window is centred lower (code 32 near 0.82 V at typ). Scratch runs of
`conversion` gave 10.3 dB at fast_hot and a V_DS - V_DSAT margin of 102 mV at slow_cold.
The gate DC thus departs from a fixed 0.85 V on purpose.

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

**Offset of 5.8 mV at fast_hot after calibration.** With 2.6 mV of gate DC a code, one code
moved the output by up to 3 mV at fast_hot, and the search floors each null, so the residual
alone could reach the limit. Fix: 130 ohm coarse segments for 1.7 mV a code, and the model's
measurement codes moved to 36 and 52 so that they bracket the nulls (43 to 48) instead of
extrapolating past them. Every code step stays positive (1.73 to 2.30 mV at typ).

## comparator and input_swap

Block runs of the pair, sources of 400 ohm in parallel with 6.6 pF, schematic netlists. The
offset with nominal devices is under 1 uV at every corner and at 0.58 to 1.05 V of common mode,
the pair resolves +-0.5 mV, and clock to output takes 4.6 to 6.3 ns. Over seeds 6 to 25 at typ
and 1.0 V the offset sigma is 1.6 mV, and 2.2 mV at slow_cold over ten seeds, under the 4 mV
budget. The low-pass has a 7 ns time constant at typ (5.9 ns at fast_hot, 10.3 ns at slow_cold),
leaves at most 0.19 mV of a 16 mV ripple at 2.35 GHz, settles a 20 mV step to 0.5 mV in 42 ns
at worst and loads each output with 0.41 to 0.47 pF. Inside a cycle the kickback swings the
filter node by up to 14 mV differential and 250 mV common mode, and it recovers to under
0.27 mV before the next sample.

**Offset beyond 20 mV at 1.0 V of common mode.** With a strong tail (4/0.13 um) the tail node
followed the input common mode, the input pair went into triode at once, and the cross-coupled
NMOS mismatch reached the input with a gain of 1.5 to 1.8. Fix: a current-starved tail
(0.5/1 um) and 12/1 um cross-coupled NMOS.

**Slow decisions with a weaker tail.** A 0.3/4 um tail took 11 to 12 ns, and the losing side's
drain kicked 1 mV back into the filter node at the next sample, which flipped a +0.5 mV decision
after a -10 mV one at slow_cold. The 0.5/1 um tail gives 4.6 to 6.3 ns.

**Switch resistance at low common mode.** 1/2 um transmission gates reached 35 kohm at 0.58 V
in slow_cold, where both devices sit near threshold, and the filter's time constant went to
23 ns. Fix: 6/12 um switches with two fingers and 18 kohm filter resistors.

**Glitch on OUT.** The losing latch node dips to 0.55 V at slow_cold, and symmetric buffers
passed 0.64 V to the NOR latch's reset input. Skewed buffers (0.5/0.13 um PMOS, 1/0.13 um NMOS)
bring the dip to 0.13 V.

**Booster against kickback.** A tail booster driven by the buffers held itself on through
precharge. With a series device on CLK it worked but did not reduce the kickback, so it was
removed.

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

**Transistor IIP2 after calibration stops near 26 dBm at slow_cold.** The first `signoff run`
gave 26 to 28 dBm at slow_cold against 45 to 53 dBm from the model. A rerun with reltol 1e-5
moved the figure by 0.2 dB, so it is not numerical. At slow_cold sample 4, LO_DC1 at 37, 43 and
49 gave IIP2 of 36.5, 26.1 and 20.6 dBm with offsets of -13.4, -1.0 and +9.4 mV: the IMD2 null
lies six codes away from the offset null. Pair 2's share of the offset therefore changes between
RF_EN low and high by more than the kappa scaling, so the LO_DC2 search in phase 2 does not null
it for phase 1, and LO_DC1 absorbs the difference into term 1. We suspect the switches, which
reach triode at the LO peaks when the outputs sit near 0.51 V at slow_cold, so that pair 2's
split follows the output levels that pair 1 sets. Two attempts at slow_cold with five seeds, each a `signoff sim` of the calibration bench:
an LO of 0.25 V at the gates gave 28.4 to 30.5 dBm, and the same LO with the DAC window 15 mV
lower gave 28.0 to 30.5 dBm. Neither lifts every sample over 30 dBm, so the switches' headroom
is not the whole cause. Wider switches (120 um) made it worse, 21.7 to 24.6 dBm. Narrower
switches (40 um, ng = 16) with the 0.25 V LO gave 31.7 to 33.2 dBm at slow_cold over the five
seeds, with the V_DS - V_DSAT margin at 68 mV and fast_hot gain at 10.1 dB, and that is the
design now. The narrower switches run at a higher overdrive and stay in saturation over more of
the LO cycle, so pair 2's current split depends less on the output levels that pair 1 sets.

## Calibration logic

**Unused bit of the rounding sum.** Verilator's lint stopped the cosimulation build. The average
is now an explicit six-bit cast of the seven-bit sum.

**Settle counter too narrow.** A fixed five-bit counter cut settle counts of 33 and more short.
It is now sized from the parameters.

**Slow detailed routing.** The platform's routing tracks miss the cells' grid. Tracks at the
cell pitch and a layer adjustment cut routing from 104 s to 57 s.

## Calibration on transistors (cal-long)

**Select lines scrambled in d_cosim.** One 37-bit output vector gave nonsense one-hot groups,
because ngspice's d_cosim support reads each output port as a 32-bit word and folded bits 32 to
36 onto bits 0 to 4. Fix: two output ports, five flags and 32 selects. Verilator puts the
narrower port first, and scripts/build_cosim.sh fails if that order changes.

**Stop at done read as a failure.** The deck stops the transient when done rises and resumes
for the offset window, and ngspice reports each stop as an interrupted simulation. The cal-long
runner accepts an interruption only right after the deck's own stop condition.


## Bench runner

**Echoed line broken by a stderr note.** With ngspice's stdout and stderr merged into one
stream, a "Starting dynamic gmin stepping" note at slow_cold landed inside an echoed DAC line
("dac 24 0Note: ..."). The calibration bench then failed on 4 of 15 runs. Fix: the runner keeps
the two streams apart, reads echoed figures from stdout only, and looks for the deck's own stop
conditions and interruptions on stderr, where ngspice writes both.
