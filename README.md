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
   LOP/LOM (50 ohm)        lo_dac x2 (one-hot selects from mixer_cal)
        |                      | VOUT, VMID
   +----+---------+            |                 RF (50 ohm)   IREF 100 uA, RF_EN
   | lo_bias x2   |<-----------+                      |              |
   | C to the LO, |                             +-----+--------------+----+
   | R to gate DC |--- GP1 GM1 GP2 GM2 -------->| mixer_core: gm pair,    |--- OUTP/OUTM ---> next stage
   +--------------+                             | quad, loads R // C      |        |
                                                +-------------------------+   input_swap (swap, RC)
                                                                                     |
   mixer_cal (SystemVerilog, 20 MHz): cal_en, cmp -> LO_DC1, LO_DC2,           comparator --> CMP_OUT
   rf_en, swap, cmp_en, done
```

## Results

Figures from one `signoff run signoff/mixer.toml` of this tree on 8 cores, schematic netlists of every leaf
with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout.
"Model" marks a figure of the calibration model, whose parameters come from transistor runs of
the whole mixer at the same corner and seed.

| Row (limit) | typ | Worst over corners | Source | Status |
|---|---|---|---|---|
| Conversion gain (at least 9 dB) | 11.5 dB | 10.1 dB, fast_hot | schematic, transistors | met on the schematic; no extracted core yet |
| Offset after calibration (at most 5 mV) | 1.8 mV worst of 5 seeds | 3.0 mV, fast_hot seed 1 | transistors at the model's codes | met |
| IIP2 after calibration (at least +30 dBm) | +43.1 dBm worst of 5 seeds | +43.1 dBm, typ seed 5 | model | met |
| IIP2 after calibration, stretch (at least +40 dBm) | +43.1 dBm | +43.1 dBm | model | met |
| IIP2 model against transistors at codes 32 and 32 (at most 3 dB) | 8.2 dB | typ only | model and transistors | missed, pending |
| Whole circuit, IIP2 after calibration, typ (at least +30 dBm) | +33.7 dBm | typ only | transistors | met |
| Whole circuit, IIP2 after calibration, every corner and seed (at least +30 dBm) | +32.3 dBm worst of 5 seeds | +31.7 dBm, slow_cold seed 3 | transistors | met |
| Calibration time (at most 60 us) | 3.94 us | logic bench | Icarus | met |
| Baseband bandwidth (at least 40 MHz) | 63.4 MHz | 52.6 MHz, slow_cold | transistors | met |
| Supply power (at most 9 mW) | 3.05 mW | typ only | transistors | met |
| Load imbalance as drawn (4.9 to 5.1%) | 5.00% | typ only | schematic | met |
| DSB noise figure, stretch (at most 12 dB) | not built | | | pending |
| Logic bench failures, reset unknowns (0, 0) | 0, 0 | | Icarus | met |
| Setup and hold slack, routed logic (at least 0) | 37.8 ns, 0.132 ns | slow and fast corners | OpenROAD flow | met |
| Router and DRC violations (0) | 0 | | OpenROAD flow | met |
| V_DS - V_DSAT of M_P and M_M, own row (at least 50 mV) | 97 mV | 68 mV, slow_cold | transistors | met |
| I_M shift between phases, own row (at most 1%) | 1.8 to 1.9% | 2.0%, fast_hot seed 2 | transistors | missed, pending |

`make cal-long` ran the whole calibration once on transistors at typ with mixer_cal inside
ngspice (d_cosim, Verilator), nominal devices. Both searches ran
32, 48, 40, 44, 42, 43 direct and swapped and stored 42; done rose at 4.18 us, 3.9 us after the
cal_en edge at 0.26 us, and the offset over 100 ns after done was -0.80 mV. The model's search on the
same corner, in the calibration bench, returned the same codes, 42 and 42. That run took 32
CPU-minutes and is recorded, not gating.

`make cal-model` on the same run folders, with comparator offsets from -10 to +10 mV, gave a
worst offset of 1.85 mV and a worst IIP2 of +43.1 dBm on the model.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Tools and set-up

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP SG13G2 0.3.0 kit under
`$PDK_ROOT`, xschem, Icarus Verilog, Verilator, Yosys and the OpenROAD flow scripts in
`$FLOW_HOME`, and Python 3 with numpy and pytest. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

```
make typ     # netlists the leaf cells and runs the conversion and calibration benches at typ
make test    # measurement tests, then signoff run on every configuration in signoff/ (CI)
```

Other targets: `corners` (conversion at the three corners), `mc` (calibration with five
mismatch seeds at each corner), `flow` (the logic through the OpenROAD flow), `netlist`.
`core-extract`, `cal-model`, `cal-long` and `datasheet` are listed on the pending list
until they are built.

## Cells

| Cell | Kind | Contents |
|---|---|---|
| mixer_core | xschem | M_P, M_M (300/0.2 um) and their 2:25 mirror; 4 pF RF coupling and 10 kohm bias; RF_EN series switch and pull-down; switch quad (40/0.13 um); loads of 39 and 41 rppd units with one cap_cmim unit each and a trim cap for equal time constants |
| lo_bias | xschem | 0.7 pF LO coupling and 5 kohm gate bias for one switch pair |
| lo_dac | xschem | Two-step rppd string: eight coarse segments over a switch replica, a fine string across the chosen segment, one-hot active-low selects (24 PMOS); VMID is the code-32 tap |
| input_swap | xschem | Four transmission gates and an inverter, then an RC low-pass on each side (7 ns at typ) |
| comparator | xschem | StrongARM with NMOS inputs and an SR latch; OUT = 1 when INP is above INM |
| mixer | SPICE | The cells wired together (`spice/mixer.spice`) |
| mixer_cal | SystemVerilog | Calibration state machine (`rtl/mixer_cal.sv`) |

Each DAC drives the switch that feeds OUTM (M1 in pair 1, P2 in pair 2) and its VMID drives
the other switch, so a higher code raises V(OUTP) - V(OUTM) in both searches and code 32 is
the balanced state.

## Calibration

On a rising edge of cal_en, mixer_cal sets both codes to 32 and clears rf_en, which opens M_P's
bias path and pulls its gate down. It searches LO_DC2 by successive approximation, six decisions
of two 50 ns cycles each, first direct and then with the comparator's inputs swapped, and keeps
the average of the two codes rounded half up. A bit is kept while V(OUTP) - V(OUTM) is still
negative, which the logic reads as cmp XOR swap = 0. It then sets rf_en, waits 16 cycles for
M_P's bias, and searches LO_DC1 the same way. The comparator's offset enters the direct and
swapped codes with opposite signs, so the average cancels it. Later levels of cal_en are
ignored, and the codes and done hold until the next rising edge or reset.

## Benches

| Bench | Kind | What it runs | Figures | CPU at typ |
|---|---|---|---|---|
| conversion | deck | whole mixer at codes 32 and 32, 15 tones at IF 10 to 150 MHz, 3.16 mV each at the source, 200 ns | gain_db, bw_mhz, power_mw, vds_margin_mv | 70 s |
| calibration | command | operating points, load and gate AC runs, a 500 ns parameter transient, the model's search, a 500 ns transient at the model's codes | iip2_cal_dbm (model), offset_abs_mv, iip2_tr_dbm, lo_dc1, lo_dc2, load_imbalance_pct, i_m_shift_pct, product_2f1_dbc | 280 s |
| twotone | command | the same runs at codes 32 and 32 | iip2_model_dbm, iip2_tr_dbm, iip2_delta_db (magnitude) | 280 s |
| logic | command | Icarus: self-checking bench (26 plants, 5 sequence checks) and reset test | failures, reset_unknowns, cal_time_us | 0.2 s |
| flow | command | mixer_cal through the stock OpenROAD flow, slow and fast corners, 5% derate | setup_slack_ns, hold_slack_ns, violations | 120 s |
| noise | deck | .noise of the whole mixer at codes 32 and 32, quad held and balanced, at 1 MHz and both RF sidebands | nf_dsb_db (estimate), gain_est_db, duty_gain, noise_*_nv, load_noise_ratio | 3 s |

A whole `signoff run` holds 3 conversion runs, 16 calibration runs, one twotone run, the logic
and flow benches and the reruns of three planted faults. A clean-clone `.ci/run` of this tree took 19 minutes on 8 cores (88 CPU-minutes), so two cores need about 45 to 50 minutes.

`make cal-model` reruns the model on every saved calibration run folder with comparator offsets
from -10 to +10 mV and writes build/cal_model/records.csv. `make datasheet` writes
doc/datasheet.md and its plot from the last run. The calibration on transistors through
d_cosim (`make cal-long`) is on the pending list.

The final transient of the calibration bench was checked once at slow_cold with seed 4: a 6 dB
step of both tones moved IMD2 by 11.3 dB, and reltol 1e-5 moved IIP2 by 0.18 dB.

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
low. The held gain times 2/pi (`gain_est_db`, 13.2 to 13.3 dB at typ) reads about 1.7 dB above
the 11.5 dB that the conversion bench measures, which understates every baseband term by that
much. A scratch transient at typ moved the output by 0.88 V per volt of one gate's DC in each
pair, against 0.80 from R_L I / (pi A).

`signoff sim signoff/mixer.toml noise` on schematic netlists, with mixer_core's estimated wire
loads taken out, gave these densities at the differential output at 1 MHz (nV/sqrt(Hz)). With the
wire loads the figure read 0.1 dB higher at each corner.

| Part | typ | slow_cold | fast_hot |
|---|---|---|---|
| Source, both sidebands | 5.36 | 5.54 | 5.14 |
| gm stage and bias | 7.73 | 7.83 | 7.58 |
| Loads | 3.87 | 3.76 | 3.94 |
| Switches near the crossings | 10.7 | 10.7 | 11.1 |
| Gate networks through the duty cycle | 17.6 | 16.7 | 18.9 |
| DSB noise figure, estimate | 12.7 dB | 12.1 dB | 13.4 dB |

The estimate misses the 12 dB stretch limit at every corner, mostly through the gate networks.
The held quad alone, with its loads and switches, would read 6.0 dB at typ. The rppd loads do
make thermal noise in .noise. Their contribution is 1.002 times 4kT/R through the measured output
impedances at every corner (`load_noise_ratio`, with R from the operating point), and the post
script fails outside 0.8 to 1.25.

## Documents

- `doc/design_review.rst`: the review's findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
