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
       ``tests/test_logic.py`` line with the comparator high at the start
   * - 1.5
     - Charge kicked back through the pair's gate-drain overlap onto the
       floating inn node moves the trip point by 1 to 3 mV, which a trim
       with the clamp closed never sees.
     - degrades margin, alike in every column
     - The trim measures the offset with the clamp released, through the
       ramp path, as in a line read.
     - trim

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
       ``hold_drift_lsb``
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
     - convert, over-range line; ``tests/test_logic.py``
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
