.. ===========================================================================
.. design_review.rst   review findings of the column plan
.. ===========================================================================

=====================================
Readout column: design review record
=====================================

1. Scope
========

The architecture of the column was read against the specification before
design work, three times by reads that had no part in writing it (ordinary
operation, limits and mode changes, budgets), and a second time later for
operating cases. Each finding below was worked as a concrete case. The table
keeps the failing case, its severity, the fix taken in the design or the
reason for none, and the bench or test that covers it. Bench names are those
of ``signoff/column.toml``.

2. Ordinary operation
=====================

The findings on a normal line read are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1.1
     - A 25 us settle looked short for a 0.7 pF column at 2 uA.
     - none
     - Refuted. The column slews at volts per microsecond, not millivolts.
       The 0.7 pF estimate, with the clamp capacitor on the column, is kept.
     - convert: ``settle_uv``, the column within 0.1 mV before the clamp
       opens
   * - 1.2
     - A ramp faster than the column's slew could cross a column that is
       still falling on bright lines.
     - none
     - Refuted by the same arithmetic.
     - convert, mid-scale line
   * - 1.3
     - A trim step under 0.8 mV and a 12 mV span can't both hold over
       temperature, and plain differential steering leaves code 16 half a
       step off zero.
     - blocks the offset row on some samples
     - Span at least 12.5 mV at ss_cold, step at most 1.0 mV at ff_hot, a
       fixed unit on one side so that code 16 is zero.
     - trim at every corner; ``tests/test_trim.py``
   * - 1.4
     - On a dark line the trimmed residual and the frozen clamp noise leave
       about half of the comparators high when conversion starts, and a
       level capture returns count 0 to 2.
     - blocks correct dark codes
     - The ramp steps up by a 10 mV pedestal as the clamp opens. The capture
       arms only after the synchronised output has been low inside
       conversion and latches the first rising edge.
     - convert: dark lines at trim codes on each side of zero offset;
       ``tests/test_logic.py`` line with the comparator high at the start;
       logic: the untrimmed dark line (trim 31), whose comparator is high
       as the conversion starts, must end over-range, and the planted
       ``arm_before_low`` slip reads code 1 there
   * - 1.5
     - Charge kicked back through the pair's gate-drain overlap onto the
       floating inn node moves the trip point by 1 to 3 mV, which a trim
       with the clamp closed never sees.
     - degrades margin, alike in every column
     - The trim measures the offset with the clamp released, through the
       ramp path, as in a line read. The model carries the shift as a gain
       term fitted at each corner.
     - trim; model: ``trip_shift_pct``, 0.61, 0.73 and 0.05 % at tt,
       ss_cold and ff_hot in the check run of e81c41d

3. Limits and mode changes
==========================

The findings at the edges of the operating range are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 2.1
     - At 70 C the off reset device leaks a few pA into the photodiode at the
       floor of the window, a sizeable share of the 30 pA that a full-scale
       100 us exposure needs.
     - degrades margin at long exposure
     - Reset channel 0.5 um long. Budget of 1 % of the full-scale
       photocurrent at the window's floor at ff_hot.
     - linearity: ``reset_leak_pa`` at every corner; convert:
       ``hold_drift_lsb``; model: the reset device's off current fitted at
       each corner
   * - 2.2
     - A 4/1 pair with a 2/1 lvt load gives about 9 mV offset sigma, so a
       sixth of the samples fall outside the trim span.
     - blocks the offset row and convergence
     - Pair and load sized from the kit's mismatch for at most 3 mV sigma.
     - trim, 30 samples at each corner, ``offset_sigma``
   * - 2.3
     - Successive approximation on the comparator's sign leaves up to a
       whole step, and mid-code DNL adds half a step.
     - blocks the offset row at 70 C
     - The code follows from the measured offset and step, and the residual
       is measured at that code and both neighbours, keeping the smallest.
     - trim; ``tests/test_trim.py`` with an offset 0.9 step above a code
       boundary
   * - 2.4
     - A pixel beyond full scale never crosses the ramp, and the capture
       register keeps an old value.
     - blocks correct codes for highlights
     - No edge by the end of conversion writes code 1023 and sets ``over``.
     - convert, over-range line; ``tests/test_logic.py``; logic,
       over-range line
   * - 2.5
     - The swing window started at vrd, before the 70 mV reset feedthrough,
       which left about 0.35 V at ss_cold.
     - degrades margin
     - vrd raised to about 0.65 V, the top budgeted after feedthrough and
       follower drop, the bias sink's saturation voltage kept near 0.1 V.
     - linearity at ss_cold

4. Budgets
==========

The findings on the budgets are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 3.1
     - The architecture's first device sizes give about 8 mV offset sigma. With the
       larger pair, the decision delay at ff_hot grows toward 320 ns.
     - blocks the offset row
     - As 2.2, with the delay recomputed on the larger pair.
     - trim; decision at ff_hot
   * - 3.2
     - The column logic was missing from the power budget, and a
       300-flip-flop sequencer alone would draw about 140 uW.
     - blocks the power row
     - At most 40 flip-flops, the capture register clock-gated, the power
       bench runs the logic as kit cells from its synthesised netlist.
     - power at tt; ``tests/test_logic.py`` flip-flop count
   * - 3.3
     - Trim step, span and residual do not close over temperature.
     - degrades margin
     - As 1.3. The 1 mV residual is split into half a step, DNL, and common
       mode and measurement.
     - trim
   * - 3.4
     - The swing window omitted the reset feedthrough.
     - degrades margin on the stretch row
     - As 2.5.
     - linearity
   * - 3.5
     - The column slew was written a thousand times low, so the long settle
       and the exposure floor were dead time.
     - minor
     - Settle cut to 2 us. The photocurrent alone sets the exposure.
     - convert: ``settle_uv``

No read found a showable fault in the bias trim, the noise total, or the CPU
time of the trim and convert runs.

5. Operating cases
==================

A later read of the architecture worked operating cases through it. Its findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 4.1
     - Nothing holds the pixel signal, so under steady light the column keeps
       falling through the 102.4 us conversion. At 12.5 pA into 5 fF it falls
       2.5 mV/us against the ramp's 5 mV/us, and a half-scale pixel ends as
       1023 with ``over`` set. The benches hid this by switching the light
       off after exposure, and no port or condition of use told the user.
     - blocks correct codes under steady light
     - The column logic drives a light strobe (``strobe``), asserted only in
       exposure, and darkness outside the strobe is a condition of use in
       the datasheet. The benches drive the photocurrent from ``strobe``.
     - convert: ``hold_drift_lsb`` and the mid-scale code error

6. Review of the first cut
==========================

The first cut was measured on a clean clone and in single benches at one
corner. Its findings, the repair taken at each cause and the run that covers
it are listed in the following table. Figures are from the schematic, with
the pixel and the trim array extracted, at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - 6.1
     - The kick of outb through the pair's gate-drain capacitance bent the
       offset against trim code from 0.83 to 1.83 mV a code and read the
       offset sigma as 6.6 mV.
     - Port ``park`` holds outb at the tail until 1 us into the exposure.
       A mirror-image neutraliser on each drain balances the common kick of
       the release. The park switch is an lvt device, because a standard
       one stays off at ss_cold and let one sample's trim curve go flat
       (failure notes, section 1).
     - trim: ``offset_sigma_limit`` (at most 4 mV, 30 samples, every corner)
       and ``trim_step`` (0.80 to 1.0 mV at code 16). With the comparator
       drawn and extracted and the park switch an lvt device, the check's
       run read an offset sigma of 3.57, 3.66 and 3.62 mV, a worst trimmed
       offset of 0.52, 0.51 and 0.57 mV, and a step of 0.840, 0.835 and
       0.946 mV at tt, ss_cold and ff_hot. The trim search walks to the sign
       change of the offset, because a mismatch sample can leave almost no
       step where the largest bit turns (tests/test_trim.py). ``make trim-curve`` records the offset
       against every code on nominal devices (doc/records/trim_curve.csv,
       generated). Its worst step lies 18.6, 12.1 and 10.8 % off the mean
       step of 0.925, 0.886 and 0.985 mV, within the 20 % asked.
   * - 6.2
     - A trimmed comparator rested at mid-rail under the clamp, and its
       output inverter drew 25.8 uA.
     - The park gives the comparator a defined low state while the clamp is
       closed.
     - convert: ``clamp_current`` (at most 12 uA). Measured 11.04 uA at tt,
       10.86 uA at ss_cold and 11.37 uA at ff_hot.
   * - 6.3
     - The column moved 0.28 mV in the last microsecond of the settle on a
       dark line, while the sink's gate recovered from a column that had
       collapsed between lines.
     - A pixel held in reset drives the line while ``sel`` is low (the dark
       keeper in the column top), so the line stays at its dark level
       between lines and the sink never leaves saturation.
     - convert: ``column_settled`` and the printed ``sink_settle_uv``, the
       sink gate's movement over the same microsecond. ``signoff sim
       signoff/column.toml convert`` read 2.2 uV of column movement at tt
       and 12.6 uV at ff_hot against 100 uV, with the sink's gate moving
       1.1 uV at ff_hot. The 12.6 uV at ff_hot is the photodiode's own
       leakage drift, not the sink.
   * - 6.4
     - At 70 C the off reset device recharged an over-exposed photodiode
       (code 911 with ``over`` clear at ff_hot), and a mid-scale one drifted
       2.1 LSB.
     - The logic raises ``probe`` for four clocks 3 clocks after the strobe
       falls, while the ramp stands 12 codes beyond its full-scale end. A
       line whose comparator does not answer the probe ends as 1023 with
       ``over`` set.
     - convert: ``over_range_flag`` and ``over_range_code``, met at tt,
       ss_cold and ff_hot. ``column_hold`` reads 2.11 LSB at ff_hot and stays
       in the pending list with ``reset_leakage``.
   * - 6.5
     - The decision bench drove the comparator from ideal sources, the trim
       bench held the column at 0.5 V, and the convert bench's operating
       point had no defined start.
     - The decision bench drives the comparator through the released
       clamp, and the trim bench puts a dark pixel and its column line on
       the column (0.708 V at tt). The convert bench starts the comparator
       inputs at vref with ``.ic``.
     - decision: ``delay_ns`` 169, 121 and 214 ns at tt, ss_cold and
       ff_hot in the check's run, with the comparator and the trim array
       extracted. In the comparator's own configuration, with the trim
       array's schematic on outa and outb, the extracted comparator reads
       100.9, 76.4 and 125.5 ns. trim at every corner.
   * - 6.6
     - The trim command stopped an ngspice run after 120 s.
     - The time-out was removed. The bench's own minutes in the
       configuration bound the run.
     - tests/test_trim.py
   * - 6.7
     - The check took 31 minutes, 28 of them in the power bench.
     - The power bench runs the column line with its logic in d_cosim and
       the kit-cell logic alone over a window that holds the capture, as
       charge per clock. ``make power-whole`` runs the kit-cell logic over
       the whole conversion.
     - power: ``power_uw`` 18.38 uW at tt in the clean-clone run of
       revision 3021d1e (column 17.14 uW, logic 67.9 fC a clock or 1.22
       uW). ``make power-whole`` gave 40.7 fC a clock over the 1029 clocks
       of the conversion, on an earlier revision. tests/test_power.py
   * - 6.8
     - The drawn comparator read -1.47 mV at code 16 on nominal devices at
       tt, 1.2 mV from its schematic, a systematic part that the trim span
       would carry in every column.
     - The schematic gives the pair and the load two fingers, as drawn, so
       both sit in the same model bin, and the wiring of inp and inn to
       outa, outb and park was evened out (failure notes, section 1).
     - trim on nominal devices (``--samples 0``): -0.75 and -0.91 mV at tt
       and ss_cold with every block as schematic, -1.05 and -0.97 mV with
       the drawn blocks extracted, before the park switch became an lvt
       device. The lvt switch adds about -1.8 mV at ss_cold on the
       schematic, which the trim takes up.
   * - 6.9
     - With the drawn comparator extracted, the line conversion passed 30
       minutes at tt.
     - ``make merged`` joins the 300 extracted bias units into two devices
       with m, as the schematic has them.
     - tests/test_units.py. The conversion at tt took 12 minutes on a
       loaded machine with the merged netlist.
   * - 6.10
     - At ss_cold one mismatch sample's offset stayed flat from code 13 to
       17 and was trimmed to 9.09 mV.
     - The park switch became an lvt device, because the standard one does
       not turn on at ss_cold and leaves outb at a level that follows the
       trim code (failure notes, section 1).
     - trim at ss_cold, 30 samples: worst 0.49 mV in the check's run.
   * - 6.11
     - At the crossing ss 1.62 V 0 C with passives low, the code error of
       the mid-scale line reads 7.30 LSB against 6, and the reset leakage
       and column hold miss at both ff crossings.
     - The code error came from the input pair, which at a 1.3 V clamp
       reference had 0.14 V of drain-source voltage at a dark line's trip
       there, so its trip point moved with the common mode. The clamp
       reference is 1.25 V (failure notes, section 1). The leakage is the
       reset device's, as at ff_hot, and the two leakage rows stand in the
       pending list.
     - ``make crossings`` (doc/crossings.rst), whose gain bench gives the
       code error of the clamp and comparator alone, and the convert bench
       at every corner in the check.

7. Review of the drawn core
===========================

The drawn core (pixel, trim array and comparator extracted) was measured on
a clean clone, in single benches and at a fifth corner, sf 1.62 V 0 C with
high passives. Its findings, the repair taken at each cause and the run that
covers it are listed in the following table. Before-figures are from
revision 50a40dc, after-figures from the clean-clone run of revision
9e1f17c, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Repair
     - Covered by
   * - 7.1
     - In a clean clone under a path with capitals and an empty HOME, the
       power bench printed no result and the column configuration ended in
       ERROR. ngspice lowercases a deck's text, quoted paths too, so the
       absolute path of the Icarus image in the d_cosim line named a file
       that does not exist. The trim deck's .include lines had the same
       fault.
     - Every deck that the project composes (power, trim, model) links
       the files it reads into its run folder under lowercase names and
       reads them by those names (tuned_column/deck.py).
     - tests/test_deck.py composes each deck under a root with capitals and
       checks that every path ngspice reads, lowercased, names a file. The
       clean-clone run of .ci/run named in the README ran under
       /tmp/Checkout/Main.
   * - 7.2
     - The merged tail and sink units carried m=200 and m=100 without
       mult, so a mismatch run drew each at one unit's threshold sigma, 14
       and 10 times too large.
     - The merged device carries mult=N as well as m=N, as the schematic
       does.
     - tests/test_units.py. Over 30 samples on the comparator as drawn
       before the revision, the offset sigma read 3.567, 3.663 and 3.620 mV
       at tt, ss_cold and ff_hot before the repair and 3.560, 3.662 and
       3.589 mV after it. The tail and the sink are common to both sides,
       so their error moves the offset little. The spread of the trim step
       over the samples fell from 0.066 to 0.017 mV sigma.
   * - 7.3
     - The mid-scale drift was read on the clock edge where convert falls
       and sel falls with it, so it caught the keeper lifting the line:
       50.8 LSB and, on a rerun, 10.3 LSB at sf 1.62 V 0 C, while the line
       had moved 0.03 mV 20 ns earlier.
     - The convert bench reads the end of the drift 1022 clocks after
       convert rises, two clocks before the edge, at the clock phase of its
       start, and stops if convert does not fall within three clocks of
       that reading.
     - convert: ``hold_drift_lsb`` 0.064 LSB at sf 1.62 V 0 C (signoff sim
       at that corner on the comparator as drawn before the revision),
       and ``column_hold`` at every corner and crossing in the runs named.
   * - 7.4
     - The trim array's unit nodes hung on outb through the on switches, so
       the decision delay followed the trim code (84 to 169 ns at tt), and
       the rows tested code 16 only.
     - Each side's switches join one summing node, which reaches outa or
       outb through one common-gate lvt device 0.42/1 with its gate on
       outa. C(outb) then moves 0.6 % over the 32 codes (30.25 to 30.43 fF
       with the comparator and the trim array extracted, at tt, in ``make
       trim-load``) against 15.3 % before, measured at 30 MHz.
       The couplings between unit buses, not C(outb) alone, had set most
       of the old spread.
     - decision: ``decision_delay_worst``, a row of the design's own at
       300 ns on the slowest code of the sweep (code 10; the largest load,
       code 0, is 0.6 % above the least), at every corner and crossing.
       The check's run read 174, 81 and 254 ns there, and 150, 78 and 216
       ns at code 16, at tt, ss_cold and ff_hot. ``make trim-load`` records C(outb) and the delay at
       every code (doc/records/trim_load.csv).
   * - 7.5
     - At sf 1.62 V 0 C the mid-scale code was 8.27 LSB off (limit 6), and
       the gain bench's 0.21 V step read +6.24 LSB. The pair had about
       0.10 V of drain-source voltage at a dark line's trip.
     - The load (lvt 14/4) and the second stage (lvt 2.5/1) were widened
       together, which lifts outa and outb at the trip by about 60 mV.
     - gain: ``pair_headroom`` (at least 0.15 V over trim codes 0, 16 and
       31), ``gain_code_error`` (within 2 LSB) and ``trip_shift`` (at most
       0.5 mV at the gates, dark to full scale), rows of the design's own
       at every corner and crossing. sf_cold_low joins the crossings
       (doc/crossings.rst), where the convert bench's code error is held to
       the specification's 6 LSB.
   * - 7.6
     - Over 30 other seeds at ss_cold the offset at code 16 was -2.0 mV on
       average with a sigma of 3.95 mV, against about 13.4 mV a side of
       span, so the span reached 2.9 sigma on one side. outb leaving its
       floor at the park's release kicked the inputs apart by 4.6 to
       5.3 mV at the gates.
     - The park ties outb to outa instead of the tail, through a
       transmission gate (the lvt switch and an lvt pfet 2/0.35 driven by an
       inverter inside the comparator), and a pfet holds the second stage
       high while parked. Both pair devices are then saturated at the same
       drain voltage when park falls, and the release kicks nothing apart. The MOS neutralisers gave way to
       two cross-coupled MIM capacitors of 1 by 1 um (inp to outb, inn to
       outa), balanced in the layout against the drain straps. The pair
       grew to lvt 7.7/2.2, area 1.21 times, which the trim step's window
       allows, and the load to 14/4, area 2 times.
     - trim: ``offset_nominal`` (within 1 mV at code 16) and
       ``offset_sigma_limit`` (at most 3.3 mV over 30 samples), at every
       corner, and ``offset_nominal`` at every crossing. The check's run
       read -0.49, -0.36 and -0.77 mV at code 16, a sigma of 2.94, 2.93
       and 2.99 mV, and a worst trimmed offset of 0.52, 0.47 and 0.54 mV at
       tt, ss_cold and ff_hot, so 3.5 sigma plus the nominal offset (11.2
       mV at the worst) lies inside each side of the span (at least 13.3
       mV in ``make trim-curve``).
   * - 7.7
     - The comparator and the trim array were drawn for the earlier
       circuits.
     - Both were redrawn: the pair and load common-centroid rows with
       dummies, the capacitors mirrored, and the trim units around their
       centroid with the two common-gate devices mirrored beside the
       summing rails.
     - The comparator and offset_trim configurations (DRC, LVS,
       extraction and their rows) and the fault ``load_row_mirrored``.
   * - 7.8
     - Lines aimed at codes 1000 and 1020 read 1023 with ``over`` set
       after a one-clock probe at full scale.
     - Probe 12 codes beyond full scale, four clocks long.
     - convert: ``top_code_error``, ``top_in_range``, clean-clone run of
       revision 3021d1e.
   * - 7.9
     - The datasheet said a line within the 12 probe codes ends at 1023
       with ``over`` set; relaxing, it ends below, ``over`` clear.
     - Datasheet 3.1 states the condition.
     - No row; a review run at tt read 1010 (Design failures, section 2).
   * - 7.10
     - The pixel's tap stood 0.160 um, and the select diffusion 0.175 um,
       from the follower's thick-oxide marker, under the 0.18 um of
       diff/tap.23; the check's DRC passed.
     - Both moved to 0.185 um; ``make thick-oxide`` checks the spacing.
     - ``make thick-oxide``, clean-clone run of revision 66d5e03; test
       ``test_planted_tap_spacing_is_found``.
