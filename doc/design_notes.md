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
(see kappa below), so it stays on the pending list against the 1% aim. Three attempts, each a
calibration bench run on the schematic at typ with nominal devices: current injection into DP
and DM (see the IMD2 floor below) gave 0.81 to 1.10% but cost IIP2; narrower switches (24 um)
gave 1.68% (1.44% at slow_cold, 1.82% at fast_hot); M_M at 210/0.3 um, for less DIBL at about
the same current, gave 1.79%, so M_M's own output conductance is not the main path. The best
figure that keeps the IIP2 is the 24 um design's.

`make imd2-sweep` on the final design (schematic, `--schematic`, typ, nominal devices, step
1/32 of the LO period) records IMD2 as a phasor against LO_DC1 at two LO_DC2 codes:

| LO_DC1 | Offset, LO_DC2 = 32 (mV) | IMD2, LO_DC2 = 32 (uV) | Offset, LO_DC2 = 42 (mV) | IMD2, LO_DC2 = 42 (uV) | IIP2 at 42 (dBm) |
|---|---|---|---|---|---|
| 36 | -25.3 | -32.3 - 25.9j | -12.5 | -107.9 + 17.9j | +28.7 |
| 39 | -21.8 | 6.0 - 37.8j | -9.0 | -70.1 + 5.5j | +32.5 |
| 42 | -16.6 | 52.3 - 42.4j | -3.9 | -22.9 + 4.3j | +42.1 |
| 45 | -12.0 | 94.4 - 45.8j | 0.7 | 18.5 + 0.4j | +44.1 |
| 48 | -7.1 | 152.0 - 61.2j | 5.6 | 73.4 - 10.9j | +32.1 |
| 51 | -2.9 | 176.4 - 58.6j | 9.8 | 94.8 - 5.8j | +29.9 |

With LO_DC2 at its calibrated 42, the in-phase IMD2 now crosses zero near LO_DC1 = 43.6 and
the offset near 44.5, under one code apart, where the 40 um switches left three to four codes,
and the quadrature part stays under 5 uV there. With LO_DC2 at 32 the IMD2 null lies near 38.6,
so LO_DC2 still moves the IMD2 null of LO_DC1, by about half a code for each code.

On the extracted core (`make imd2-sweep`, typ, nominal devices, with a Z_DP run at every
point) the transistors read +39.5 dBm at codes 42 and 42 and the model +38.7 dBm.
Away from the null the model reads high: at LO_DC2 = 42 and LO_DC1 = 45 it gives +46.2 against
+38.4 dBm, and at LO_DC2 = 32 it peaks at +41.7 dBm for LO_DC1 = 42 where the transistors fall
steadily from +40.3 dBm at 36 to +22.5 dBm at 51. The switches' own product, which the model takes
at codes 32 and 32, moves with the codes (see the model's agreement after calibration below).

**Gain of 8.5 dB at fast_hot on the first extracted core.** The drawn core with 24 um switches
lost 1.1 dB against the schematic (9.65 dB) in the conversion bench. Scratch runs of the same
deck with groups of the extracted wiring capacitance taken out located the loss: DP and DM
(164 fF of wiring) 0.49 dB, M_P's and M_M's gates and the RF pin 0.34 dB, the four LO gates
0.20 dB (the LO at the gates fell from 0.262 to 0.248 V), the outputs 0.09 dB. The narrower
switches have a lower gm, so DP's capacitance takes a larger share of the RF current. The
extracted core also simulated each 3 um finger as its own device, about 285 transistors, and a
calibration run took 27 CPU-minutes against 7 on the schematic. Fixes: M_P, M_M and the mirror are
drawn as single 12 um fingers, which shortens the gm row and its DP and DM tracks by half and
leaves 119 transistors, and the RF coupling cap grew from 4 to 8 pF, which lifts the gate
divider from 0.86 to 0.92. `signoff sim signoff/mixer.toml conversion` on the extracted core then
gave 9.3 dB at fast_hot, 10.9 dB at typ and 12.1 dB at slow_cold, and the schematic 10.6 dB at
fast_hot. DP's and DM's wiring still costs 0.5 dB at fast_hot, so the gain row keeps only 0.3 dB
on the extraction there.

**M_P's drain margin of 47.7 mV at slow_cold on the schematic.** With the switches in 2 um
fingers (24 um, ng = 12) the conversion bench on the schematic reads 47.7 mV at slow_cold, under
the 50 mV row, while the extracted core reads 56.6 mV and passes. The narrow fingers raise the
switches' threshold, so DP sits lower. A scratch run with single 6 um fingers (ng = 4) gave
77 mV at slow_cold and 10.6 dB at fast_hot on the schematic. The layout script's quad cannot
draw single-finger units yet: both rows then drop their sources from the same strip, and a
first try shorted DP to DM in LVS. The row is judged on the extraction. Units of two 6 um
fingers, drawn later, lifted the margin but lowered the calibrated IIP2 (next note), so the
quad keeps its 2 um fingers.

**A clean-clone CI of 33.5 minutes, spent in the transistor models.** The clean-clone `.ci/run`
of 44faf93 on 8 cores took 2010 s (spec runs 1728 s, fault reruns 267 s, 232 CPU-minutes), and
the 21 calibration runs and the two-tone run took 89% of the spec runs' wall time. ngspice's
`rusage` on the final transient of the calibration bench (extracted core, slow_cold seed 1, run
alone) counted 37,668 time points, every one at the step limit of 1/32 of the LO period, 3.3
Newton iterations each, and 122 of 139 s in loading the matrix; `perf` put 65% of the run in the
PSP model's evaluation. reltol 1e-3 instead of 1e-4 still took 3.1 iterations a point, so the
time goes with the number of PSP devices. The extraction simulates every finger as a device of
its own, and the core's 119 transistors (25 and 25 fingers of M_P and M_M, two of the mirror, 48
switch fingers of 2 um, 15 dummies) were 59% of the whole mixer's 202. Fix: M_P and M_M in 12
fingers of 25 um at a 4 um pitch, the mirror in one finger in the middle slot, and one dummy
finger instead of three at each end of the quad's rows; the core holds 83 transistors and the
mixer 166. Three attempts on the way, each a `signoff sim` on the extracted core or a clean-clone
CI:

1. The switches in two units of two 6 um fingers each (16 transistors and 8 dummies instead of
   48 and 12), with the gm row above. DP rose, since 2 um fingers raise the switches' threshold,
   and M_P's V_DS - V_DSAT at slow_hot read 66.5 mV against 40.5 mV, but the calibrated IIP2 on
   the transistors fell to +28.5 dBm at slow_cold seed 4, three seeds of slow_cold and slow_hot
   under +30 dBm (clean-clone CI of a0954f5, 1366 s). lo_dac's switch replica in one 5 um finger, to put
   the window back against the switches' threshold, still read +29.3 dBm at slow_cold seed 3
   (clean-clone CI of 125e35f, 1325 s). Switches in four units of two 3 um fingers read +30.2 to
   +33.9 dBm over the five slow_cold seeds, against +32.0 to +35.8 dBm with the 2 um fingers
   (`signoff sim calibration --corner slow_cold --samples 5`, both with the 25 um gm row). The quad
   keeps its 2 um fingers.
2. The mirror's finger. With 24 um, the old 1:12.5 ratio, M_P carried 1.15 mA at typ instead of
   1.08 mA (`i_p_ma` of the two-tone bench, all three with the 6 um switches of attempt 1), the
   gain at slow_hot read 9.12 dB, and the two-tone at codes 32 and 32 read +27.5 dBm on the
   transistors and +31.5 dBm on the model, 3.95 dB apart against the row's 3 dB. A 26 um finger
   gave 1.06 mA, 8.77 dB and 0.40 dB; 25.5 um gave 1.08 mA, 8.87 dB and 0.10 dB and is kept.
   With the 2 um switches it gives 1.05 mA at typ, where the 12 um gm row gave 1.09 mA, and the
   two-tone agreement is 0.12 dB (CI of e4649bd).
3. Z_DP inside the final transient, with the 20 MHz test current into DP from 0 to 100 ns and
   Z_DP read over 40 to 90 ns, instead of its own 90 ns run. Z_DP matched the separate run to
   0.003%, but the test current's rectified shift of some 30 uV relaxed with a time constant near
   25 ns and moved the offset 3.6 uV at slow_cold seed 1, so the separate run stays (scratch run
   of the final deck on the core before this change).

Two shorter windows went in with it, each checked on the core before this change. The final
transient takes the offset over 120 to 140 ns, where the output has settled to 1 uV, and starts
the tones at 140 ns (440 ns in all instead of 500 ns): at slow_cold seeds 1 and 2 the offsets
moved by under 0.03 uV, the IIP2 by 0.008 and 0.016 dB and the gain by under 0.001 dB. The
conversion window is 80 to 180 ns instead of 100 to 200 ns: on one run's waveform at each of the
four corners the gain moved by under 0.003 dB and the bandwidth by under 0.3 MHz. The threshold
row is now the first of the project's rows, so that signoff starts its run before the trim runs
instead of last, where its four LO-running decks ended the spec runs.

The clean-clone CI of e4649bd then took 1548 s (spec runs 1362 s, fault reruns 173 s,
182 CPU-minutes) against 2010 s for 44faf93 the same day. Wall time of each run in the two CIs,
on 8 busy cores:

| Bench | Runs | CI of 44faf93 (s) | CI of e4649bd (s) |
|---|---|---|---|
| calibration | 21 | 468 to 584 | 358 to 519 |
| twotone | 1 | 552 | 472 |
| conversion | 4 | 132 to 145 | 94 to 99 |
| trim | 3 | 108 to 113 | 72 to 102 |
| threshold | 1 | 361 | 365 |
| flow | 1 | 168 | 267 |
| noise | 4 | 3 to 7 | 3 to 9 |

The threshold and flow runs now share their cores with the last calibration runs, so their
wall times rose with the load. In the same CI the calibrated IIP2 on the transistors read
+30.13 dBm at typ seed 1, +30.28 dBm at slow_cold seed 1 and +31.54 dBm at slow_hot seed 1, against
+32.35 dBm at worst before. The new finger counts shift every later mismatch draw, so each seed
is a new draw; the means over the five seeds moved by under 1 dB (typ 36.6 against 37.6 dBm,
slow_cold 33.9 against 33.8 dBm, slow_hot 37.6 against 38.6 dBm).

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

**DAC outputs a few mV below their DC levels with the LO running.** Each 5 kohm gate bias
resistor of lo_bias returns the LO to its DAC output, which has only 10 fF of wiring behind the
string and swings 135 to 180 mV peak to peak. The selected PMOS rectifies this and pulls the
average 4 to 6 mV below the DC sweep, by an amount that changes from code to code. With the codes
held for 200 ns (slow_cold, sample 1, extracted core, LO_DC2 = 45) LO_DC1's average moved 1.18,
0.48 and 2.46 mV from code 45 to 48, where the DC sweep gives 1.33, 1.35 and 1.74 mV, and the
offset moved 1.29, 0.58 and 2.76 mV. The same pattern shows in every coarse segment with nominal
devices. With LO_DC1 forced to its DC levels the offset moved 1.44 mV from 46 to 47, so the quad
follows its gate bias smoothly. Two mends were built and neither is in the design:

1. A level transient of 1320 ns that steps both codes through 0 to 63 with the LO running gave
   the model the LO-running levels. On the same draw the model's search then stored 47 and 45,
   as the logic did in `make cal-long`. It cost some 6 CPU-minutes in every calibration run,
   about 16 minutes of CI on 8 cores, so it was dropped.
2. A 0.49 pF cap_cmim from each bias feed of lo_bias to VSS cut the ripple at the DAC output to
   11 mV peak to peak and the drop to 0.02 mV. Held-code runs (slow_cold, sample 1, extracted
   core, LO_DC2 = 40, with the DAC window of the second drain-margin attempt below) read offset
   steps of 1.11, 1.37 and 1.09 mV from LO_DC1 = 38 to 41 against DC steps of 1.08, 1.33 and
   1.07 mV, at 0.015 dB of gain at fast_hot. But the model at codes 32 and 32 (typ, two-tone
   bench) then read +35.5 dBm where the transistors stayed at +32.3 dBm, 3.3 dB apart against
   the specification's 3 dB, where the same bench without the caps agreed within 0.01 dB. The
   caps change the gate networks' impedance at 20 MHz, which the model's two IMD2 products do
   not carry. The caps were taken out until the model carries that path.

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

**Calibrated IIP2 floor near +34 dBm.** With 40 um switches the calibration lifted IIP2 on the
transistors at typ only from +29.6 dBm (codes 32 and 32) to +33.7 dBm (42 and 42), where the
model expects +48 dBm. We separated the candidates with scratch transients of the calibration
bench's final deck at typ, nominal devices:

- A DC current of 20 uA into one output or the other, at codes 42 and 42, moved the output
  offset to -18.3, -0.9 and +16.4 mV and the 20 MHz IMD2 phasor to (11.6 - 9.7j), (-53.5 + 28.8j)
  and (-118.4 + 67.1j) uV. IMD2 is linear in the output offset, with a slope of
  (-3.75 + 2.21j) uV per mV, whatever sets the offset.
- With LO_DC1 at 46 the offset was +5.7 mV and IMD2 (-4.3 + 22.9j) uV (+42.0 dBm). Writing
  IMD2 = A(code1) + s V_off, the part that LO_DC1 sets alone, A, crosses zero in its in-phase
  part near code 45.1, where |A| is about 15 uV (+46 dBm). The offset null lies three codes
  lower, so pair 2's share of the offset in phase 1 is about 4 mV, which LO_DC1 then absorbs.
- Pair 2's LO_DC2 null in phase 2 is 42.36. With ideal sinks holding pair 1's common mode in
  phase 2, the null moves by about one code, so the 0.3 V step of the output levels between
  the phases explains about half of the shift. The rest comes from pair 1's switches, which
  load pair 2 only while they switch.
- The 20 MHz content of the gm stage's nets at 42 and 42 is 37.5 uV on M_P's gate, 11.6 uV on
  M_M's gate and 451 and 406 uV on DP and DM, so the common-source nodes carry the product and
  the switches pass it through their duty cycle.
- IF currents of 10 and 30 MHz into the outputs, RF off, gave a 20 MHz product of 5.4 uV at zero
  offset with a third of the slope above. The output side adds a part, not the floor.
- A supply of 1.4 V at typ raised the floor by 2.1 dB only (+35.8 dBm at codes 39 and 39).

The floor is thus set by pair 2's share of the offset changing between RF_EN low and high,
which pulls LO_DC1 away from the gm stage's IMD2 null. Three attempts at the circuit, each with
the calibration bench on the schematic, nominal devices:

1. Current injection at the gm stage's drains, as the reference design does (Section IV of the
   duty-cycle paper): PMOS sources from a mirror into DP and DM carrying half of the bias, with
   longer loads and smaller caps to keep the output level and time constant. At typ it gave
   +31.3 dBm (codes 40 and 40, 13.9 dB gain, I_M shift 0.98%), with 40% of the bias +32.5 dBm,
   and with 20 um switches +30.8 dBm. The injection sources add their own IMD2 and mismatch,
   so this was dropped.
2. Longer switches (64/0.2 um): +29.5 dBm at typ. Dropped.
3. Narrower switches at the same current, which switch harder at the same LO:
   30 um gave +34.5, +34.4 and +50.1 dBm at typ, slow_cold and fast_hot, with 57 mV of
   V_DS - V_DSAT at slow_cold and 10.0 dB of gain at fast_hot (conversion bench, codes 32 and 32).
   24 um gave +36.7, +38.5 and +50.8 dBm, but its margin fell to 46.6 mV at slow_cold, under the
   50 mV row, and its fast_hot gain to 9.7 dB.
   With a smaller switch replica in each DAC (5 um, so the window sits at the switches' current
   density) 24 um gave +39.8, +37.9 and +50.3 dBm with 53 mV of margin and 9.6 dB of gain at
   fast_hot, and that is the design now. A 5% larger load on top of it added only 0.15 dB of gain
   at fast_hot, because the narrower switches lose RF current into DP's capacitance rather than
   gain through the loads, so the loads stayed.

With mismatch and the comparator's thresholds in the search (`signoff sim signoff/mixer.toml
calibration --schematic`, five seeds at each corner) the 24 um design gave calibrated IIP2 on
the transistors of +37.8 to +55.2 dBm at typ, +34.6 to +39.7 dBm at slow_cold and +42.0 to
+50.3 dBm at fast_hot, against +31.7 dBm worst with 40 um. The same run after the gain repairs
for the drawn core (8 pF RF coupling, single 12 um fingers in the gm row, see below) gave +38.6
to +73.7 dBm at typ, +36.2 to +39.6 dBm at slow_cold and +39.1 to +49.7 dBm at fast_hot, so
every corner and seed clears +36 dBm on the schematic, by 0.2 dB at slow_cold seed 1. The model
will carry pair 2's change of share between the phases (next issue).

**Model IIP2 12.9 dB under the transistors at codes 32 and 32.** The first model carried the gm
stage's product to the output through T1, built from the duty cycles that the offset shows, and
gave +19.4 dBm at codes 32 and 32 where the extracted core gave +32.4 dBm (typ, CI run of e60c955).
Scratch runs at typ, nominal devices, extracted core, found three causes. A 50 uA test current at
20 MHz into DP gave a DP-to-output transimpedance of 5.0 - 1.4j ohm at codes 36 and 32 and
-2.7 - 0.6j ohm at 52 and 32, about 0.48 ohm a code, a third of what the large-signal duty cycles
give (1.5 ohm a code), and it moved with LO_DC2 as well. M_P's drain current at the tones, read
from a copy of M_P at the core's gate and drain voltages, held 0.088 A/V^2 of second-order
coefficient against 0.0999 from the DC operating points. RF currents of 240 uA at f1 and f2 into DP
with the RF port quiet gave a 20 MHz product of 27 - 10j uV at codes 42 and 42 and 27.5 - 20.5j uV
at 32 and 32, the switches' own product, and the IF outputs showed that the switches steer about
1.45 times M_P's RF drain current when the tones come through M_P. Fix: the model takes the
small-signal transimpedance at the three phase-1 points, k2 from the copy, and the switches' own
product scaled to the RF current that the IF outputs imply (doc/model.md). The same runs then gave
+31.0 against +32.4 dBm at codes 32 and 32 and +39.39 against +39.46 dBm at the calibrated 42 and 42.

**Model IIP2 14 dB over the transistors after calibration at fast_hot.** The CI run of
01771e4 held the model within 3 dB of the transistors after calibration at 10 of 15 corners and
seeds (the two-term model with Z_DP as a plane, attempt 1). At fast_hot seed 2 the model gave
+50.8 dBm against +36.6 dBm. Scratch runs on that draw (extracted core, codes held, 50 uA at
20 MHz into DP) found Z_DP at the calibrated codes (40, 38) of 2.25 - 0.95j ohm where the plane
gives 3.21 - 1.67j ohm, and Z_DP at (40, 32) of 0.30 ohm between 3.04 ohm at (36, 32) and -4.2 ohm
at (52, 32), so the plane misses its curvature in LO_DC1. Attempt 2 measures Z_DP in a 90 ns deck
at the codes where the model is judged. On the five fast_hot seeds of the same draws it gave
differences of 14.1, 2.9, 3.1, 0.6 and 4.0 dB (seeds 1 to 5) against 0.5, 14.2, 11.1, 9.9 and 2.5 dB
with the plane, and at typ with nominal devices 0.74 dB after calibration (was 2.57 dB) and 0.29 dB
at codes 32 and 32 (was 1.95 dB), `signoff sim ... calibration twotone --corner typ`. Attempt 3
took every IMD2 parameter (S, i1, i2, k2, a1, a2, G and Z_DP) from a parameter transient at the
calibrated codes, in scratch runs on the same five fast_hot draws. The switches' own product S
fell from 600 to 750 V/A^2 at codes 32 and 32 to 475 to 595 V/A^2 at the calibrated codes, and the
differences became 5.6, 3.6, 8.2, 5.5 and 5.8 dB, worse than attempt 2. The two products are
each about 50 uV at the calibrated codes and cancel to 3 to 30 uV, so an error of 10% in either
moves the IIP2 by several dB, and a seed whose transistors reach a deep null (seed 1, +55.5 dBm)
lies beyond what any of the three forms predicts. The bench keeps attempt 2, and the row stays
on the pending list with its figure from CI.

**Duty points read before the DAC has settled.** The parameter transient holds each code for
40 ns before its window, and the DAC outputs settle with a time constant near 15 ns, so the duty
slopes placed at the codes' DC levels read low. Three attempts, each a `signoff sim` of the
calibration bench on the extracted core:

1. The duty points placed at the DAC output averaged over each window. In a run with the bias
   feed caps described under lo_dac the lag after a 16-code step was up to 0.58 mV for LO_DC1 and
   1.05 mV for LO_DC2 (typ), and the slopes rose by 2.6 and 4.8%. Without the caps the window's
   average also carries the rectified drop of 4 to 6 mV, which moves the model's codes by three to
   four, so this was not kept.
2. Every window that follows a code step placed 80 ns after it instead of 40 ns (855 ns in all
   instead of 675 ns). At slow_cold seed 1 the slopes rose from 0.1312 to 0.1337% and from 0.1227
   to 0.1282% a code, the model's LO_DC2 moved from 45 to 44, and the transistors at (46, 44) read
   +33.12 dBm against +32.35 dBm at (46, 45), with the model 2.84 dB away instead of 3.20 dB.
   Seed 2 at slow_cold, the five fast_hot seeds and the two-tone at typ kept their codes and
   figures. The parameter transient costs 27% more, about 74 CPU-seconds in each of the 22
   parameter transients of CI. That is about 200 s more CI, which would take its slower clean-clone
   runs (up to 1904 s) past 30 minutes, so it was not kept.
3. The lag fitted in each window at no cost in simulated time. The deck saved both DAC outputs,
   which were averaged over whole LO periods and fitted with a settled level and one exponential
   from 20 ns after the code step, and each duty point moved by the window's mean less the settled
   level. At slow_cold seed 1 the fitted lags were -0.41 and -0.60 mV for LO_DC2 and -0.33 mV for
   LO_DC1, and the slopes rose to 0.1335 and 0.1268% a code, 90 and 75% of attempt 2's rise. No
   code and no IIP2 changed at slow_cold seeds 1 and 2, at the five fast_hot seeds or in the
   two-tone at typ, so the fit, with its own failure cases, was not kept.

The lag thus costs the model at most one code of LO_DC2 (slow_cold seed 1) and 0.4 dB of its
agreement there. It stays on the pending list.

**A copy of M_P in the parameter transient cost 70% more time points.** The copy's drain follows
DP's LO ripple through an E source, and the step control then follows the copy's charges: a 270 ns
piece of the deck took 35,800 time points with the copy and 20,400 without. Fix: the copy runs in a
deck of its own, with its gate and drain replayed from the parameter transient as PWL sources over
the tones window, which takes 3 s.

**Transistor IMD2 that drifts with the time since the LO started.** To save time we tried the
final transient with the tones starting at 100 ns instead of 200 ns. The offset had settled to
within 0.06 mV by 50 ns, but the IMD2 at the calibrated codes (typ, extracted core, nominal
devices, codes 42 and 42) read 20.5 uV with the tones at 100 ns, 24.5 uV at 200 ns and 26.1 uV at
300 ns (+41.0, +39.5 and +38.9 dBm), so some bias in the circuit still settles over hundreds of
nanoseconds. The final transient keeps the tones at 200 ns, where the earlier runs and the model's
parameter runs were taken. The transistor IIP2 figures thus carry about 1 dB of this drift, and a
longer settle would read them up to about 0.6 dB lower. A 600 ns run with the LO alone (typ, extracted
core, nominal devices, codes 42 and 42, CI run folder of 13fa97a) found the slow bias. The
differential offset held at -2.06 mV from 60 ns on, but GRF and GMM fell from 388.3 and 388.4 mV
to 387.2 mV with a time constant near 100 ns, DP rose from 284.4 to 285.6 mV and the output common
mode rose by 7.6 mV between 20 and 590 ns.

A 900 ns run of the final deck with the LO alone until the tones at 600 ns (typ, extracted core,
nominal devices, codes 42 and 42, 286 CPU-seconds) found the cause. DP and DM step from 223 mV in
the operating point to about 286 mV within 2 ns of the LO's start, and C_gd lifts GRF and GMM by
1.2 and 1.3 mV. They return through RB and RBM into the 8 pF caps with time constants of 108 and
95 ns. IREF moved by no more than 0.08 mV and the gates settled onto it, within 0.04 mV of the
operating point, so the charge on the gates is the slow node and V(IREF) sets the level. Each
code step of the parameter transient kicks the gates again, by 0.25 mV at the step into the
tones. Fix: the calibration bench holds each gate to V(IREF) through 5 mS for 20 ns after the
LO's start and after each code step of the parameter transient, with a current source that draws
nothing from IREF and is off in every measurement window. This stands in for the LO that runs
long before calibration on silicon. IIP2 at codes 42 and 42 then read +38.55 and +38.57 dBm with
the tones at 200 and 400 ns (+38.59 dBm at 600 ns without the hold), and +32.27 dBm at codes 32
and 32 for both. With the hold, `signoff sim` of the calibration bench at typ kept codes 42 and
42, with the transistor IIP2 at +38.55 dBm instead of +39.46 dBm and the model 0.11 dB away
instead of 0.74 dB, in 432 CPU-seconds against 438. At slow_cold with nominal devices the
transistors read +32.96 dBm instead of +34.22 dBm, and the model's difference grew from 0.50 to
1.11 dB. The two-tone bench's difference at typ fell from 0.29 to 0.003 dB.

## Calibration logic

**Unused bit of the rounding sum.** Verilator's lint stopped the cosimulation build. The average
is now an explicit six-bit cast of the seven-bit sum.

**Settle counter too narrow.** A fixed five-bit counter cut settle counts of 33 and more short.
It is now sized from the parameters.

**Slow detailed routing.** The platform's routing tracks miss the cells' grid. Tracks at the
cell pitch and a layer adjustment cut routing from 104 s to 57 s.

**CMP_CLK pulse ended by reset.** With cmp_en moved to a falling-edge flop, the logic bench still
saw one CMP_CLK pulse of 18 ns, in the sequence that asserts reset 17 ns into a high phase of clk.
The flop's asynchronous reset clears cmp_en at once. No decision is read in reset, and a flop
without that reset would leave cmp_en unknown until the first falling edge, which the reset test
forbids. Fix: none in the logic. The bench counts a pulse that a reset ends apart from the runts
that it fails on.

**cmp_en high after the last decision.** On the falling edge, cmp_en is still high at the clock
edge after the last decision. The cal-long parser picked its samples by cmp_en and would have
counted a fifth search, so it now picks them by busy. The settle count also moved done to about
6.6 us into the cal-long transient, past the transient's bound of 6 us, which is now 7.5 us.
A unit test with cmp_en half a cycle late fails on the old parser, and a digital-only ngspice run
of the d_cosim library showed the new timing. The reader of the deck's VCD now takes its time
unit from the file, because ngspice picks it from the transient step. The cal-long run on
13fa97a then read done at 6.58 us and four searches.

## Calibration on transistors (cal-long)

**Select lines scrambled in d_cosim.** One 37-bit output vector gave nonsense one-hot groups,
because ngspice's d_cosim support reads each output port as a 32-bit word and folded bits 32 to
36 onto bits 0 to 4. Fix: two output ports, five flags and 32 selects. Verilator puts the
narrower port first, and scripts/build_cosim.sh fails if that order changes.

**Stop at done read as a failure.** The deck stops the transient when done rises and resumes
for the offset window, and ngspice reports each stop as an interrupted simulation. The cal-long
runner accepts an interruption only right after the deck's own stop condition.


**Calibration runs of 19 CPU-minutes on the extracted core.** Even with the wide gm fingers a
calibration run on the extracted core took 1143 CPU-seconds at typ, and CI holds 18 such runs.
Both 500 ns transients of the bench limited the step to 1/64 of the LO period. At 1/32 the same
run (typ, extracted core, nominal devices) returned the same codes (42 and 42), an offset of
2.06 mV against 2.15 mV, IIP2 of +39.46 dBm against +39.49 dBm and the same gain to 0.01 dB, in
729 CPU-seconds. Fix: the calibration bench's transients use 1/32 of the LO period. The
threshold bench's ramps with the LO running still took 26 CPU-minutes on the extracted core at
1/32 of the LO period (typ). They now span 0.75 mV either side of the threshold taken with the
LO held, 1.5 times the row's limit, instead of 1.25 mV, which removes 8 of the 27 clock cycles
of each phase.

**A clean-clone CI of 38 to 42 minutes on 8 cores.** The transients of the calibration and
threshold benches ran with ngspice's default sparse solver, which the conversion bench had already
left for KLU: the extracted core's floating resistor bodies give it a poor pivot order. A 60 ns
piece of the final deck (typ, extracted core, nominal devices) took 23.2 CPU-seconds with the
default solver and 15.1 with KLU; on the schematic the two were equal (14.9 and 14.8). Scratch
`signoff sim` runs of the whole calibration bench at typ and slow_cold (nominal devices, four runs
on eight cores) took 318 and 320 s with KLU, with the codes, offset (2.058 mV), IIP2 (+39.46 dBm)
and gain (10.755 dB) at typ equal to the default solver's to the printed digits. A maximum step of
1/16 of the LO period was tried as well: it was slower (153 and 161 s for the parameter transient
against 131 and 128 s) and gave +26.4 dBm at slow_cold where 1/32 gives +34.2 dBm, so it was
dropped. The threshold bench with KLU took 580 CPU-seconds for its ramps with the LO running
(1140 before) and read the same 0.24 mV shift; core_gain read the same 11.005 dB in 56 s. The
conversion bench at 1/32 of the LO period instead of 1/64 read 0.02 to 0.04 dB less gain; it
stays at 1/64, since its gain row has 0.3 dB of margin at fast_hot. Fix: KLU in every transient
of the calibration, threshold and core_gain benches; the noise bench keeps the default solver.

**A clean-clone CI of 30.5 minutes.** The CI of 01771e4 took 1828 s on 8 cores. signoff starts
the runs in the order of the rows, so the threshold bench starts last, after the calibration
runs, and its two LO-running decks of about 9 CPU-minutes each formed the tail of the spec runs
(1478 s). The planted fault that swaps LO_DC2's DAC outputs then reran a whole calibration at typ
(337 s of fault reruns). Fix: the threshold bench runs one LO-running deck for each phase and
swap state, four side by side (217 s of wall time at typ, the same 0.239 mV shift), and that
fault is judged on the trim bench's LO_DC2 step, which it turns negative in an 80 s run. The
clean-clone CI of 13fa97a took 1560 s (spec runs 1325 s, fault reruns 219 s), with the model's new
90 ns Z_DP run in every calibration run.

**LO_DC1 stored one code above the model's at slow_cold seed 1.** `make cal-long` on the tree
of 13fa97a, with three settle cycles for each decision, stored the same codes as the run on
58528f3 with one cycle (47 and 45 against the model's 46 and 45), so the lag of the code at the
decision is not the cause. The transistors moved 0.58 mV from 46 to 47 where the DC sweep and the
model gave 1.35 and 1.47 mV. The cause is the LO rectified at the DAC output (see lo_dac above).
The calibration bench's final deck gave -0.62 and -0.04 mV at (46, 45) and (47, 45), as cal-long
did, so both netlists draw the same mismatch.
`make cal-long` on 3342be7, with the gate hold, stored the same codes again in 103 CPU-minutes,
with -0.58 and -0.003 mV at (46, 45) and (47, 45) and the IIP2 at +32.35 and +33.6 dBm, 1.2 dB
under the run on 13fa97a, as the gate hold moved the sign-off's transistor figures.

## Corner crossings

`make crossings` runs the shortest bench of each block once at the crossings of the plan:
conversion for mixer_core, lo_bias and lo_dac, the comparator's thresholds with the LO held for
comparator and input_swap, and one calibration for the whole loop. The run below was on the
schematic (`--schematic`, 24 um switches), nominal devices, 41 CPU-minutes. Where the plan gives
no supply, the crossing runs at 1.2 V, and where it gives no passives, they are typical.

| Crossing | Gain (dB) | BW (MHz) | V_DS - V_DSAT (mV) | Codes | Offset (mV) | IIP2 (dBm) | Gain at codes (dB) |
|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.14 V | 9.45 | 72.7 | 52.7 | 42, 43 | 1.45 | +55.9 | 9.26 |
| ss, 85 C, 1.14 V, R and C high | 10.20 | 55.9 | 27.2 | 45, 45 | 0.16 | +45.3 | 10.09 |
| ss, 85 C, R and C low | 9.18 | 75.0 | 64.1 | 45, 44 | 0.19 | +45.9 | 9.13 |
| ff, -20 C, R and C high | 12.65 | 58.5 | 99.5 | 42, 42 | 0.67 | +40.3 | 12.47 |
| ss, -20 C, R and C low | 11.18 | 73.5 | 88.4 | 45, 45 | 1.12 | +35.3 | 11.15 |

The comparator decided with the right polarity at every crossing, with thresholds within
0.15 mV of zero, and every search ended inside the code range.

**M_P's drain margin of 27 mV at ss, 85 C, 1.14 V with R and C high.** DP bottoms out at the LO
crossing near the gate DC less the switch's V_GS at half the current. The gate DC comes from the
DAC string off VDD and sat at 830 mV there, while M_P's V_DSAT is about 150 mV when hot. Scratch
conversion runs at ss and 85 C gave 64 mV at 1.2 V with R and C low, 52 mV at 1.2 V with R and C
high, 33 mV at 1.14 V with typical passives and 27 mV at 1.14 V with R and C high, so the supply
costs about 0.4 V/V of margin. The locked slow_cold corner is cold, where V_DSAT is some 35 mV
lower, so it does not show. The gain of 9.18 dB at ss, 85 C with R and C low leaves 0.2 dB on
the schematic and I_M's shift reads 1.1 to 2.2% there.

Raising the whole window does not help, because the switches near triode at ff: scratch
conversion runs on the extracted core lost 0.43 dB of gain at ff, 85 C, 1.14 V for 17 mV more
margin. So DP has to rise at ss and stay put at ff. A replica at a higher current density and a
PMOS in place of RBOT both failed to do this in DC operating points. Two circuits were tried in
lo_dac, each with the conversion bench on the extracted core, and neither is in the design:

1. The replica on an 8/0.5 um NMOS in triode, and a 240/0.13 um NMOS with its gate at VDD in
   series with RBOT. It met the margins (54.2 mV at ss, 85 C, 1.14 V with R and C high) but
   starved the string at slow_cold, where the trim bench read 0.60 mV a code for LO_DC1.
2. The replica on the same triode NMOS, whose drop rises from 30 mV at slow_cold to 60 mV at
   slow_hot as M_P's V_DSAT does, and an 8.8/0.13 um NMOS with its gate at VDD across RBOT, off
   at ss and 1.14 V and 70 to 120 uA at ff. With the bias feed caps it read 106.7, 87.3, 92.2 and
   79.3 mV at typ, slow_cold, fast_hot and slow_hot, 62.9 mV at ss, 85 C, 1.14 V with R and C
   high and 52.6 mV at ff, 85 C, 1.14 V, and 1.05 to 2.07 mV a code on the trim bench. A fresh
   reading of the change (design review, findings 32 to 34) then showed that the NMOS across
   RBOT ties the window to the absolute sheet resistance at ff: at ff, 85 C, 1.14 V with R and C
   high the margin was 36.7 mV against 44.4 mV with the old window, five seeds at ff, 85 C,
   1.14 V read 44.9 to 53.5 mV, and the step at slow_cold fell to 1.1 mV a code, which eats the
   calibration's range. Without the caps, the two-tone bench at codes 32 and 32 (typ) read
   +34.7 dBm on the model and +31.0 dBm on the transistors, 3.7 dB apart where the window as it
   stands agrees within 0.01 dB. The change was taken out.

The margin rises with the current injection of the plan (Current injection), where the switches
carry less current and need less V_GS; a window that tracks M_P's V_DSAT is to be chosen again
for that core.

## Noise estimate

**The LO sources could not hold the quad.** The 0.7 pF coupling caps in lo_bias block DC, so
LO sources set to DC levels behind their 50 ohm resistors left every gate at the DAC level.
Fix: the noise deck feeds the held gate levels through 1 kH inductors from LOP and LOM to the
four gate nets. They are open at every frequency the deck analyses. A scratch transient with
them stopped on "timestep too small", so the deck runs no transient.

**The held quad alone read about 6 dB.** The hold current made the DAC select PMOS look noisy,
and the held quad shows neither the switches' noise around the LO crossings nor the baseband
noise of the gate networks, which moves the crossings and so the duty cycle. Fix: a second
.noise run with the quad balanced (every gate at the DAC level), with the switch noise scaled by
I/(pi A g_pair) and the gate noise by (R_L I/(pi A))^2. The estimate then reads 12.1 to 13.4 dB
over the corners (schematic, `signoff sim ... noise`), dominated by the 5 kohm lo_bias resistors
and the fine-select PMOS of lo_dac. The rppd loads make 1.00 times 4kT/R in .noise.

## Trim bench

**LO_DC1's step read as zero.** The first trim deck ran phase 2 first and raised RF_EN at
140 ns, then stepped LO_DC1 from 28 to 36. It read 0.003 mV a code for LO_DC1 against 1.74 mV for
LO_DC2 (typ, extracted core, nominal devices). M_P's gate bias charges through RB into the 8 pF
coupling cap after RF_EN rises, and OUTP's level was still falling by about 12 mV in 10 ns at
300 ns, which hid the code step. Fix: phase 1 comes first, from the operating point with RF_EN
high, as in the calibration bench's parameter transient, and phase 2 waits 60 ns after RF_EN
falls. The same run then read 1.66 mV a code for LO_DC1 and 1.71 mV for LO_DC2 (1.40 and 1.37 mV
at slow_cold, 1.90 and 2.10 mV at fast_hot). With the planted fault that swaps LO_DC2's DAC
outputs the LO_DC2 step read -1.73 mV at typ.

## Bench runner

**Echoed line broken by a stderr note.** With ngspice's stdout and stderr merged into one
stream, a "Starting dynamic gmin stepping" note at slow_cold landed inside an echoed DAC line
("dac 24 0Note: ..."). The calibration bench then failed on 4 of 15 runs. Fix: the runner keeps
the two streams apart, reads echoed figures from stdout only, and looks for the deck's own stop
conditions and interruptions on stderr, where ngspice writes both.
