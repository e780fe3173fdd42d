# Self-calibrating down-conversion mixer, IHP SG13G2

This is the I-path down-conversion mixer of a 2.3 to 2.4 GHz direct-conversion receiver on IHP
SG13G2 at 1.2 V. It is a double-balanced active mixer with one driven RF transistor (M_P) and a
partner (M_M) that carries bias only. At start-up a calibration trims the duty cycle of each
switch pair through the gate DC level of one switch, set by a 6-bit rppd string DAC, and so
nulls the DC offset and with it the IMD2 of the RF side. The loads are drawn 5% apart, so the
calibration always has work to do. The technique is the duty-cycle cancellation of Jung et al.,
"Cancellation Method of Second-Order Distortion and DC Offset in a Down-Conversion Mixer for
Wireless Receivers" (translated title), Journal of the IEEK, 2006, Section III.

```
   LOP/LOM (50 ohm)        lo_dac x2 (one-hot selects from mixer_control)
        |                      | VOUT, VMID
   +----+---------+            |                 RF (50 ohm)   IREF 100 uA, RF_EN
   | lo_bias x2   |<-----------+                      |              |
   | C to the LO, |                             +-----+--------------+----+
   | R to gate DC |--- GP1 GM1 GP2 GM2 -------->| mixer_core: gm pair,    |--- OUTP/OUTM ---> next stage
   +--------------+                             | quad, loads R // C      |        |
                                                +-------------------------+   input_swap (swap, RC)
                                                                                     |
   mixer_control (SystemVerilog, 20 MHz): mixer_cal and two select           comparator --> CMP_OUT
   decoders; cal_en, cmp -> LO1/LO2 selects, rf_en, swap, cmp_en, done
```

## Results

mixer_core is drawn (`layout/mixer_core.py`) and its extraction, capacitance only, is what
the conversion, calibration and two-tone benches simulate. lo_bias, lo_dac, input_swap and the
comparator are schematic. "Model" marks a figure of the calibration model, whose parameters
come from transistor runs of the whole mixer at the same corner and seed. The runs named are:

- CI: `signoff run signoff/mixer.toml`, extracted core, in the clean-clone `.ci/run` of commit e4649bd,
  at the four corners typ, slow_cold, fast_hot and slow_hot, with M_P and M_M in 25 um fingers.
  The datasheet is still from a local `signoff run` of commit 3342be7, on the core with 12 um
  fingers (pending);
- schematic: `signoff sim signoff/mixer.toml calibration conversion --schematic` at typ,
  slow_cold and fast_hot, five seeds each, which CI does not run, before the gate hold and the
  slow_hot corner. Its calibration runs still limited the
  transient step to 1/64 of the LO period (see the design notes on the step), and its model
  figures come from the earlier model, before the terms of doc/model.md; they were not rerun.

| Row (limit) | Extracted core, CI: worst, where | Schematic: worst, where | Source | Status |
|---|---|---|---|---|
| Conversion gain (at least 9 dB) | 8.56 dB, slow_hot (9.47 dB at fast_hot, 12.15 dB at slow_cold) | 10.58 dB, fast_hot | transistors | missed at slow_hot, pending |
| Offset after calibration (at most 5 mV) | 2.03 mV, fast_hot seed 3 | 2.46 mV, typ seed 1 | transistors at the model's codes | met |
| IIP2 after calibration (at least +30 dBm) | +27.00 dBm, slow_hot seed 1 (+27.60 dBm at slow_cold seed 1, +28.60 dBm at typ seed 1) | +44.3 dBm, fast_hot seed 4 (earlier model) | model | missed at three corners, pending |
| IIP2 after calibration, stretch (at least +40 dBm) | +27.00 dBm, slow_hot seed 1 | +44.3 dBm (earlier model) | model | missed, pending |
| IIP2 model against transistors at codes 32 and 32 (at most 3 dB) | 0.12 dB (+29.00 against +28.88 dBm) | | model and transistors, typ | met |
| Own row: IIP2 model against transistors after calibration (at most 3 dB) | 8.18 dB, fast_hot seed 2; 10 of 15 within 3 dB (slow_hot not in the row yet) | | model and transistors | missed, pending |
| Whole circuit, IIP2 after calibration, typ (at least +30 dBm) | +37.29 dBm | +40.7 dBm | transistors | met |
| Whole circuit, IIP2 after calibration, five mismatch seeds at each corner (at least +30 dBm) | +30.13 dBm, typ seed 1 (+30.28 dBm at slow_cold seed 1, +31.54 dBm at slow_hot seed 1) | +36.2 dBm, slow_cold seed 1 | transistors at the model's codes | met at these codes and seeds; not at every draw: at slow_cold another mismatch draw, at the codes that mixer_cal stores, fails +30 dBm with its offset nulled |
| Calibration time (at most 60 us) | 6.34 us | | Icarus, logic bench | met |
| Baseband bandwidth (at least 40 MHz) | 50.5 MHz, slow_cold | 54.0 MHz, slow_cold | transistors | met |
| Supply power (at most 9 mW) | 2.94 mW, typ | 3.05 mW, typ | transistors | met |
| Load imbalance as drawn (4.9 to 5.1%) | 5.00%, typ | 5.00% | transistors | met |
| DSB noise figure, stretch (at most 12 dB) | not measured | 13.7 dB, fast_hot (estimate) | schematic only | missed, pending |
| Logic bench failures, reset unknowns (0, 0) | 0, 0 | | Icarus | met |
| Setup and hold slack, routed logic (at least 0) | 13.995 ns, 0.125 ns | | OpenROAD flow, slow and fast corners | met |
| Router and DRC violations (0) | 0 | | OpenROAD flow | met |
| Own row: V_DS - V_DSAT of M_P and M_M (at least 50 mV) | 45.2 mV, slow_hot (61.6 mV at slow_cold) | 47.7 mV, slow_cold | transistors | missed at slow_hot, pending |
| Own row: gain at the calibrated codes (at least 9 dB) | 9.23 dB, fast_hot seed 1 (slow_hot not in the row yet) | 10.37 dB, fast_hot seed 4 | transistors | met |
| Own row: I_M shift between phases (at most 1%) | 1.77%, fast_hot seed 3 | 1.87%, fast_hot seed 3 | transistors | missed, pending |
| Own row: comparator threshold shift with the LO running (at most 0.5 mV) | 0.23 mV, typ | | transistors | met |
| Own row: offset step per LO_DC1 code, RF_EN high (0.65 to 2.5 mV) | 1.38 mV, slow_cold, to 1.88 mV, fast_hot | | transistors, nominal devices | met |
| Own row: offset step per LO_DC2 code, RF_EN low (0.65 to 2.5 mV) | 1.32 mV, slow_cold, to 2.01 mV, fast_hot | | transistors, nominal devices | met |
| mixer_core alone, gain with a bench LO (at least 9 dB, `signoff/core.toml`) | 9.69 dB, fast_hot | | extracted core | met |

The extracted core passes DRC and LVS in `signoff/core.toml`, with 2.06 pF of wiring
capacitance over 62,875 um2 and 83 transistors, and the planted layout fault (an MM2 gate strapped to GP2) is caught
by LVS. Every transistor figure above comes from whole-mixer transients, with the model's search
fed by the comparator's own thresholds at each corner and seed. Offset and the IIP2 rows of the
transistors are judged at the codes that search returns.

`make cal-long` runs the whole calibration on transistors with the calibration logic inside
ngspice (d_cosim, Verilator), its outputs reaching the mixer through sg13g2 standard-cell
buffers. By default it runs at slow_cold with mismatch sample 1 on the extracted core, the worst
case of the sign-off run of 3342be7; in the CI of e4649bd the worst is typ seed 1, 0.15 dB under
slow_cold seed 1 (`CORNER` and `SAMPLE` pick another, `SAMPLE=0` for nominal devices). The
model's search runs on the same draw in the same run folder. The run below (extracted core with
M_P and M_M in 12 um fingers, slow_cold, sample 1, tree of commit 3342be7 with the gate hold and a
settle count of three cycles for each decision, 103 CPU-minutes, 94 of them the d_cosim
transient) is recorded and does not gate CI; it was not run again on the present core.

| Search | Transistors, logic in d_cosim (trials) | Model, same draw |
|---|---|---|
| LO_DC2 direct | 44 (32 48 40 44 46 45) | 44 |
| LO_DC2 swapped | 45 (32 48 40 44 46 45) | 45 |
| LO_DC2 stored | 45 | 45 |
| LO_DC1 direct | 47 (32 48 40 44 46 47) | 46 |
| LO_DC1 swapped | 46 (32 48 40 44 46 47) | 46 |
| LO_DC1 stored | 47 | 46 |

done rose at 6.58 us. At the stored codes (47, 45) the offset was -0.003 mV (0.02 mV in the
window after done), the IIP2 +33.6 dBm and the gain 12.13 dB; at the model's codes (46, 45) the
offset was -0.58 mV and the IIP2 +32.35 dBm, as in the sign-off run of 3342be7. The run on 13fa97a, before
the gate hold, stored the same codes and read the IIP2 1.2 dB higher (+34.8 dBm). LO_DC1's
direct search kept its last bit where the model drops it, because the transistors' offset moves
only 0.58 mV from LO_DC1 = 46 to 47 at this draw, where the model's step is 1.47 mV. The cause is
the LO that the gate bias resistors return to the DAC outputs, which the select PMOS rectify into
a drop that changes from code to code (design notes, lo_dac); it stands on the pending list.

`make crossings` ran the shortest bench of each block at the corner crossings of the plan, on
the schematic; the design notes hold the table. On the extracted core (`signoff sim
benches/crossings.toml conversion` on the tree of e4649bd) M_P's drain margin misses its row at
ss, 85 C, 1.14 V with R and C high (33.7 mV), and the gain misses 9 dB at ss, 85 C, 1.2 V with R
and C low (8.81 dB) and at ff, 85 C, 1.14 V with R and C high (8.98 dB); both stand on the
pending list.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Tools and set-up

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP SG13G2 0.3.0 kit under
`$PDK_ROOT`, xschem, Icarus Verilog, Verilator, Yosys and the OpenROAD flow scripts in
`$FLOW_HOME`, KLayout, and Python 3 with numpy and pytest. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

```
make typ     # netlists the leaf cells and runs the conversion and calibration benches at typ
make test    # measurement tests, then signoff run on every configuration in signoff/ (CI)
```

Other targets: `netlist`, `layout` (the drawn core's GDS under build/), `core-extract` (its
extraction through `signoff extract`), `layout-png`, `corners` (conversion at the four
locked corners), `mc` (calibration with five mismatch seeds at each corner), `noise`, `crossings`,
`imd2-sweep`, `cal-model`, `cal-long`, `flow` (the logic through the OpenROAD flow) and
`datasheet`. KLayout with the kit's technology runs the layout script.

## Cells

| Cell | Kind | Contents |
|---|---|---|
| mixer_core | xschem, drawn (`layout/mixer_core.py`) | M_P, M_M (300/0.2 um, 12 fingers of 25 um) and their mirror of one 25.5 um finger; 8 pF RF coupling and 10 kohm bias; RF_EN series switch and pull-down; switch quad (24/0.13 um, twelve 2 um fingers each); loads of 39 and 41 rppd units with one cap_cmim unit each and a trim cap for equal time constants |
| lo_bias | xschem | 0.7 pF LO coupling and 5 kohm gate bias for one switch pair |
| lo_dac | xschem | Two-step rppd string: eight coarse segments over a switch replica, a fine string across the chosen segment, one-hot active-low selects (24 PMOS); VMID is the code-32 tap |
| input_swap | xschem | Four transmission gates and an inverter, then an RC low-pass on each side (7 ns at typ) |
| comparator | xschem | StrongARM with NMOS inputs and an SR latch; OUT = 1 when INP is above INM |
| mixer | SPICE | The cells wired together (`spice/mixer.spice`) |
| mixer_control | SystemVerilog | The logic block that drives the mixer (`rtl/mixer_control.sv`): mixer_cal, the calibration state machine (`rtl/mixer_cal.sv`), and one lo_select decoder for each DAC (`rtl/lo_select.sv`) |

Each DAC drives the switch that feeds OUTM (M1 in pair 1, P2 in pair 2) and its VMID drives
the other switch, so a higher code raises V(OUTP) - V(OUTM) in both searches and code 32 is
the balanced state.

## Calibration

On a rising edge of cal_en, mixer_cal sets both codes to 32 and clears rf_en, which opens M_P's
bias path and pulls its gate down. It searches LO_DC2 by successive approximation, six decisions
of four 50 ns cycles each (three for the code to settle, one to read the comparator), first direct and then with the comparator's inputs swapped, and keeps
the average of the two codes rounded half up. A bit is kept while V(OUTP) - V(OUTM) is still
negative, which the logic reads as cmp XOR swap = 0. It then sets rf_en, waits 16 cycles for
M_P's bias, and searches LO_DC1 the same way. The comparator's offset enters the direct and
swapped codes with opposite signs, so the average cancels it. Later levels of cal_en are
ignored, and the codes and done hold until the next rising edge or reset. The codes null the
offset at the supply and temperature at which the calibration ran, so run it again (a rising
edge of cal_en) after either changes.

### Logic block

mixer_control is the block that is routed and that drives the mixer's pins. Its select outputs
are active low and one-hot in each group, as lo_dac expects.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | input | 1 | System clock, 20 MHz |
| rst_n | input | 1 | Asynchronous reset, active low |
| cal_en | input | 1 | A rising edge starts a calibration (synchronised inside, later levels ignored) |
| cmp | input | 1 | Comparator decision (CMP_OUT), 1 when its INP is above INM, read at the clock edge after the DECISION_SETTLE_CYCLES-th CMP_CLK edge on each trial code |
| rf_en | output | 1 | RF_EN of the mixer, low during the LO_DC2 search so that M_P carries no current |
| swap | output | 1 | SWAP of input_swap, high in the second half of each search |
| cmp_en | output | 1 | High while the comparator is clocked (CMP_CLK is clk AND cmp_en outside the block). It follows busy at the next falling edge of clk, so it moves only while clk is low and every CMP_CLK pulse is a whole clock pulse. A reset asserted while clk is high clears it at once and ends that pulse early |
| busy | output | 1 | Calibration under way |
| done | output | 1 | Codes stored, held until the next rising edge of cal_en or a reset |
| LO1_CN | output | 8 | Coarse selects of the LO_DC1 DAC, LO1_CN[k] low when code bits 5:3 equal k |
| LO1_FN | output | 8 | Fine selects of the LO_DC1 DAC, LO1_FN[k] low when code bits 2:0 equal k |
| LO2_CN | output | 8 | Coarse selects of the LO_DC2 DAC, as LO1_CN |
| LO2_FN | output | 8 | Fine selects of the LO_DC2 DAC, as LO1_FN |

In reset, rf_en is high, the other flags are low and both codes are 32, so LO1_CN[4],
LO1_FN[0], LO2_CN[4] and LO2_FN[0] are the low lines. mixer_control passes its parameters to
mixer_cal with the same defaults:

| Parameter | Default | Meaning |
|---|---|---|
| SETTLE_CYCLES | 8 | Cycles from the start of a calibration, with both codes at 32 and rf_en low, to the first trial of the LO_DC2 search |
| SWAP_SETTLE_CYCLES | 2 | Cycles between the direct and the swapped half of a search, for the swap's RC (7 ns at typ) and the code's return to 32 |
| RF_SETTLE_CYCLES | 16 | Cycles after rf_en rises, for M_P's bias, before the LO_DC1 search |
| DECISION_SETTLE_CYCLES | 3 | Clock edges from applying a trial code, the first of a search included, to the CMP_CLK edge whose decision the logic reads at the next edge. The default gives the DAC and gate bias (10 to 15 ns time constant) 150 ns to settle. At least 1 |

At the defaults a calibration takes 6.34 us (logic bench).

## Benches

| Bench | Kind | What it runs | Figures | CPU at typ, extracted core |
|---|---|---|---|---|
| conversion | deck | whole mixer at codes 32 and 32, 15 tones at IF 10 to 150 MHz, 3.16 mV each at the source, 180 ns | gain_db, bw_mhz, power_mw, vds_margin_mv | 94 to 99 s (132 to 145 s) |
| calibration | command | a DC sweep of the codes, operating points and load AC runs, a 675 ns parameter transient (code steps with a 20 MHz test current into DP, the tones, RF test currents into DP, both phases), M_P's copy replayed at the tones, the comparator's thresholds with the LO held, the model's search, a 90 ns run of the 20 MHz test current at the model's codes for Z_DP, a 440 ns transient at the model's codes | iip2_cal_dbm (model), iip2_cal_delta_db, threshold_*_mv, code_direct*, code_swapped*, offset_abs_mv, iip2_tr_dbm, gain_db, lo_dc1, lo_dc2, load_imbalance_pct, i_m_shift_pct, product_2f1_dbc | 358 to 519 s (468 to 584 s) |
| twotone | command | the same runs at codes 32 and 32, without the search | iip2_model_dbm, iip2_tr_dbm, iip2_delta_db (magnitude) | 472 s (552 s) |
| threshold | command | the comparator's decision threshold inside the whole mixer in both phases, direct and swapped, first with the LO held, then with it running; fails on a reversed polarity | threshold_*_mv, lo_shift_abs_mv | 365 s of wall time (361 s), its four LO-running decks side by side |
| trim | command | whole mixer, LO running, RF port quiet: LO_DC1 at 28 and 36 with RF_EN high, then LO_DC2 at 28 and 36 with RF_EN low, 280 ns | trim_step1_mv, trim_step2_mv (signed), offset_phase1_mv, offset_phase2_mv | 72 to 102 s (108 to 113 s) |
| logic | command | Icarus, top mixer_control: self-checking bench (26 plants, 5 sequence checks, one-hot selects every cycle, the selects at all 64 codes of both DACs) and reset test on all 37 outputs | failures, reset_unknowns, cal_time_us | 0.2 s |
| flow | command | mixer_control through the stock OpenROAD flow, slow and fast corners, 5% derate | setup_slack_ns, hold_slack_ns, violations | 267 s (168 s) |
| noise | deck | .noise of the whole mixer at codes 32 and 32, quad held and balanced, at 1 MHz and both RF sidebands; schematic core only (`make noise`) | nf_dsb_db (estimate), gain_est_db, duty_gain, noise_*_nv, load_noise_ratio | 3 s (schematic) |
| core_gain | deck | mixer_core alone (`signoff/core.toml`), bench LO at the gates, extracted | gain_db | 63 s for its three corners side by side |

The times are the wall times of the runs in the clean-clone CI of e4649bd on 8 cores, which kept
every core busy, with those of the clean-clone CI of 44faf93 in brackets; the flow and threshold
runs share their cores with the other runs, so their times follow the load. A whole `signoff run`
of `signoff/mixer.toml` holds 4 conversion runs, 3 trim runs, 21 calibration runs, one twotone
run, the threshold, logic, flow and noise benches and the reruns of three planted faults, and
`signoff/core.toml` runs beside it. The clean-clone `.ci/run` of e4649bd with an empty HOME on 8
cores with nothing else running took 1548 s (25.8 minutes; spec runs 1362 s, fault reruns 173 s,
182 CPU-minutes), against 2010 s for 44faf93 the same day (1728 s and 267 s, 232 CPU-minutes).
The clean-clone run of 54ef352, with the same circuits, benches and figures, took 1889 s for 219
CPU-minutes of the same runs, so CI is not yet reliably under the 30 minutes aimed at, and the
row stays on the pending list.
The transients spend most of their time in the PSP model, once a finger, so the gm row in 25 um
fingers and the quad's single dummy fingers (83 transistors in the core instead of 119) made the
cut, with shorter windows in the final and conversion transients (design notes, mixer_core).
Earlier clean-clone runs of one tree took from 1516 to 1904 s, so the same tree can take some
20% longer on another day. The transients use KLU, which cut the calibration runs from 580 to 830 s
to 340 to 440 s on the extracted core (design notes).

`make cal-model` reruns the model on every saved calibration run folder with comparator offsets
from -10 to +10 mV and writes build/cal_model/records.csv. `make imd2-sweep` (CORNER and SAMPLES
pick the run) writes the IMD2 phasor and the offset against LO_DC1 at two LO_DC2 codes, with the
model's offset, IMD2 and IIP2 beside each point, and `make crossings` runs the corner crossings;
neither runs in CI. `make cal-model` on the 21 run folders of the clean-clone CI of e4649bd
(comparator offsets from -10 to +10 mV, Z_DP measured at the codes of each run's own search and the
plane elsewhere, so at 117 of the 189 records) gave a worst offset of 1.32 mV (typ, nominal
devices, -10 mV) and a worst model IIP2 after calibration of +26.2 dBm (slow_hot seed 1, -10 mV,
Z_DP from the plane). The worst model IIP2 was +34.7 dBm at fast_hot, +28.6 dBm at typ and
+26.8 dBm at slow_cold.

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/img` from the last `signoff run
signoff/mixer.toml` in `build/signoff/mixer`, together with the IMD2 sweep of `make imd2-sweep`.
It gives each row of the specification with its worst figure, where it occurred and whether it
came from the model, the schematic or the extracted core, and also the pins, the supply current
at each corner, the operating conditions, the calibration sequence and its timing, the IIP2
referred to the available power of the 50 ohm source, and the limitations together with the
items of `signoff/pending`. The generator stops without writing anything when a run, a figure or
a file is missing or unreadable. The leaf cells have xschem symbols (`xschem/*.sym`), so they can
be placed in other schematics. The datasheet in the tree was written from the local `signoff run` of commit 3342be7, on the
core with M_P and M_M in 12 um fingers, with `make imd2-sweep` at typ and the `make cal-long`
record above, both on the same tree; neither was run on the present core, so it was not written
again (pending), except for its layout picture, which `make layout-png` drew from the present core.

The comparator's thresholds enter the model's search at every corner and seed, taken inside the
whole mixer with the LO held (about 30 CPU-seconds). The threshold bench's own row holds the
shift that the running LO adds to them under 0.5 mV at typ.

The final transient of the calibration bench was checked once at slow_cold with seed 4: a 6 dB
step of both tones moved IMD2 by 11.3 dB, and reltol 1e-5 moved IIP2 by 0.18 dB. These checks
predate the gate hold below and were not repeated.

The LO's start steps DP and DM by some 60 mV, and C_gd lifts the gates of M_P and M_M by about
1.2 mV, which then return to V(IREF) through the 10 kohm bias resistors into the 8 pF caps with a
time constant near 100 ns. On silicon the LO runs long before calibration. The calibration
bench's decks therefore hold each gate to V(IREF) through 5 mS for 20 ns after the LO's start and
after each code step of the parameter transient, with a current source that draws nothing from
IREF and is off in every window. With the hold the IIP2 at codes 42 and 42 (typ, extracted core)
reads within 0.02 dB whether the tones start at 200 or 400 ns, where it drifted by 0.9 dB without
it (design notes).

The LO is 2.35 GHz from a 50 ohm differential source. Its 0.278 V peak at each source gives
0.25 V at each switch gate and is set once, in `benches/lo_drive.inc`, which the conversion deck
includes and the Python benches read. The two tones (2.36 and 2.38 GHz) are 17.78 mV each at the
source behind 50 ohm, which would be -25 dBm if it were delivered into 50 ohm. They reach the RF
pin at about -26 dBm. LO and tones share a 10 MHz period, so every window holds whole
periods. IMD2 is half the difference of the 20 MHz phasors with tone 2 at 0 and at 180 degrees,
which removes the 2(f1 - fLO) product that falls on the same bin. Input power is a^2 / (2 x 50
ohm), with a the tone amplitude at the RF pin.

### Noise figure estimate

ngspice has no periodic noise analysis, so `nf_dsb_db` is an estimate built from small-signal
.noise runs of the whole mixer, and the deck's title says so. The quad is held in one state by
the LO sources at DC levels, 0.25 V either side of the DAC level, behind their 50 ohm resistors.
The coupling caps in lo_bias block DC, so ideal 1 kH inductors carry these levels to the gates.
They are open at every frequency that the deck looks at. A second state, the balanced quad, has
all four gates at the DAC level.

The source, the gm stage and its bias are read in the held quad at 2.349 and 2.351 GHz and
converted to 1 MHz with the square wave's 2/pi for each sideband. The loads and the offset-sense
cells come from the held quad at 1 MHz. The switches make noise of their own only near the LO
crossings, and the baseband noise of the gate networks (lo_bias and lo_dac) moves the crossings,
which is the same duty-cycle path that the calibration trims. The held quad shows neither, so
both are taken from the balanced quad and scaled with the hard-switching averages for a pair with
tail current I, load R_L and gate amplitude A:

    F = 1 + (N_gm + N_load + N_switch + N_gate) / N_source
    N_switch = S_switch,balanced x I / (pi A g_pair)
    N_gate   = (R_L I / (pi A))^2 x (S_gate,pair1 + S_gate,pair2)

Everything assumes hard switching, while the 0.25 V LO switches softly, so the estimate leans
low. The held gain times 2/pi (`gain_est_db`, 13.8 dB at typ) reads about 1.8 dB above the
12.0 dB that the calibration bench measures on the schematic, which understates every baseband
term by that much.

`make noise` (`signoff sim signoff/mixer.toml noise --schematic`) gave these densities at the
differential output at 1 MHz (nV/sqrt(Hz)). The deck groups the noise by the schematic's device
names, so it does not run on the extracted core, and the stretch row stands on the pending list.

| Part | typ | slow_cold | fast_hot |
|---|---|---|---|
| Source, both sidebands | 5.48 | 5.65 | 5.22 |
| gm stage and bias | 7.49 | 7.59 | 7.30 |
| Loads | 3.85 | 3.75 | 3.91 |
| Switches near the crossings | 13.5 | 13.2 | 14.0 |
| Gate networks through the duty cycle | 17.3 | 16.3 | 18.5 |
| DSB noise figure, estimate | 12.9 dB | 12.3 dB | 13.7 dB |

The estimate misses the 12 dB stretch limit at every corner, mostly through the gate networks,
and the narrower switches of this design add about 3 nV/sqrt(Hz) near the crossings. The rppd
loads do make thermal noise in .noise. Their contribution is 1.002 times 4kT/R through the
measured output impedances at every corner (`load_noise_ratio`, with R from the operating
point), and the post script fails outside 0.8 to 1.25.

## Documents

- `doc/design_review.rst`: the review's findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met on the way, with cause and fix, and the corner crossings.
- `doc/model.md`: the calibration model's equations and the run behind each parameter.
- `doc/datasheet.md`: written by `make datasheet` from the last sign-off run.
- `doc/img/mixer_core_layout.png`: the drawn core (`make layout-png`).
