.. ===========================================================================
.. crossings.rst      column figures at the corner crossings
.. ===========================================================================

=======================================
Readout column: corner crossings record
=======================================

1. Crossings
============

The signed-off corners move process, supply, temperature and passives
together (ss 1.62 V 0 C with high passives, ff 1.98 V 70 C with low
passives). The specification's ranges also allow each of them apart, so the
shortest bench of every block is run once more at three crossings, which are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Binds
   * - ``ss_cold_low``
     - ss
     - 1.62 V
     - 0 C
     - low
     - slow devices against fast passives
   * - ``ff_hot_low``
     - ff
     - 1.62 V
     - 70 C
     - nominal
     - select margin and leakage at low supply
   * - ``ff_hot_high``
     - ff
     - 1.98 V
     - 70 C
     - high
     - fast devices against slow passives

The crossings are a record and are not part of ``make signoff`` or CI.
Every row of ``signoff/crossings.toml`` is copied from ``signoff/column.toml``
at the same limit, without mismatch samples, so the trim is run on nominal
devices. The offset sigma rows need samples and are left out. The nominal
offset at code 16 is printed in their place.

2. Run
======

The figures below come from ``make crossings``, which runs each bench as::

   signoff sim signoff/crossings.toml BENCH --corner ss_cold_low,ff_hot_low,ff_hot_high \
       -j 3 --out build/crossings/BENCH

and leaves the signoff log of each bench in ``build/crossings/BENCH.log``.
The pixel, the offset trim array and the comparator are simulated as layouts
extracted by Magic (capacitance only), with the comparator's bias units
merged into two devices as in the column configuration. The column line,
the column bias, the clamp and the kit's inverter and flip-flop are
schematics, and the convert bench runs the column logic in Icarus through
d_cosim.

The wall time of each bench, with the three crossings running side by side
on a machine shared with other runs, is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Bench
     - Wall time
   * - linearity
     - 4 s
   * - decision
     - 45 s
   * - gain
     - 57 s
   * - trim
     - 54 s
   * - noise
     - 6 s
   * - convert
     - 10.8 min

3. Results
==========

The figures of the pixel on its column line (linearity bench) are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Linear swing (``swing_v``)
     - at least 0.3 V (0.4 V stretch)
     - 0.562 V
     - 0.558 V
     - 0.587 V
     - met
   * - Reset off current at the window floor (``reset_leak_pa``)
     - at most 0.3 pA
     - 0.011 pA
     - 12.24 pA
     - 4.23 pA
     - missed at both ff crossings

The comparator's figures (decision bench) are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Decision delay at 5 mV overdrive (``delay_ns``)
     - at most 300 ns
     - 125.7 ns
     - 143.8 ns
     - 203.9 ns
     - met
   * - Ramp level at the trip point (``trip_v``)
     - none
     - 0.3997 V
     - 0.4013 V
     - 0.4031 V
     - reported

The clamp and comparator alone (gain bench) find the ramp's trip point for
a dark line and for a column step of 0.21 V, and give the code error of
that step against the ramp's 0.5 mV code. Their figures are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Code error of the 0.21 V step, signed (``error_signed_lsb``)
     - none
     - +3.88 LSB
     - +0.62 LSB
     - -0.73 LSB
     - reported
   * - Column step at the decision (``step_mv``)
     - none
     - 208.51 mV
     - 208.91 mV
     - 208.73 mV
     - reported

The trim figures on nominal devices (trim bench) are given in the following
table. The offsets are referred to the ramp.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Bias code (``bias_code``)
     - none
     - 7
     - 6
     - 5
     - reported
   * - Bias error after trim (``bias_error_pct``)
     - at most 5 %
     - 0.56 %
     - 1.00 %
     - 0.53 %
     - met
   * - Offset at code 16 (``offset_untrimmed_mv``)
     - none
     - -2.951 mV
     - -2.740 mV
     - -0.342 mV
     - reported
   * - Offset code (``offset_code``)
     - none
     - 19
     - 19
     - 16
     - reported
   * - Offset after trim (``offset_trimmed_mv``)
     - at most 1 mV
     - 0.022 mV
     - 0.184 mV
     - 0.342 mV
     - met
   * - Step either side of code 16 (``step_at_zero_mv``)
     - 0.80 to 1.0 mV
     - 0.917 mV
     - 0.899 mV
     - 0.901 mV
     - met
   * - Probe step, codes 16 to 24 (``offset_step_mv``)
     - none
     - 0.969 mV
     - 0.966 mV
     - 0.914 mV
     - reported
   * - Simulations of the search (``runs``)
     - none
     - 8
     - 8
     - 5
     - reported

The noise figures, referred to the column line (noise bench), are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Readout noise (``readout_uv``)
     - at most 600 uV
     - 324.4 uV
     - 373.6 uV
     - 367.4 uV
     - met
   * - Column line part (``column_uv``)
     - none
     - 222.8 uV
     - 276.6 uV
     - 279.9 uV
     - reported
   * - Clamp part (``clamp_uv``)
     - none
     - 220.9 uV
     - 228.9 uV
     - 213.3 uV
     - reported
   * - Comparator part (``comparator_uv``)
     - none
     - 82.5 uV
     - 103.2 uV
     - 105.7 uV
     - reported
   * - Pixel reset noise (``reset_uv``)
     - none
     - 581.7 uV
     - 610.6 uV
     - 662.0 uV
     - reported
   * - Follower gain (``follower``)
     - none
     - 0.838
     - 0.781
     - 0.866
     - reported
   * - Clamp attenuation (``attenuation``)
     - none
     - 0.859
     - 0.878
     - 0.890
     - reported

The figures of the whole column over its five lines (convert bench) are
given in the following table. Codes are in LSB of 0.5 mV at the ramp.

.. list-table::
   :header-rows: 1
   :widths: 26 20 14 14 14 12

   * - Figure
     - Limit
     - ``ss_cold_low``
     - ``ff_hot_low``
     - ``ff_hot_high``
     - Status
   * - Code error of the mid-scale line (``code_error_lsb``)
     - at most 6 LSB
     - 4.00 LSB
     - 1.29 LSB
     - 1.25 LSB
     - met
   * - Dark code, trim code 16 (``code_dark``)
     - none
     - 28
     - 28
     - 23
     - reported
   * - Mid-scale code (``code_mid``)
     - none
     - 447
     - 434
     - 446
     - reported
   * - Dark code, trim code 14 (``code_dark_minus``)
     - 10 to 60
     - 31
     - 31
     - 26
     - met
   * - Dark code, trim code 18 (``code_dark_plus``)
     - 10 to 60
     - 24
     - 24
     - 19
     - met
   * - Over-range code (``code_over``)
     - 1023
     - 1023
     - 1023
     - 1023
     - met
   * - ``over`` on the over-range line (``over_flag``)
     - set (1)
     - 1
     - 1
     - 1
     - met
   * - ``over`` on the dark and mid-scale lines (``over_dark``, ``over_mid``)
     - none
     - 0, 0
     - 0, 0
     - 0, 0
     - reported
   * - Lines ending with ``valid`` (``valid_lines``)
     - 5 of 5
     - 5
     - 5
     - 5
     - met
   * - Column movement in the last microsecond before the clamp opens
       (``settle_uv``)
     - at most 100 uV
     - 1.3 uV
     - 11.9 uV
     - 14.5 uV
     - met
   * - Mid-scale column drift over the conversion (``hold_drift_lsb``)
     - at most 1 LSB
     - 0.08 LSB
     - 2.11 LSB
     - 2.13 LSB
     - missed at both ff crossings
   * - Sink gate movement in the same microsecond (``sink_settle_uv``)
     - none
     - 0.4 uV
     - 1.2 uV
     - 2.7 uV
     - reported
   * - Supply current with the clamp closed (``clamp_current_ua``)
     - at most 12 uA
     - 10.86 uA
     - 11.09 uA
     - 11.37 uA
     - met
   * - Dark column shift from clamp opening to conversion start
       (``dark_shift_uv``)
     - none
     - 54.7 uV
     - 212.6 uV
     - 229.2 uV
     - reported
   * - Column step of the mid-scale line at the decision (``step_mid_mv``)
     - none
     - 207.50 mV
     - 203.65 mV
     - 212.13 mV
     - reported
   * - Ramp step (``ramp_step_mv``)
     - none
     - 0.5 mV
     - 0.5 mV
     - 0.5 mV
     - reported

4. Misses
=========

Two rows miss at the crossings. The misses, with what the runs show of their
cause, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 50

   * - Row
     - Crossing
     - Figure
     - Observation
   * - ``reset_leakage`` (at most 0.3 pA)
     - ``ff_hot_low``, ``ff_hot_high``
     - 12.24 pA, 4.23 pA
     - The lvt reset device, with its gate at ground, leaks 7.4 pA at a
       photodiode level of 0 V and 37 pA at -50 mV at ff 70 C. Full scale
       brings the photodiode to -15 mV at 1.62 V and to +17 mV at 1.98 V,
       because the reset level is 17 mV lower (0.579 against 0.596 V) and
       the follower gain is lower at the low supply (0.781 against 0.866
       small-signal).
   * - ``column_hold`` (at most 1 LSB)
     - ``ff_hot_low``, ``ff_hot_high``
     - 2.11 LSB, 2.13 LSB
     - The same reset device leaks into the photodiode at 70 C during the
       conversion. The dark column also moves 213 and 229 uV between the
       clamp opening and the start of conversion, against 55 uV at
       ``ss_cold_low``.

5. Repaired at the crossings
============================

The first run of this record, with the clamp reference at 1.3 V, read a
code error of 7.30 LSB at ``ss_cold_low`` against 6 (dark to mid-scale code
step 422 against a column step of 207.35 mV, 414.7 LSB). The gain bench
was added to find its cause, and its figures are given in the following
table. The probes at the trip point come from a copy of the gain deck that
also reads outb, the tail and both gates there, run once at
``ss_cold_low``. The 1.3 V and 1.2 V columns come from the same benches run
on copies of the project that differ from this one only in the reference.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at ``ss_cold_low``
     - Reference 1.3 V
     - Reference 1.25 V
     - Reference 1.2 V
   * - Gain bench code error of the 0.21 V step
     - +5.53 LSB
     - +3.88 LSB
     - +2.24 LSB
   * - Pair drain-source voltage at the dark line's trip (outb less tail)
     - 0.136 V
     - 0.195 V
     - 0.259 V
   * - Gate difference at the trip, dark to mid-scale line
     - moves 2.40 mV
     - moves 1.44 mV
     - moves 0.28 mV
   * - Convert bench code error of the mid-scale line
     - 7.30 LSB
     - 4.00 LSB
     - 0.89 LSB

The weakly inverted pair sits at the edge of saturation at a dark line's
common mode with the reference at 1.3 V, so its trip point moves with the
common mode, which falls with the signal. The clamp reference is now
1.25 V (failure notes, section 1). The reference of 1.2 V gives the better
crossing, but takes full scale to about 0.75 V at the inputs, below the
plan's 0.8 V, and bent the offset against trim code at tt to a step 20.6 %
off its mean, against 20 %. The three changes to the neutralisers tried
before the cause was found are in the failure notes.
