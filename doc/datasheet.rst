.. ===========================================================================
.. datasheet.rst      readout column datasheet
.. ===========================================================================

==================================================
tuned-column: readout column for a capsule imager
==================================================

1. Description
==============

tuned-column is one readout column for the image sensor of a capsule
endoscope, on SKY130 at 1.8 V. It holds a 3T pixel on a 320-row column
line, a trimmed column bias, a symmetric clamp that performs the double
sampling, the continuous-time comparator of a shared 10-bit single-slope
converter with its offset trim, and the column logic that sequences a line
and captures the shared count. Every analog block is built of transistors
and the kit's passives. Ramp, clock, counter, bias current and references
come from outside the column.

.. code-block:: text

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

The pixel resets hard to the reference ``vrd`` (0.65 V) through an lvt
device with its gate at the supply. The native source follower therefore
never lifts the column to where the 1.8 V row select leaves triode, and the
select needs no boosted level. Both comparator inputs are coupled through
matched 200 fF MIM capacitors and clamped to ``vref`` (1.25 V) in the same
phase. Clamp charge, reference noise and capacitive attenuation then appear
on both inputs and cancel to first order, so one code is 0.5 mV at the
column line whatever the attenuation. While the clamp is closed a
transmission gate ties the comparator's outb to outa and a pull-up holds its
second stage high, so every column leaves the clamp from the same balanced
state and the output inverter draws nothing. The offset trim steers its
units between outa and outb through one common-gate device a side, so the
load on outb, and with it the decision delay, does not follow the code.

The column's main figures are given in the following table, at the worst
of the three corners of the check. Section 4 gives every figure at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Worst corner
     - Limit
   * - Linear swing on the column line
     - 0.562 V (ss_cold)
     - at least 0.3 V
   * - Comparator offset after trim, 30 samples
     - 0.537 mV (ff_hot)
     - at most 1 mV
   * - Decision delay at 5 mV overdrive, code 16 and slowest code
     - 216 ns and 254 ns (ff_hot)
     - at most 300 ns
   * - Readout noise, column-referred
     - 377 uV (ff_hot)
     - at most 600 uV
   * - Power during conversion
     - 18.4 uW (tt)
     - at most 40 uW

2. Ports
========

The column top (``cells/column.spice``) has the ports given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vrd
     - input
     - pixel reset drain, 0.65 V
   * - vref
     - input
     - clamp reference, 1.25 V
   * - iref
     - input
     - 2 uA bias reference, sunk by the column
   * - ramp
     - input
     - shared ramp, 0.5 mV per count at the column line
   * - clk
     - input
     - 10 MHz converter clock
   * - rst, sel, clamp, park
     - input
     - from the column logic
   * - pd
     - inout
     - photodiode node (5 fF)
   * - bt0..bt3
     - input
     - column bias trim, static
   * - ot0..ot4
     - input
     - comparator offset trim, static, code 16 for zero
   * - cmp_s1
     - output
     - comparator after the first synchroniser flip-flop

The column logic (``rtl/column_logic.sv``) has the ports given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - clock, asynchronous reset (active low)
   * - start
     - input
     - starts a line, ignored while a line is read
   * - exposure[7:0]
     - input
     - exposure in microseconds
   * - cmp_s1
     - input
     - from the column
   * - count[9:0]
     - input
     - shared binary count, zero outside the conversion
   * - sel, rst, clamp, park
     - output
     - to the column
   * - probe
     - output
     - to the shared ramp generator, four clocks 12 codes beyond full scale
   * - convert
     - output
     - high during the 1024-clock conversion
   * - strobe
     - output
     - light strobe, high during the exposure only
   * - code[9:0], valid, over
     - output
     - result of the line, held until the next line starts

3. Operation
============

3.1 Line sequence
-----------------

A line is read as reset, settle, exposure, probe and conversion. The phases
at the 10 MHz clock are given in the following table, counted in rising
edges from the edge that takes ``start``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Phase
     - Edges
     - Signals
   * - reset
     - 0 to 10
     - ``sel``, ``rst``, ``clamp`` and ``park`` high
   * - settle
     - 10 to 30
     - ``clamp`` and ``park`` high, the column settles from the reset
       feedthrough
   * - exposure
     - 30 to 30 + 10 E
     - ``strobe`` high, clamp open; ``park`` falls at edge 40 (at edge 31
       when E is 0)
   * - probe
     - 33 + 10 E to 37 + 10 E
     - ``probe`` high for four clocks, from three clocks after the strobe
       falls
   * - conversion
     - 39 + 10 E to 1063 + 10 E
     - ``convert`` high, the shared count runs from 0 to 1023
   * - done
     - from 1063 + 10 E
     - ``sel`` low, ``valid`` high, ``code`` and ``over`` held

E is the ``exposure`` input in microseconds. The first synchroniser stage
samples the comparator on the edge at which ``probe`` falls, and the logic
reads the synchronised answer two clocks later. A line whose comparator
does not answer the probe is over-range. The probe level lies 12 codes
beyond the full-scale end and stands for four clocks, so a line that reads
code 1023 leaves the comparator at least 6 mV of overdrive and about 370 ns
to leave saturation, against a decision delay of at most 300 ns at 5 mV. A
line within those 12 codes passes the probe. It ends at 1023 with ``over``
set only if its column holds through the conversion, and a line whose
photodiode stands below ground relaxes (section 9), so it can trip and end
below 1023 with ``over`` clear, at tt too. Inside the conversion the
capture is armed only after the synchronised comparator has been seen
low, and the count is latched at its first rising edge. An over-range line,
or one whose comparator never rises after a low, ends with code 1023 and
``over`` set. A ``start`` while ``sel`` is high is ignored, so a held
``start`` reads lines back to back, one clock apart.

3.2 Ramp
--------

The shared ramp generator must meet the waveform given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Phase
     - Ramp level
     - Settling
   * - clamp closed
     - rest level (0.9 V in the benches)
     -
   * - clamp opens
     - rest plus a 10 mV pedestal
     - within 30 ns
   * - ``probe`` high
     - pedestal minus 518 mV, 12 codes beyond the full-scale end of 512 mV
     - within 30 ns, back within 30 ns after ``probe`` falls
   * - ``convert`` high
     - falls 0.5 mV per clock from the pedestal
     -
   * - clamp closes
     - back to rest, integrator reset
     - before the clamp opens again

3.3 Conditions of use
---------------------

The pixel integrates for as long as it is selected, and nothing holds its
signal during the conversion. The scene must therefore be dark outside
``strobe``, which is asserted during the exposure only. In a capsule the
LEDs are the only light, so they are driven from ``strobe``. The static trim
pins must be set before a line starts, and changed only between lines.

4. Electrical characteristics
=============================

4.1 Conditions
--------------

Every figure is held at the three corners given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The figures below come from the ``make check`` run of ``.ci/run`` on a clean
clone of revision 66d5e03 on 2026-12-26, under a path with a capital
letter and with an empty HOME (exit 0, wall time 2151 s on 8 cores). In
that run the pixel, the offset trim array and the comparator are layouts
extracted by Magic (capacitance only), and the column line, the column
bias, the clamp and the kit's cells are schematics. That netlist is named
"extracted" in the tables. Model figures come from the model, fitted at the
same corner to block runs on the same netlist. The logic's figures come
from Icarus and from the stock OpenROAD flow, which no process corner of
the column bears on. The tables are generated by ``make datasheet-tables``
from the run's output folder. A row judged over 30 mismatch samples gives
the least and greatest sample, and "not run" marks a corner at which the
row is not held.

4.2 Specification
-----------------

The rows of the specification are given in the following table.

.. include:: records/rows_specification.rst

The swing is the pixel's transfer with the photodiode swept below ground.
At ff_hot a line read does not hold it until its decision (section 9).

The offset is referred to the ramp, so it includes the clamp's attenuation
at the comparator inputs. The power is the column's supply current over the
whole conversion of a mid-scale line, with the 2 uA reference, plus the
logic as kit cells over 41 clocks that hold the capture. The specification
holds the power at tt only, and the other corners were not run.

4.3 Column
----------

The column's own rows, which guard the line read, the comparator's input
range and the trim, are given in the following table. All come from the
extracted netlist, the model's trip shift through the model's fit to it.

.. include:: records/rows_column.rst

4.4 Schematic and extracted
---------------------------

Every row is run once more with every drawn block as its schematic by
``make schematic-rows`` (revision 66d5e03, on the clone of the check run,
2026-12-26). Both runs are given side by side in the following table.

.. include:: records/rows_side_by_side.rst

4.5 Logic
---------

The column logic's figures are given in the following table. The logic
bench reads 19 lines through the column model on the RTL and again on the
synthesised kit-cell netlist: dark and mid-scale lines, two lines near the
top of the range (codes 1003 and 1020 in the model), an over-range line,
offset trim at 14, 18 and 31, exposures of 0 and 255 us, lines back to back, a
start during a line, and a reset during the exposure and during the
conversion. It checks the phase of every output at every clock, and the
code, ``valid`` and ``over`` against the model's comparator as the
synchroniser samples it.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Value
   * - Logic bench failures, RTL and kit cells
     - none
     - 0, over 19 lines on each
   * - Outputs unknown after reset, RTL and kit cells
     - none
     - 0
   * - Worst setup slack, slow and fast
     - at least 0 ns
     - 28.25 ns (slow), 29.21 ns (fast)
   * - Worst hold slack, slow and fast
     - at least 0 ns
     - 0.634 ns (slow), 0.252 ns (fast)
   * - Routing, antenna and electrical violations
     - none
     - 0
   * - Flip-flops and clock gates, synthesised
     - at most 40 flip-flops
     - 36 and 2
   * - Routed cells and cell area
     - reported
     - 241 cells, 2516 um2
   * - Power at tt, activity of one conversion
     - reported
     - 7.03 uW, 5.81 uW of it the clock tree

The flow (``flow/``) runs the stock OpenROAD flow scripts on sky130hd with
the slow and fast libraries, at a 100 ns clock with 5 % derates early and
late. The routed design is then timed one corner at a time, at ss 100 C
1.60 V with the kit's maximum RC extraction, and at ff -40 C 1.95 V with
its minimum. The routed logic's power estimate (7.03 uW) is higher than
the kit-cell figure of the power bench (1.22 uW), because the flow's clock
tree runs every clock while the kit-cell netlist has no tree and its clock
pins are driven by an ideal source. With the routed figure in its place the
column's power during conversion would be about 24 uW at tt.


5. Production trim
==================

Both trim codes are static pins, chosen once for each column at
production test from measured outputs of the column itself. The procedure
is written in Python (``tuned_column/trim.py``) and runs in the trim bench,
which holds a dark pixel on its column line, as in a line read.

The bias code comes from the column current. The current is measured at
bias code 8, the mirror's gain follows from it (the main sink carries 85 %
of 2 uA and each code adds 2 %), and the nearest code is computed. That
code is measured, and where its error exceeds half a step the neighbour on
the far side of 2 uA is measured too. The code with the smaller error is
kept.

The offset is measured as a tester measures it, through the ramp path with
the clamp released. The clamp opens with a 30 mV pedestal, park falls 1 us
later, and the tester's ramp then falls at 2 mV/us. The offset is the ramp
level at which the comparator's output rises, less the clamped ramp level,
so it is referred to the ramp, and the window of -30 to +30 mV holds the
untrimmed offset. The offset is measured at code 16 and at code 24, which
give the step, and the code that cancels the offset is estimated from them.
A mismatch sample can leave almost no step where the largest bit turns, so
the search then walks from the estimate to the sign change of the offset,
measures the estimate's neighbours, and keeps the code of smallest offset.
On the check's 90 mismatch samples and three nominal runs it used 4 to 9
runs of the trim deck a column, and no offset lay beyond the span.

The trim's figures over the 30 mismatch samples of the check run are given
in the following table. The offset at code 16 is referred to the ramp.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset at code 16, nominal devices
     - -0.49 mV
     - -0.36 mV
     - -0.77 mV
   * - Offset at code 16, mean of the samples
     - -0.66 mV
     - -0.56 mV
     - -0.93 mV
   * - Offset at code 16, sigma of the samples
     - 2.94 mV
     - 2.93 mV
     - 2.99 mV
   * - Offset after trim, worst sample
     - 0.52 mV
     - 0.47 mV
     - 0.54 mV
   * - Offset codes chosen
     - 11 to 23
     - 11 to 24
     - 12 to 23
   * - Bias codes chosen
     - 5 to 8
     - 6 to 9
     - 5 to 7
   * - Bias error after trim, worst sample
     - 1.19 %
     - 1.10 %
     - 1.02 %

.. image:: plots/offset_samples.png
   :width: 70 %

The offset against every trim code on nominal devices was recorded by
``make trim-curve`` (doc/records/trim_curve.csv), with the drawn blocks
extracted, on revision 7c4ae0b. Its worst step lies 4.5, 4.9 and 0.9 % off
the mean step of 0.914, 0.891 and 0.960 mV at tt, ss_cold and ff_hot, and
each side of the span from code 16 holds at least 13.3 mV. ``make
trim-load`` records the comparator's outb load and decision delay at every
code at tt (doc/records/trim_load.csv).

.. image:: plots/trim_curve.png
   :width: 70 %


6. Transfer
===========

A transfer from light to code over every code is too long a record for
the transistors, so it comes from the real-number model (``model/``).
``make transfer`` fits the model at each corner by the model bench, on the
extracted pixel, trim array and comparator, then reads 4096 lines of 10 us
exposure from dark to past full scale through the column logic's RTL, with
the offset trim at the code that the model's own trim picks and with noise
off. Each mismatch sample is fitted the same way and reads one mid-scale
line with its noise. The run of revision 5fd9908 on 2026-12-25 took 50
minutes with three jobs, on a machine shared with the check's clean-clone
run and the other record runs, and its figures are given in the following
table. Light is the photodiode drop for a 5 fF node (photocurrent times
exposure over 5 fF). The extracted node is 6.16 fF, so one code is about
0.72 mV of that drop.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Light per code
     - 0.714 mV
     - 0.719 mV
     - 0.756 mV
   * - DNL, least and greatest
     - -0.23, +0.29 LSB
     - -0.21, +0.05 LSB
     - -0.27, +2.39 LSB
   * - INL from the end points, least and greatest
     - -4.84, +0.09 LSB
     - -1.18, +1.78 LSB
     - -52.4, +0.00 LSB
   * - Highest code read without ``over``
     - 1023
     - 1023
     - 972
   * - Mid-scale code, nominal devices
     - 554
     - 558
     - 556
   * - Mid-scale code over 30 samples, sigma and range
     - 1.36 LSB, 552 to 557
     - 1.51 LSB, 556 to 563
     - 1.49 LSB, 553 to 559

The sweep puts about four lines in a code, so each DNL figure carries up to
a quarter of an LSB from the sweep itself. At ff_hot a bright line is not
held until its decision, because the reset device's off current at 70 C
recharges the photodiode while the row stays selected through the
conversion (section 9). Lines near full scale fail there, and the top codes
are not reached. The model reaches code 972 there, while on the transistors
a line that stands 4 codes under full scale at the end of its exposure
reads 878 (section 9), so the model understates the loss. The residual
plotted below is taken from each corner's best-fit straight line of code
against light.

.. image:: plots/transfer.png
   :width: 70 %

7. Noise
========

ngspice has no periodic noise analysis, so the readout noise is an estimate
from .noise spectra at the line's operating points plus the sampled kT/C.
Three parts are added in power, each referred to the column line:

- the column line (pixel follower, select, sink and wire) seen through the
  double sampling, whose weight is that of two samples 112.4 us apart (the
  clamp opening to a full-scale decision after 10 us of exposure);
- the 2kT/C of the two clamp capacitors, divided by the square of the
  clamp's attenuation;
- the comparator's input-referred noise above the sampling rate of one
  line, divided by the square of the attenuation.

The clamp samples the column after the pixel's reset, so the photodiode's
kT/C from that reset is held on the photodiode and appears in both the
clamped level and the signal. It cancels in a line read as built. The
reset noise reported apart is the photodiode's kT/C in reset, carried to
the column by the follower's gain. It is what a read that sampled the
signal first and the level after the next reset second would add, as the
usual read of a 3T pixel does.

The noise contributions from the check run, on nominal devices, are given
in the following table and plot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Contribution, column-referred
     - tt
     - ss_cold
     - ff_hot
   * - Column line through the double sampling
     - 247 uV
     - 246 uV
     - 246 uV
   * - Clamp 2kT/C
     - 227 uV
     - 201 uV
     - 262 uV
   * - Comparator
     - 105 uV
     - 102 uV
     - 113 uV
   * - Readout noise, their sum in power
     - 351 uV
     - 333 uV
     - 377 uV
   * - Pixel reset noise, reported apart
     - 620 uV
     - 582 uV
     - 662 uV

.. image:: plots/noise.png
   :width: 70 %

8. Layout
=========

The pixel, the offset trim array and the comparator are drawn in Magic,
each by one script in ``layout/``, checked by DRC in both of the kit's
decks and by LVS against its schematic, and simulated as extracted
(capacitance only). The spacing of thin diffusion and taps from the
thick-oxide marker and tip implant of the pixel's follower (0.18 and
0.185 um), which neither deck holds, is checked by ``make thick-oxide``.
The comparator's pair and load are common-centroid rows with dummies at
both ends, and the trim units are interleaved around their common
centroid. The drawn blocks are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Area
     - Row in its own configuration (tt, ss_cold, ff_hot)
   * - pixel
     - 9.92 um2 (2.86 by 3.47 um)
     - swing 0.639, 0.562, 0.587 V (at least 0.3 V)
   * - offset_trim
     - 789.4 um2 (45.25 by 17.45 um)
     - trim span 13.38, 13.04, 14.01 mV (at least 12 mV)
   * - comparator
     - 2251.5 um2 (47.43 by 47.48 um)
     - decision delay 116.9, 70.2, 165.0 ns (at most 300 ns)

The comparator's own configuration loads it with the trim array's
schematic, and the trim array's with the comparator's schematic. In the
column both are extracted, so the column's decision delay is the larger.
The comparator grew from 42.2 by 41.6 um with the larger pair and load, the
capacitors and the park's transmission gate. The trim array's units are
0.5/8 um, and its two common-gate devices sit mirrored beside the summing
rails.

.. image:: plots/pixel.png
   :width: 30 %

.. image:: plots/offset_trim.png
   :width: 60 %

.. image:: plots/comparator.png
   :width: 60 %

9. Known limits
===============

The rows that are not met, or were measured outside the check, are given
in the following table. Each stays in ``signoff/pending``, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Best figure
     - Reason
   * - Reset off current at the window floor (at most 0.3 pA)
     - 4.24 pA at ff_hot; 12.24 pA at ff 1.62 V 70 C
     - The lvt reset device's subthreshold current at 70 C. A reset drain of
       0.70 and 0.75 V and a 1 um reset channel were tried and lost the
       swing window elsewhere. The model carries the leakage from its fit
       at each corner. A reset gate below ground, or an exposure limit at
       70 C, is the next step. At ff_hot lines near full scale lose up to
       139 LSB, because a bright line relaxes before its decision. In the
       convert bench of the check run the line that stands 4 codes under
       full scale at the end of its exposure reads 878 there. The same line
       loses 14 LSB at tt (code 1007), where its photodiode stands just
       below ground, and 10 LSB at sf 1.62 V 0 C in the crossings record.
   * - Mid-scale column drift over the conversion (at most 1 LSB)
     - 2.11 LSB at ff_hot; 2.05 and 2.04 LSB at the two ff crossings
     - The same leakage moves a mid-scale photodiode while the row stays
       selected during the conversion. The model carries the drift.
   * - Trip shift, dark to full scale, at the crossing ff 1.98 V 70 C with
       high passives (at most 0.5 mV)
     - 1.15 mV, gain code error +1.36 LSB
     - Found by the crossings record after the park became a transmission
       gate. It is met at the three corners of the check (at most 0.09
       mV) and at the other crossings. Not yet worked.
   * - Trim step at the crossing sf 1.62 V 0 C (0.80 to 1.0 mV)
     - 0.792 mV
     - The trim units' current falls with slow n devices at 0 C. Met at
       the corners of the check (at least 0.886 mV). Not yet worked.

The crossings record (doc/crossings.rst) runs each block's shortest bench
at ss 1.62 V 0 C with low passives, sf 1.62 V 0 C with high passives, ff
1.62 V 70 C and ff 1.98 V 70 C with high passives, on revision 5fd9908. The
power at ss_cold and ff_hot and the routed logic in the column's power bench
were not run in the check.
