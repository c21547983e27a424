# tuned-column

tuned-column is one readout column for the image sensor of a capsule
endoscope, on SKY130 at 1.8 V. It holds a 3T pixel on a 320-row column line,
a trimmed column bias, a symmetric clamp that performs the double sampling,
the continuous-time comparator of a shared 10-bit single-slope converter with
its offset trim, and the column logic that sequences a line and captures the
shared count. Every analog block is transistors. Ramp, clock, counter, bias
current and references come from outside the column.

```
 vrd ──┐        vdd                                    ramp (shared)
       │         │                                          │
   ┌───┴─────────┴───┐ col  ┌──────────┐ inp   ┌────────────┴──────┐  cmp  ┌──────────┐
   │ pixel           ├──┬───┤ clamp    ├───────┤ comparator        ├───────┤ dfxtp_1  ├── cmp_s1
   │ rst sel pd      │  │   │ (two     │ inn   │ + offset_trim     │       │ (kit)    │
   └─────────────────┘  │   │  halves) ├───────┤ ot0..ot4          │       └──────────┘
                        │   └────┬─────┘       └────────┬──────────┘
        column_line ────┤      vref                     │ vbn
        column_bias ────┴──── iref, bt0..bt3 ───────────┘

 column_logic: clk rst_n start exposure[7:0] cmp_s1 count[9:0]
               → sel rst clamp convert strobe code[9:0] valid over
```

The pixel resets hard to the reference `vrd` (0.65 V) through an lvt device
with its gate at the supply, so the native follower never lifts the column to
where the 1.8 V row select leaves triode. Both comparator inputs are coupled
through matched 200 fF MIM capacitors and clamped to `vref` (1.3 V) together,
so clamp charge, reference noise and attenuation appear on both inputs and
cancel to first order.

## 1. Results

The table below gives each row of the specification with its figure at each
corner, from the `make check` run of `.ci/run` on a clean clone of this
revision (2026-12-24, wall time 31 minutes). Every figure comes from the
schematic, simulated with junction areas and estimated wire loads. No block
is drawn yet, so no figure is from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Linear swing on the column | at least 0.3 V (0.4 V stretch) | 0.652 V | 0.575 V | 0.598 V | linearity |
| Comparator offset after trim, worst of 30 samples | at most 1 mV | 0.613 mV | 0.975 mV | 0.622 mV | trim |
| Comparator offset sigma before trim, 30 samples | reported | 6.60 mV | 7.04 mV | 6.28 mV | trim |
| Column bias error after trim, nominal | at most 5 % | 0.01 % | 0.95 % | 0.99 % | trim |
| Column bias error after trim, worst of 30 samples | at most 5 % | 1.06 % | 0.92 % | 1.19 % | trim |
| Decision delay at 5 mV overdrive | at most 300 ns | 27.2 ns | 26.5 ns | 31.8 ns | decision |
| Readout noise, column-referred | at most 600 uV | 334 uV | 311 uV | 377 uV | noise |
| Pixel reset noise, column-referred | reported | 622 uV | 582 uV | 664 uV | noise |
| Power during conversion | at most 40 uW | 17.6 uW | | | power |
| Code error of a mid-scale line | at most 6 LSB | 0.32 LSB | 1.11 LSB | 0.24 LSB | convert |
| Model swing against the transistors | at most 2 % | not built | | | model |
| Logic bench, reset test, flow slack and violations | no failure, no negative slack | not built | | | logic, flow |

The offset is referred to the ramp, so it includes the clamp's attenuation
at the comparator inputs. The noise is an estimate from .noise spectra and
the sampled kT/C, because ngspice has no periodic noise analysis. The power
is averaged over the first 300 clocks of the conversion, which include the
capture, because the logic as kit cells costs over an hour for the whole
conversion. Its parts at tt are 13.3 uW for the analog blocks and the
synchroniser, 3.6 uW for the 2 uA reference, 0.75 uW for the logic and
0.01 uW for its clock pins.

The column's own rows, from the same run, are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Dark code, offset trim at 14 and 18 | 10 to 60 | 26, 17 | 27, 13 | 27, 18 |
| Over-range line: code and `over` | 1023 and set | 1023, set | 1023, set | 911, clear (unmet) |
| Every line ends with `valid` | 5 of 5 | 5 | 5 | 5 |
| Column movement in the last microsecond before the clamp opens | at most 100 uV | 249 uV (unmet) | 177 uV (unmet) | 309 uV (unmet) |
| Mid-scale column drift over the conversion | at most 1 LSB | 0.11 LSB | 0.10 LSB | 2.17 LSB (unmet) |
| Reset off current at the floor of the window | at most 0.3 pA | 0.118 pA | 0.006 pA | 2.81 pA (unmet) |

Rows that are not met, and parts that are not built yet, are listed in
`signoff/pending`, which CI prints.

## 2. Use

The build needs the sky130A PDK under `PDK_ROOT`, ngspice, xschem, Icarus
Verilog, Yosys and Python 3 with the packages of `requirements.txt`. The
sign-off command `signoff` must be installed as well: the project relies on
it to run its benches at every corner and to judge each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # netlists, logic image and netlist, then the convert bench at tt
make check    # pytest, then signoff run on each configuration, then the pending list
```

`.ci/run` installs what the checks import and runs `make check`.

## 3. Column ports

The column top (`cells/column.spice`) has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vrd | input | pixel reset drain, 0.65 V |
| vref | input | clamp reference, 1.3 V |
| iref | input | 2 uA bias reference, sunk by the column |
| ramp | input | shared ramp, 0.5 mV per count |
| clk | input | 10 MHz converter clock |
| rst, sel, clamp | input | from the column logic |
| pd | inout | photodiode node (5 fF) |
| bt0..bt3 | input | column bias trim, static |
| ot0..ot4 | input | comparator offset trim, static, code 16 for zero |
| cmp_s1 | output | comparator after the first synchroniser flip-flop |

The column logic (`rtl/column_logic.sv`) has the following ports.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset |
| start | input | starts a line |
| exposure[7:0] | input | exposure in microseconds |
| cmp_s1 | input | from the column |
| count[9:0] | input | shared binary count |
| sel, rst, clamp | output | to the column |
| convert | output | high during the 1024-clock conversion |
| strobe | output | light strobe, high during exposure only |
| code[9:0], valid, over | output | result of the line |

## 4. Operation

A line is read as reset (1 us), settle (2 us), exposure (`exposure` us) and
conversion (1024 clocks). The ramp steps up by a 10 mV pedestal as the clamp
opens and falls 0.512 V during the conversion. The logic arms its capture
only after the synchronised comparator has been seen low inside the
conversion, and latches the count at its first rising edge. A line with no
edge ends with code 1023 and `over` set.

The pixel integrates for as long as it is selected, and nothing holds its
signal during the conversion. The scene must therefore be dark outside
`strobe`, which is asserted during the exposure only. In a capsule the LEDs
are the only light, so they are driven from `strobe`.

## 5. Files

| Folder | Content |
|---|---|
| cells/ | leaf schematics (xschem), column line and top (SPICE) |
| rtl/ | column logic (SystemVerilog), synthesis script |
| benches/ | ngspice testbenches and the co-simulation wrapper |
| tuned_column/ | span, noise and trim measurements (Python) |
| tools/ | writer of the logic's SPICE netlist |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review record and failure notes |
