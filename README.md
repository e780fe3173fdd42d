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
             LOP/LOM (50 ohm, AC)                              VDD
                 |                                              |
        +--------+--------+                             +-------+-------+
        | lo_bias x2      |<-- VOUT, VMID -- lo_dac x2  | mixer_core    |--- OUTP/OUTM --+--> next stage
        | C coupling,     |                  (one-hot   | gm pair, quad |                |
        | R to gate DC    |                   selects)  | loads R // C  |   input_swap (swap, 8 ns RC)
        +--------+--------+                     ^       +-------+-------+                |
                 +--- GP1 GM1 GP2 GM2 --------->|               ^  ^             comparator --> CMP_OUT
                                                |   RF (50 ohm) +  +-- IREF 100 uA, RF_EN     ^
   mixer_cal (SystemVerilog, 20 MHz): cal_en, cmp -> LO_DC1, LO_DC2, rf_en, swap, cmp_en, done
```

## Results

Figures from `signoff run signoff/mixer.toml` (RUN1 below), schematic netlists of every leaf
with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout.
"Model" marks a figure of the calibration model, whose parameters come from transistor runs of
the whole mixer at the same corner and seed.

RESULTS_TABLE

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
| mixer_core | xschem | M_P, M_M (300/0.2 um) and their 2:25 mirror; 4 pF RF coupling and 10 kohm bias; RF_EN series switch and pull-down; switch quad (60/0.13 um); loads of 39 and 41 rppd units with one cap_cmim unit each and a trim cap for equal time constants |
| lo_bias | xschem | 0.7 pF LO coupling and 5 kohm gate bias for one switch pair |
| lo_dac | xschem | Two-step rppd string: eight coarse segments over a switch replica, a fine string across the chosen segment, one-hot active-low selects (24 PMOS); VMID is the code-32 tap |
| input_swap | xschem | Four transmission gates and an inverter, then an 8 ns RC low-pass on each side |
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

BENCH_TABLE

The LO (2.35 GHz) and the tones (2.36 and 2.38 GHz, -25 dBm each) share a 10 MHz period, so
every window holds whole periods. IMD2 is half the difference of the 20 MHz phasors with tone 2
at 0 and at 180 degrees, which removes the 2(f1 - fLO) product that falls on the same bin.
Input power is referred to 50 ohm at the RF pin.

## Documents

- `doc/design_review.rst`: the review's findings, their fixes and the tests that cover them.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
