Design review
=============

The plan of the mixer was reviewed before design work against the requirements alone.
Each finding below is a concrete case worked through the plan that showed it failing. The plan was fixed as the table says, and the last column names the test
or run that covers the fix. Findings 13 to 16 came from a second reading of the plan and
the specification, and finding 17 is the review of the one architecture change made since.
Findings 18 to 25 came from the review of the landed design, after the first complete CI run.
Findings 26 to 31 came from a fresh reading of the changed plan: the model's new IMD2 term and
the routed logic top, mixer_control. Findings 32 to 34 came from a fresh reading of a
change to lo_bias and lo_dac (bias feed caps and a DAC window that rises at ss and falls at ff),
against the requirements alone, with the reader's own DC and transient runs of the two cells on
the kit's models. The change was then taken out (design notes, lo_dac and corner crossings), and
the crossing of finding 32 stays in ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both DACs drove the M switch, so the LO_DC2 search ran the wrong way and left
       52 mV of offset and IIP2 near +12 dBm.
     - serious
     - Each DAC drives the switch that feeds OUTM (M1, P2); a higher code raises
       V(OUTP) - V(OUTM) in both searches, and the decision is cmp XOR swap.
     - ``calibration`` prints the slope of each search from one-code steps on the transistors
       (``duty_step1_pct``, ``duty_step2_pct``, both positive); the ``logic`` bench's plants have
       comparator offsets of both signs; the model runs the same rule.
   * - 2
     - A pull-down after M_P's bias resistor starved the mirror and halved the offset step
       during the LO_DC2 search.
     - serious
     - A series switch (MSER) opens the bias path while RF_EN is low.
     - ``calibration`` prints ``i_m_shift_pct`` from operating points with RF_EN high and low.
       It reads 1.4 to 2.1% over corners and seeds, above the 1% aim, for a cause other than
       the pull-down. Three attempts are recorded in the design notes, and the row stands on the
       pending list.
   * - 3
     - With RF_EN low the outputs rise to about 1 V, beyond the first comparator's input range.
     - serious
     - NMOS-input StrongARM for 0.58 to 1.05 V, one mirror ratio of 12.5.
     - Block runs of the comparator at 0.58, 0.6, 1.0 and 1.05 V and every corner (offset, 0.5 mV
       resolution, delay), recorded in the design notes. The per-phase threshold inside the whole
       mixer is not measured yet and is on the pending list.
   * - 4
     - With RF_EN low the LO ripple at the comparator is about 16 mV and the swap does not cancel it.
     - serious
     - An 8 ns RC low-pass in input_swap.
     - input_swap block run (attenuation at 2.35 GHz). The threshold with the LO running is on the
       pending list.
   * - 5
     - The 2(f1 - fLO) product and the output's own second harmonic fall on the 20 MHz IMD2 bin.
     - serious
     - IMD2 is half the difference of the 20 MHz phasors with tone 2 at 0 and 180 degrees;
       the other product is printed on its own (``product_2f1_dbc``).
     - ``tests/test_measure.py`` (known IMD2 and known other product, both signs).
   * - 6
     - Bandwidth tones stopped at 70 MHz, below the fast corner's pole.
     - serious
     - Tones at IF 10 to 150 MHz; the measure fails without a crossing.
     - ``conversion``; ``tests/test_measure.py`` (single pole, no crossing).
   * - 7
     - The 252 switches of two PMOS trees made a calibration transient cost about 17 CPU-minutes.
     - serious
     - Measured first: each PSP device adds about 19 us a time step. The DACs became two-step
       strings with one-hot coarse and fine selects decoded in logic (24 switches each); see 17.
     - CPU times of each bench in the README; a whole CI run timed.
   * - 8
     - IMD2 at -30 dBm tones sat under the transient's numerical noise.
     - serious
     - Tones of 17.78 mV each at the source behind 50 ohm, which reach the RF pin at about
       -26 dBm (see 23).
     - Recorded once on the final transient of the calibration bench, which the two-tone bench
       shares (slow_cold, seed 4): a 6 dB step of both tones moved IMD2 by 11.3 dB, and
       reltol 1e-5 moved IIP2 by 0.18 dB.
   * - 9
     - A 0.75 V switch gate left DP near the gm devices' Vdsat at slow_cold.
     - serious
     - A switch replica at the bottom of each DAC string, so the gate DC follows the switches'
       threshold over the corners (about 0.82 V at code 32 at typ).
     - ``conversion`` prints ``vds_margin_mv`` at every corner (project row, at least 50 mV).
   * - 10
     - The search floors each null, so term 1 can end up to two codes off.
     - minor
     - None taken. An offset of VMID shifts the search and the final state alike, so it cannot
       round the search. The average of direct and swapped codes is rounded up at .5.
     - The ``iip2_cal`` rows, stretch row included.
   * - 11
     - rppd's extremes fall between the locked corners.
     - minor
     - The crossings are run outside CI before the corners close.
     - ``make crossings``, recorded in the design notes; the one miss (M_P's drain margin at
       ss, 85 C, 1.14 V with R and C high) stands on the pending list.
   * - 12
     - A parameter deck with another netlist ahead of the mixer draws other mismatch.
     - minor
     - Every deck of the ``calibration`` and ``twotone`` benches places the whole ``mixer``
       first and sets codes rather than cells.
     - ``benches/mixer_deck.py`` writes the one instance line for every deck.
   * - 13
     - Comparator polarity was not stated, so a natural comparator (OUT = 1 when INP is higher)
       would drive both codes to 0.
     - serious
     - OUT = 1 when INP is above INM; a bit is kept while cmp XOR swap is 0.
     - The ``logic`` bench's plant uses that polarity, and ``make cal-long`` runs the whole
       calibration on transistors with mixer_cal in d_cosim, where a reversed polarity would run
       both searches to code 0. The ``threshold`` bench takes the decision threshold inside the
       whole mixer with the LO running and fails on the opposite polarity.
   * - 14
     - No bench used the extracted core, and no configuration checked its layout.
     - serious
     - ``layout/mixer_core.py`` draws the core from the kit's PCells, and the conversion,
       calibration and two-tone benches simulate its extraction (capacitance only).
     - ``signoff/core.toml`` (DRC, LVS, extraction, the core's own gain row and a planted layout
       fault that LVS must catch); ``signoff/mixer.toml`` gives mixer_core its layout.
   * - 15
     - An agreement figure defined as a signed difference passes a large error of one sign.
     - serious
     - ``iip2_delta_db`` is the absolute difference of the model's and the transistors' IIP2.
     - ``benches/calibration.py`` (twotone mode).
   * - 16
     - cal_en as a level restarts the calibration during reception.
     - serious
     - A rising edge starts exactly one calibration; the level is ignored afterwards.
     - ``logic`` bench: held level, one-cycle pulse, second edge, edge while busy.
   * - 17
     - Review of the two-step DAC: the fine string loads the chosen coarse segment and the
       coarse switches add series resistance, which compresses the fine steps.
     - minor
     - Fine string 64 times the coarse segment and 10 um coarse switches. The boundary step
       is 1.35 codes and every step is positive, so the DAC stays monotonic.
     - ``calibration`` reads both DACs at all 64 codes in every run, and the model interpolates
       on those voltages.
   * - 18
     - The calibration lifted IIP2 on the transistors at typ only from +29.6 to +33.7 dBm, and
       +31.7 dBm at slow_cold, because pair 2's share of the offset changes between RF_EN low and
       high and pulls LO_DC1 off the gm stage's IMD2 null.
     - serious
     - Switches of 24 um instead of 40 um, which switch harder at the same LO, found by the
       third of three recorded attempts (design notes). With the 8 pF RF coupling of finding 21
       the worst calibrated IIP2 on the schematic over the corners and five seeds is +36.2 dBm
       (slow_cold, seed 1), against +31.7 dBm before.
     - ``function_typ`` and ``function_corners`` rows; ``make imd2-sweep`` records the IMD2 phasor
       against LO_DC1.
   * - 19
     - The model's search ran with a zero comparator threshold, so the direct and swapped codes
       always agreed and the transistor check ran at codes that the logic might not return.
     - serious
     - The calibration bench takes the comparator's decision threshold in each phase, direct and
       swapped, inside the whole mixer at the same corner and seed (LO held), and the search uses it.
     - ``calibration`` prints the four thresholds and the direct and swapped codes; the
       ``threshold`` bench takes them again with the LO running and fails on a reversed polarity
       (project row ``threshold_lo_shift``, at most 0.5 mV, and unit tests).
   * - 20
     - The model's calibrated IIP2 holds only the gm stage's IMD2 through the duty cycle, so it is
       limited by the DAC step alone and its rows cannot fail for the reason that limits the
       transistors.
     - serious
     - The model gets the term that sets the transistors' floor (next issue).
     - Not built yet (pending).
   * - 21
     - Gain was 10.1 dB at fast_hot at codes 32 and 32 while the calibrated codes reach 48 there, so
       the gain row did not cover the state in which the mixer is used.
     - serious
     - The calibration bench measures the gain of its final transient at the calibrated codes.
       The drawn core lost 1.1 dB to wiring and split fingers, so the RF coupling grew from 4
       to 8 pF and the gm row is drawn in single 12 um fingers (later 25 um; design notes,
       mixer_core).
     - Project row ``gain_cal`` (at least 9 dB) at every corner and seed; ``gain`` on the
       extracted core.
   * - 22
     - The noise figure, a stretch row, had no bench.
     - minor
     - A .noise estimate with the quad held and balanced, which says that it is an estimate.
     - ``noise`` bench (stretch row ``nf_dsb``) and its unit tests.
   * - 23
     - The tone was labelled -25 dBm while it is 17.78 mV at the source behind 50 ohm and reads
       -26.0 dBm at the unmatched RF pin.
     - minor
     - Benches and documents give the source voltage and the pin power. The specification's IIP2
       stays referred to the power at the RF port in 50 ohm.
     - ``calibration`` prints ``tone_in_dbm`` at the pin.
   * - 24
     - comparator.sch and input_swap.sch came from a schematic generator, and the model imported
       the benches to read its parameter runs.
     - minor
     - Both are ordinary xschem files, and the generator is gone. The model reads its own
       parameter runs, and the benches call it.
     - ``make netlist``; ``tests/test_parameter_runs.py``.
   * - 25
     - The LO amplitude was set in the plain deck and again in the Python benches, and the
       README's cells table was broken by a stray line.
     - minor
     - One include, read by the conversion deck and parsed by the Python benches; the table mended.
     - ``tests/test_lo_drive.py``.
   * - 26
     - Each search decision leaves one 50 ns cycle for the new code to settle at the comparator.
       With a 10 to 15 ns time constant in the DAC and gate bias, a 16-code step at slow_cold
       still lags by 0.8 to 1.8 codes at the decision, with the same sign direct and swapped, so
       the average keeps it.
     - moderate
     - mixer_cal gives each trial code, the first of each search included, DECISION_SETTLE_CYCLES
       clock edges (3 by default, 150 ns) before the comparator edge whose decision it reads at the
       next edge. A calibration takes 6.34 us instead of 3.94 us (logic bench), against the
       specification's 60 us.
     - The ``logic`` bench, whose comparator sees the codes, swap and rf_en as they stood 2.5 cycles
       before each CMP_CLK edge, so a decision read one edge early is taken on the previous trial.
       It also counts every decision read on inputs that had not stood for three edges, the first of
       each search apart. ``make cal-long`` on 13fa97a (slow_cold seed 1, extracted core) ran
       with the settle count and stored the same codes as before, done at 6.58 us.
   * - 27
     - CMP_CLK is clk gated by cmp_en outside the routed block. cmp_en changes just after a rising
       edge while clk is high, so the last CMP_CLK pulse is a runt, and a logic bench whose
       comparator answers from the present code cannot see a decision read one edge early.
     - moderate
     - mixer_control retimes cmp_en to a falling-edge flop, so cmp_en moves only while clk is low
       and the AND gate outside passes whole clock pulses. A falling-edge flop was chosen over a
       latch-based gate because the flow and d_cosim treat it as an ordinary flop. A reset asserted
       while clk is high still ends the pulse in progress, and no decision is read then.
     - The ``logic`` bench, whose comparator decides at each rising edge of clk AND cmp_en, with
       cmp_en 1 ns late as at a real output. It fails on any CMP_CLK pulse shorter than half a clock
       period outside reset. ``flow`` times the half-cycle path and checks that cmp_en moves only
       after the falling edge.
   * - 28
     - Z_DP is a plane through (36, 32), (52, 32) and (36, 52), and the calibrated codes lie
       outside that triangle (40 to 45 and beyond with mismatch), where a cross term that is zero
       at the three points still counts.
     - moderate
     - A fourth point would not have helped, because Z_DP curves in LO_DC1 between the points
       (3.04, 0.30 and -4.2 ohm at LO_DC1 of 36, 40 and 52, fast_hot seed 2). The calibration bench
       measures Z_DP in a 90 ns run at the codes where the model is judged, and the plane serves
       only between other codes. In the CI of 13fa97a, 12 of 15 corners and seeds were within
       3 dB after calibration (10 of 15 before), and 0.29 dB at codes 32 and 32 (1.95 dB before).
     - Row ``iip2_model_cal`` (within 3 dB at every corner and seed), still missed at three
       seeds of fast_hot and listed in ``signoff/pending``.
   * - 29
     - The calibration bench's CPU time was not budgeted against CI's 30 minutes once the model's
       new parameter runs were added. The first clean-clone run with them took 1937 s.
     - moderate
     - The DAC levels come from one DC sweep instead of 64 operating points (35 s to 3 s), the
       RF test currents use 2.38 and 2.40 GHz so that no inverted second window is needed (130 ns
       less), and M_P's copy runs in a deck of its own.
     - The clean-clone CI timing run.
   * - 30
     - k2 comes from a copy of M_P, which draws a mismatch sample of its own, and the paper's
       alpha_2 g_mP A_RFP^2 / 2 was read as 6 dB away from k2 a1 a2.
     - minor
     - The copy's own draw stays; it now sits at M_P's real gate and drain waveforms, replayed
       from the parameter transient. The mapping holds, because the paper's A_RFP / sqrt(2) is the
       amplitude of each tone.
     - ``tests/test_model.py`` (factors of each term); the agreement row at codes 32 and 32.
   * - 31
     - DP is not a port of mixer_core, so a misspelt injection node would make a new node and a
       Z_DP of zero, and the model's IIP2 would pass.
     - minor
     - None in the layout script: the extracted core's netlist keeps the name DP, which the
       drain-margin probe reads on every conversion run. A current source alone on a misspelt
       node would leave ngspice a singular matrix, which voids the run.
     - ``conversion`` reads V(DP) for ``vds_margin_mv`` on the extracted core.
   * - 32
     - The near-threshold NMOS across RBOT makes the gate DC depend on the absolute sheet
       resistance at ff: code 32 spans 33.6 mV from R low to R high at ff, 85 C, 1.14 V (11.8 mV
       with that NMOS off). The plan's crossings name no passives at ff, 85 C, 1.14 V, and with R and
       C high M_P's V_DS - V_DSAT falls below 50 mV.
     - moderate
     - The change was taken out. The crossing is added to ``make crossings`` (ff_hot_low_wcs).
       The conversion bench on the extracted core read 36.7 mV and 8.76 dB there with the change,
       and 44.4 mV and 8.50 dB with the window as it stands, so the case misses with either
       window. Current injection at the gm stage's drains is the planned mend.
     - ``make crossings`` (ff_hot_low_wcs); listed in ``signoff/pending`` (crossing-vds-margin).
   * - 33
     - The LSB falls to about 1.1 mV at slow_cold, where some 0.21 V is left across RTOP, so the
       range above code 32 (31 codes) no longer covers the plan's budget of the 5% loads, six
       sigma of switch mismatch and five codes of comparator offset (35 to 37 codes against
       30.6 to 32.6 with the old 1.3 mV step). A typical seed fits; the failure needs about
       2.5 sigma of comparator offset and 2 sigma of switch mismatch in the same direction.
     - moderate
     - The change was taken out, so the step stays at 1.3 mV or more at slow_cold. The
       calibration's codes at every corner and seed show the range in use, and
       ``make cal-model`` runs the model's search on the same draws with comparator offsets of
       -10 to +10 mV, about five sigma, and writes the codes of every search, so a search that
       ends at code 0 or 63 shows there.
     - ``calibration`` codes in CI; ``make cal-model`` on the CI's run folders.
   * - 34
     - Mismatch of the two DAC copies moves code 32 by 4.3 mV sigma at ff, 85 C, 1.14 V (6.1 mV
       sigma between the copies, mostly the replica MREP), and the nominal drain margin there is
       only 2.6 mV above the 50 mV row, so a third of the seeds would fall under it.
     - minor
     - The change was taken out. With it, five seeds at ff, 85 C, 1.14 V read 44.9 to 53.5 mV
       (3.5 mV sigma); a window chosen again for the next core is to hold the margin with
       mismatch included.
     - ``signoff sim benches/crossings.toml conversion --corner ff_hot_low --samples 5``.
