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
               → sel rst clamp park probe convert strobe code[9:0] valid over
```

The pixel resets hard to the reference `vrd` (0.65 V) through an lvt device
with its gate at the supply, so the native follower never lifts the column to
where the 1.8 V row select leaves triode. Both comparator inputs are coupled
through matched 200 fF MIM capacitors and clamped to `vref` (1.25 V)
together, so clamp charge, reference noise and attenuation appear on both
inputs and cancel to first order. The reference sits low enough that the
input pair stays saturated at a dark line's common mode at 1.62 V and 0 C: at
1.3 V the pair had 0.14 V of drain-source voltage at a dark line's trip
there, at the edge of saturation, and its trip point moved with the common
mode. At 1.25 V it has 0.20 V, and full scale still leaves the inputs near
0.8 V. While `sel` is low between lines, a second pixel held in reset drives
the line at its dark level, so the bias sink stays in saturation and its
filtered gate is settled when the next line starts.

## 1. Results

The table below gives each row of the specification with its figure at each
corner, from the `make check` run of `.ci/run` on a clean clone of
revision e81c41d on 2026-12-25 with an empty HOME (exit 0, wall time
1264 s on 8 cores). The pixel, the offset trim array and the comparator
are simulated as layouts extracted by Magic (capacitance only), and the
column line, bias, clamp and kit cells as schematics. The model's rows
compare the model, fitted at each corner, with the same netlists. The
datasheet (doc/datasheet.rst) gives the same figures with their curves.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Linear swing on the column | at least 0.3 V (0.4 V stretch) | 0.639 V | 0.562 V | 0.587 V | linearity |
| Comparator offset after trim, worst of 30 samples | at most 1 mV | 0.522 mV | 0.513 mV | 0.570 mV | trim |
| Comparator offset sigma before trim, 30 samples | reported, project row at most 4 mV | 3.57 mV | 3.66 mV | 3.62 mV | trim |
| Column bias error after trim, nominal | at most 5 % | 0.51 % | 0.56 % | 0.53 % | trim |
| Column bias error after trim, worst of 30 samples | at most 5 % | 1.04 % | 1.28 % | 1.06 % | trim |
| Decision delay at 5 mV overdrive, in the column | at most 300 ns | 169 ns | 121 ns | 214 ns | decision |
| Readout noise, column-referred | at most 600 uV | 345 uV | 305 uV | 397 uV | noise |
| Pixel reset noise, column-referred | reported | 620 uV | 582 uV | 662 uV | noise |
| Power during conversion | at most 40 uW | 18.4 uW | | | power |
| Code error of a mid-scale line | at most 6 LSB | 2.51 LSB | 3.00 LSB | 1.07 LSB | convert |
| Model swing against the transistors | at most 2 % | 0.08 % | 0.24 % | 0.14 % | model |
| Failures of the logic bench around the model | none | 0 | | | logic |
| Outputs unknown after reset | none | 0 | | | logic |
| Worst setup and hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 ns | 28.37 ns, 0.265 ns | | | flow |
| Routing and design-rule violations of the routed logic | none | 0 | | | flow |

The offset is referred to the ramp, so it includes the clamp's attenuation
at the comparator inputs. The noise is an estimate from .noise spectra and
the sampled kT/C, because ngspice has no periodic noise analysis. The power
is the column's supply over the whole conversion of one mid-scale line with
the logic in d_cosim (17.15 uW, the 2 uA reference included), plus the
logic as kit cells alone over 41 clocks that hold the capture (67.6 fC a
clock, 1.22 uW at 10 MHz, and 0.01 uW for its clock pins). `make
power-whole` ran the kit-cell logic over the whole conversion (1029 clocks)
on the revision before the park switch became an lvt device and the clamp
reference moved to 1.25 V, neither of which touches the logic. It gave
40.7 fC a clock (0.73 uW), and 17.94 uW in all with that revision's column,
so the window's figure is the higher of the two.

The logic's figures come from Icarus and from the stock OpenROAD flow, at
no process corner of the column. The logic bench reads 17 lines on the RTL
and 17 on the synthesised kit-cell netlist, and the reset test runs on
both. The flow routes 244 cells (2541 um2 of cell area) and times them at
ss 100 C 1.60 V with the kit's maximum RC and at ff -40 C 1.95 V with its
minimum RC. Its power estimate at tt, with the activity of one conversion,
is 6.90 uW, of which 5.70 uW is the clock tree that the flow builds. That
is higher than the kit-cell figure of the power bench (1.22 uW), whose
netlist has no clock tree and whose clock pins are driven by an ideal
source. With the routed logic's figure in place of the kit cells', the
column's power during conversion would be about 24 uW at tt, within the
40 uW limit.

The column's own rows, from the same run, are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Dark code, offset trim at 14 and 18 | 10 to 60 | 28, 21 | 30, 23 | 27, 20 |
| Over-range line: code and `over` | 1023 and set | 1023, set | 1023, set | 1023, set |
| Every line ends with `valid` | 5 of 5 | 5 | 5 | 5 |
| Column movement in the last microsecond before the clamp opens | at most 100 uV | 2.2 uV | 2.1 uV | 12.6 uV |
| Mid-scale column drift over the conversion | at most 1 LSB | 0.09 LSB | 0.07 LSB | 2.15 LSB (unmet) |
| Reset off current at the floor of the window | at most 0.3 pA | 0.200 pA | 0.011 pA | 4.23 pA (unmet) |
| Offset trim step at code 16 | 0.80 to 1.0 mV | 0.840 mV | 0.835 mV | 0.946 mV |
| Supply current while the clamp is closed | at most 12 uA | 11.04 uA | 10.86 uA | 11.37 uA |
| Trip point's shift with the column step, in the model's fit | at most 2 % | 0.61 % | 0.73 % | 0.05 % |

The drawn blocks are signed off in their own configurations, where each
passes DRC in both decks, LVS and extraction, and meets its row on the
extracted netlist as given in the following table.

| Block | Area | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pixel | 9.92 um2 | swing, at least 0.3 V | 0.639 V | 0.562 V | 0.587 V |
| offset_trim | 703.7 um2 | trim span, at least 12 mV | 13.67 mV | 12.99 mV | 14.24 mV |
| comparator | 1752.6 um2 | decision delay, at most 300 ns | 100.9 ns | 76.4 ns | 125.5 ns |

The comparator's own configuration loads it with the trim array's schematic,
and the column's with the extracted array, whose wiring on outa and outb
makes the column's figures the larger. Four planted slips (tests/faults/)
are caught by the check's faults item, as given in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| clamp_cap_length | the column side's clamp capacitor entered 1 um long in its schematic | readout noise, 785 to 1190 uV |
| load_row_mirrored | the comparator's load row drawn D B A A B D, which passes DRC and LVS because the end dummies then have every terminal on outb | decision delay, 330 ns at ff_hot |
| clamp_ramp_cap_length | the ramp side's clamp capacitor entered 8 um long, so the halves attenuate apart | the model's trip shift, 2.78 to 3.94 % |
| arm_before_low | the capture armed as the conversion starts, before the synchronised comparator is seen low | logic bench, the untrimmed dark line reads code 1 on the RTL and on the kit cells |

The records outside the check are the trim curve (doc/plots/trim_curve.png,
worst step 18.6, 12.1 and 10.8 % off the mean at tt, ss_cold and ff_hot
against 20 %), the model's transfer (doc/plots/transfer.png, INL within -2.65 to
+1.96 LSB at tt and ss_cold, and a 24 LSB bend at the top of the range at
ff_hot from the reset device's leakage) and the crossings
(doc/crossings.rst). Rows that are not met are listed in `signoff/pending`,
which CI prints.

## 2. Use

The build needs the sky130A PDK under `PDK_ROOT`, ngspice, xschem, Magic,
netgen, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, KLayout and Python 3 with the packages of `requirements.txt`
(KLayout's Python module draws the layout pictures). The
sign-off command `signoff` must be installed as well: the project relies on
it to run its benches at every corner and to judge each figure against the
specification. Only a run whose last line is SIGNOFF PASS is signed off.

```
make          # netlists, logic image and netlist, then the convert bench at tt
make check    # pytest, then signoff run on each configuration, then the pending list
```

`.ci/run` installs what the checks import and runs `make check`.

The drawn blocks are made by `make layout` (one Magic script each in
layout/). Magic extracts the comparator's 300 bias units of 0.42/4 um as 300
devices, which slowed every transient of the column several times over, so
`make merged` joins units that share their nets, model and size into one
device with m, as the schematic has them, and the configurations simulate
that netlist. The following targets make records outside the check.

| Target | Record | Time |
|---|---|---|
| `make trim-curve` | offset against every trim code at tt, ss_cold and ff_hot, nominal devices (doc/records/trim_curve.csv, doc/plots/trim_curve.png) | 5 minutes on 6 cores |
| `make power-whole` | kit-cell logic over the whole conversion, charge per clock | about 2.5 hours on one core |
| `make crossings` | shortest bench of each block, and the gain bench of the clamp and comparator, at three corner crossings (doc/crossings.rst) | 14 minutes on 3 cores |
| `make layout-plots` | pictures of the drawn blocks (doc/plots/) | seconds |
| `make transfer` | the model over every code at tt, ss_cold and ff_hot, with DNL and INL, and the mid-scale code over 30 mismatch samples (doc/records/transfer.csv, transfer_summary.csv, code_spread.csv) | 11 minutes on 8 cores |
| `make datasheet-records RUN="..."` | offset before and after trim over the 30 samples, and the noise contributions, from a finished check run (doc/records/offset_samples.csv, noise.csv) | seconds |
| `make datasheet-plots` | the datasheet's curves from doc/records/ (doc/plots/transfer.png, offset_samples.png, noise.png) | seconds |
| `make flow` | the column logic through the stock OpenROAD flow, as the check's flow bench runs it (build/flow/run) | 2.5 minutes on 2 cores |

The records run through records/column.toml, which includes the check's
configuration and stretches its time-outs, since they run past the bench
minutes that bound the check. Their outputs in doc/ are generated by
tools/trim_curve.py, tools/transfer.py, tools/datasheet_records.py,
tools/datasheet_plots.py and tools/layout_png.py.

## 3. Column ports

The column top (`cells/column.spice`) has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vrd | input | pixel reset drain, 0.65 V |
| vref | input | clamp reference, 1.25 V |
| iref | input | 2 uA bias reference, sunk by the column |
| ramp | input | shared ramp, 0.5 mV per count |
| clk | input | 10 MHz converter clock |
| rst, sel, clamp | input | from the column logic |
| park | input | from the column logic, holds the comparator's outb low |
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
| sel, rst, clamp, park | output | to the column |
| probe | output | to the shared ramp generator, one clock of full-scale ramp |
| convert | output | high during the 1024-clock conversion |
| strobe | output | light strobe, high during exposure only |
| code[9:0], valid, over | output | result of the line |

## 4. Operation

A line is read as reset (1 us), settle (2 us), exposure (`exposure` us), a
probe of 6 clocks and conversion (1024 clocks). `park` is asserted with the
clamp at the start of the line and released 1 us into the exposure (or at the
probe for an exposure of 0), so that the comparator rests low under the clamp
and its release kick is the same in every line. Three clocks after the strobe
falls, `probe` is asserted for one clock, and the logic samples the
synchronised comparator two clocks later. A line whose comparator does not
answer the probe is over-range. The logic arms its capture only after the
synchronised comparator has been seen low inside the conversion, and latches
the count at its first rising edge. An over-range line, or one with no edge,
ends with code 1023 and `over` set.

The shared ramp generator must meet the following waveform, which the
convert and power benches model.

| Phase | Ramp level | Settling |
|---|---|---|
| clamp closed | rest level (0.9 V in the benches) | |
| clamp opens | rest plus a 10 mV pedestal | within 30 ns |
| `probe` high | pedestal minus 512 mV, the full-scale end | within 30 ns, back within 30 ns after `probe` falls |
| `convert` high | falls 0.5 mV per clock from the pedestal | |
| clamp closes | back to rest, integrator reset | before the clamp opens again |

The pixel integrates for as long as it is selected, and nothing holds its
signal during the conversion. The scene must therefore be dark outside
`strobe`, which is asserted during the exposure only. In a capsule the LEDs
are the only light, so they are driven from `strobe`.

## 5. Files

| Folder | Content |
|---|---|
| cells/ | leaf schematics (xschem), column line and top (SPICE) |
| rtl/ | column logic (SystemVerilog), synthesis script |
| benches/ | ngspice testbenches, the co-simulation wrapper, and the logic bench and reset test (SystemVerilog) |
| model/ | real-number model of the column and the shared ramp generator (SystemVerilog), with its own testbenches |
| flow/ | ORFS configuration, constraints and corner script of the column logic |
| tuned_column/ | span, noise, trim, trim curve, gain, power, model, logic and flow benches, unit merging, datasheet records (Python) |
| layout/ | Magic scripts of the drawn blocks |
| tools/ | writer of the logic's SPICE netlist, trim curve, transfer and datasheet records and plots, layout pictures |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, locked limits, pending list |
| records/ | configuration of the long records |
| doc/ | datasheet, design review record, failure notes, crossings record, plots and records |
