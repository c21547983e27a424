.. ===========================================================================
.. failures.rst       design failures met, with cause and fix
.. ===========================================================================

================================
Readout column: design failures
================================

1. Analog blocks
================

Each failure met on the transistor circuits is listed in the following table,
with its cause and the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - With outb parked until after the pedestal, the offset at code 16
       still moved with the corner (-9.2 mV at ss_cold, -24.1 mV at tt,
       -34.5 mV at ff_hot, beyond the trim window).
     - The park releases outb and outa in a common step, which the pair's
       gate-drain capacitance couples onto both floating inputs. The part
       that is not common grows with the pair's overdrive.
     - A neutraliser of nfet_01v8_lvt W 2.4 L 2, gate on one input and
       source and drain on the opposite drain, on each side. The offset at
       code 16 fell to -0.98, -0.43 and +0.22 mV. Fixed capacitors of 5 to
       15 fF tracked poorly across corners, because the MOS replica scales
       with the pair's overdrive and a linear capacitor does not.
   * - The trim step at code 16 fell outside 0.80 to 1.0 mV (0.945 mV at ss,
       0.79 mV at tt, 0.73 mV at ff) with trim units of 0.42/15.
     - A long unit saturates less firmly at the low outa and outb levels of
       ff 70 C, so its current and the step fall there.
     - Units of 0.42/7 give steps of 0.90 mV at tt, 0.91 to 0.92 mV at ss and
       0.95 to 0.96 mV at ff, and a span of 13.4 to 14.2 mV for 15 steps.
       The unit's own sigma rises to about 4 % against a budget of 2 %.
   * - The trim bench stopped on extracted blocks with "no device draw
       printed".
     - The mismatch fingerprint read devices of the comparator and the trim
       array by their schematic names, which extraction renumbers.
     - The fingerprint reads devices of the column bias and the clamp,
       which are never drawn.
   * - LVS of the drawn comparator refused its end dummies.
     - A dummy is dropped only when its drain, source and gate share one
       net, and the first dummies had drain and source on outa and gate on
       vss.
     - Every dummy of the pair and load rows has all three terminals on
       outa. Removing them from the extracted netlist moved the decision
       delay by less than 4 ns.
   * - The trim-span bench of the offset trim array stopped with "unknown
       subckt" on its first run.
     - The trim deck loads the comparator with the kit flip-flop, which the
       bench's cell list left out, so the netlist lacked it.
     - The bench lists sky130_fd_sc_hd__dfxtp_1 beside offset_trim. The span
       reads 13.63 mV at tt on the extracted array.
   * - nfet_01v8 of W 6.72 um, nf 16, L 4 um stopped ngspice with
       "Pclm is not positive".
     - ngspice picks the model bin by the total width and evaluates each
       finger, which falls outside that bin.
     - Every bias sink is built of identical 0.42/4 units repeated with
       ``mult``, so the mirror ratios are exact counts.
   * - Mirror ratios of the column bias were about 20 % off.
     - Legs of 0.64 um and a main sink of 27.2 um fell in different model
       bins.
     - As above, one unit size for every sink.
   * - nfet_01v8 of 0.42/20 stopped ngspice at ss.
     - The same parameter falls negative in that bin.
     - Trim units of 0.84/15.
   * - The first comparator netlist had the pfet drains and sources swapped.
     - The kit's pfet symbol has its source at the top pin, the reverse of
       the nfet symbol.
     - Labels swapped and the netlist read back device by device.
   * - The second stage gave a built-in offset of 1.8 to 2.7 mV.
     - A 1/0.5 pfet did not match the load's current density.
     - Second stage of 1/1, which leaves 0.0 to 0.2 mV.
   * - The offset trim step was 1.2 mV at ff_hot with 0.84/11 units.
     - The clamp attenuates the ramp more than the first budget assumed, so each
       unit is worth more at the ramp.
     - Units lengthened to 0.84/15.
   * - A reset device of L 1 um raised the reset leakage at ff_hot from
       2.8 to 9.7 pA.
     - Its larger gate overlap gives more feedthrough, which lowers the
       reset level and widens the window to a lower floor.
     - Reverted to L 0.5 um.
   * - With vrd at 0.70 or 0.75 V the linearity bench found no linear
       window at ss_cold or at ff 1.62 V 70 C.
     - The select leaves triode at the higher reset level.
     - vrd kept at 0.65 V. The reset leakage at ff_hot stays above its
       budget (see the pending list).
   * - A dark column drooped 0.26 mV/us in the convert bench.
     - ngspice's default gmin of 1 pS discharges the photodiode node at
       0.6 pA. The node's own junctions leak about 1 fA.
     - The transient benches of the whole column set gmin to 1e-14.
   * - At ff_hot an over-range line returned code 910 with ``over`` clear.
     - The line drives pd below ground, where the lvt reset device turns on
       and clamps it. After the strobe ends the device keeps conducting at
       70 C and pulls pd back up, and the column rose 120 mV during the
       conversion until it crossed the ramp.
     - The logic raises ``probe`` 3 clocks after the strobe falls, while
       the ramp stands beyond its full-scale end, and a line whose
       comparator does not answer ends as 1023 with ``over`` set.
   * - At ff_hot a mid-scale column drifted 2.3 LSB over the conversion.
     - The same reset device leaks into pd at 70 C with the strobe off.
     - Open, and listed in the pending list with the reset leakage.
   * - At ss_cold one of 30 samples was trimmed to 9.09 mV. Its offset
       stayed within 1.36 to 1.49 mV from code 13 to 17, so the search read
       a step of 0.52 mV and ran to code 1.
     - The park switch was a standard nfet of 0.42/0.15. With its source
       on the tail its threshold at ss_cold is 1.13 V against 0.96 V of
       gate drive, so it carried 30 to 50 nA and outb settled under the
       clamp at a level set by the trim code (0.75 to 1.22 V from code 8 to
       24). Its fall to the floor when the clamp opened reached inp through
       the neutraliser and inn through the pair's gate-drain capacitance by
       different amounts, which cancelled the trim over those codes.
     - The park switch and its dummy are nfet_01v8_lvt of the same size.
       On the schematic outb then sits within 30 mV of the tail under the
       clamp in every sample at ss_cold.
   * - With the lvt park, one of 30 samples at ff_hot was trimmed to
       10.6 mV.
     - Its trim array gave 0.63 mV at code 15 and 0.68 mV at code 16, a
       step of 0.05 mV where the largest bit turns (mismatch of the 16
       units against the other 15 and the fixed unit). The search refined
       its estimate on that local step and ran to code 4.
     - The search takes its estimate from the step over eight codes only,
       then walks to the sign change and keeps the smaller residual of the
       two codes either side of it and of the estimate's neighbours. The
       worst of 30 samples is then 0.60, 0.49 and 0.49 mV at tt, ss_cold and
       ff_hot.
   * - The drawn comparator read -1.47 mV at code 16 on nominal devices at
       tt, against -0.29 mV on its schematic.
     - Two causes. The schematic gave the pair and the load one finger of
       7 um, a different model bin from the two 3.5 um fingers drawn, with
       about 15 % less current at the same bias. The wiring also coupled inn
       0.22 fF more to outb than inp, and inp 0.24 fF more to outa than inn.
     - The schematic says nf 2 for the pair and the load. Plates on the
       neutraliser gates even out the coupling to outa and outb, and park
       runs in metal 2 clear of the inputs. On nominal devices the trim
       bench then reads -0.75 mV at tt and -0.91 mV at ss_cold with every
       block as schematic, and -1.05 and -0.97 mV with the pixel, the trim
       array and the comparator extracted. These figures precede the lvt
       park switch of the entry above.
   * - With the drawn comparator every transient of the column ran several
       times slower (the line conversion passed 30 minutes at tt).
     - Magic extracts the 300 bias units of 0.42/4 as 300 devices.
     - ``make merged`` merges units that share nets, model and size into one
       device with m, as the schematic's ``mult`` has them, and the
       configurations simulate that netlist. Groups of fewer than 10 units
       keep their own mismatch draws.
   * - Between lines the column fell to ground and the sink's gate was still
       recovering through its 100 kOhm filter at the next clamp.
     - While ``sel`` is low no pixel drives the line, so the sink leaves
       saturation and kicks its gate.
     - A pixel held in reset drives the line while ``sel`` is low (the dark
       keeper in the column top). The sink's gate now moves 1.1 uV in the
       last microsecond before the clamp opens at ff_hot.
   * - At the crossing ss 1.62 V 0 C with passives low, the mid-scale
       line's code error read 7.30 LSB against 6 (``make crossings``).
     - With the inputs clamped at 1.3 V, a dark line trips with outb at
       0.80 V and the tail at 0.67 V, so the weakly inverted pair has 0.14 V
       of drain-source voltage at 0 C, at the edge of saturation. Its trip
       point then moves with the input common mode, which falls with the
       signal: the gate difference at the trip moved 2.4 mV from the dark to
       the mid-scale line (gain bench, 5.53 LSB there). Three changes to the
       neutralisers were tried first, on the extracted comparator: without
       them, with L 0.5 um and with L 1 um the crossing read 2.48, 2.42 and
       2.32 LSB, but the offset at code 16 on nominal devices went to
       -26.1 mV at tt and past the test window at ff_hot, to -24.5 mV at
       ff_hot, and to -16.5 mV at ff_hot, beyond the 13 mV trim span.
     - The clamp reference is 1.25 V. The pair keeps 0.20 V at the dark
       line's trip, and the gate difference moves 1.44 mV from the dark to
       the mid-scale line (gain bench, 3.88 LSB). The crossing's convert
       bench reads 4.00 LSB, and the check's run 2.51, 3.00 and 1.07 LSB at
       tt, ss_cold and ff_hot. A reference of 1.2 V read 0.89 LSB there, but
       took full scale to about 0.75 V, below the plan's 0.8 V input range,
       and bent the trim curve at tt to a step 20.6 % off its mean at code
       8, against 18.6 % at 1.25 V.
   * - With outb parked at the tail, fixed cross-coupled capacitors of 8
       fF left -20.5 mV at code 16 and a trip error of 5 to 12 mV at tt and
       ff_hot, and 20 fF latched on the full-scale line.
     - M2 starts every line at zero drain-source voltage and releases about
       5 fC of channel charge onto inn as it saturates at the trip. A fixed
       capacitor large enough to cancel that charge closes a loop of
       positive feedback.
     - Park ties outb to outa, so both pair devices leave the park
       saturated at one drain voltage. The cross-coupled capacitors stay at
       the kit's smallest MIM (1 by 1 um) for the gate-drain kick alone.
   * - MOS neutralisers scaled to the larger pair (2.4/2 to 3.4/2.4) left
       -2 to -5 mV at code 16, a code error of -2 to -5 LSB at tt and a
       trip shift of 1.1 to 1.65 mV.
     - Their channel charge follows the pair's overdrive, while the kick
       follows outb's travel, which grows from dark to full scale.
     - As above.
   * - A pair of 7/2 gave a trim step of 0.767 mV at ss_cold, and one of
       8.4/2.4 a step of 1.050 mV at ff_hot.
     - The pair's gate capacitance against the clamp capacitors sets the
       attenuation, and its gm sets the step, so the step's window of 0.80
       to 1.0 mV bounds the pair's area.
     - lvt 7.7/2.2 in two fingers, 1.21 times the area, not the 1.5 times
       aimed at. The offset sigma still falls to 2.7 to 2.9 mV.
   * - The drawn comparator's trim step read 1.043 mV at ff_hot against
       0.967 mV on its schematic, and 1.0015 mV with the couplings exactly
       balanced.
     - The pair's drain straps ran beside their own gates, so inn coupled
       0.45 fF more to outb than inp did, and inp 0.53 fF more to outa than
       inn. That is Miller charge that the cross-coupled capacitors do not
       cancel.
     - A metal 4 plate over each rising metal 3 strap balances the
       couplings to within 0.08 fF, slightly over the pair's own: 0.995 mV
       extracted at ff_hot.
   * - Widening or shortening the trim array's common-gate devices (1/1 to
       4/1, 0.42/0.5, 1/0.5) raised the trim step at ss_cold by 0.3 to 1 %
       only.
     - The units lose current at the lower drain voltage below the common
       gates through channel-length modulation (about 10 % a volt), not
       through a knee that 80 mV more would clear.
     - Units of 0.5/8, whose current the kit gives 1.094 times that of
       0.42/7 at ss_cold and 0.965 times at ff_hot: step 0.858, 0.870 and
       0.937 mV at tt, ss_cold and ff_hot on the schematic.
   * - A second stage of lvt 3/1 to 5/1, to put the parked stage at its
       rail, moved the code error at sf 1.62 V 0 C to -1.0 to -2.04 LSB and
       the offset at code 16 to -1.1 to -1.7 mV, and the crowbar stayed at
       codes 18 and 19.
     - The parked comparator's stage sat off its rail at ff_hot because the
       lvt park switch, with 0.48 V of gate drive at outa's 1.50 V, holds
       outb to outa through about 1 MOhm, so a few units of trim imbalance
       lift outb past the second stage's trip. A stronger second stage
       moves that code by one or two.
     - A transmission gate for the park (an lvt pfet 2/0.35 beside the
       switch, from an inverter on park inside the comparator) holds outb
       within 2.6 mV of outa at every code and corner, and a pfet 0.42/0.15
       from the supply holds the stage high while parked, because the
       stage still sat 0.26 to 0.68 V below the supply with the gate alone
       and the output inverter drew 1.16 uA at ff_hot. The clamp current
       fell from 12.39 to 11.35 uA at ff_hot, and the span at ss_cold,
       which the code-dependent parked outb had cut to 11.41 mV, rose to
       13.04 mV.
   * - The drawn pixel's substrate tap stood 0.160 um, and the select
       device's diffusion 0.175 um, from the thick-oxide marker of the
       3.3 V follower, where diff/tap.23 asks 0.18 um; the check's DRC
       passed.
     - Magic draws the marker and the tip implant 0.185 um round the
       follower's diffusion, but spaces thin diffusion from that diffusion
       only: 0.36 um for n diffusion and 0.27 um for a p tap, which leave
       0.175 and 0.085 um to the marker. The kit's KLayout deck that the
       check runs holds no rule on the marker.
     - The tap's top edge moved down 25 nm, and the select device and
       column line 10 nm right, to 0.185 um from the marker and implant
       (hvntm.4 and .6a). ``make thick-oxide`` checks both spacings on
       every drawn block in ``make check``, and a test plants the old tap.

2. Benches and logic
====================

Each failure met in the benches, the logic and its co-simulation is listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - ngspice crashed (signal 11) at the start of the convert run.
     - A dac_bridge had 17 inputs and 16 outputs.
     - Equal vector widths on every bridge.
   * - The convert run at ff_hot aborted with "Too many iterations without
       convergence".
     - The ramp model's integrator node held only a capacitor and a current
       source, so its operating point was singular and the transient started
       from a poor fallback.
     - A 1 TOhm resistor to ground on that node (1 GOhm in the power bench),
       whose time constant leaves the ramp untouched.
   * - Line phases ran 30 % long and the last line fell off the run.
     - An adc_bridge with in_low below in_high passes an unknown state on
       the clock's edge, and Icarus counts both 0 to X and X to 1 as rising
       edges.
     - in_low and in_high both at vdd/2.
   * - The column moved up to 1.1 mV in the last microsecond before the
       clamp opened, on lines whose offset code left the comparator high
       under the clamp.
     - With both inputs clamped to vref the comparator rests at its trip
       point and its second stage toggles. Each edge kicks vbn through the
       gate-drain capacitance of the 2 uA sink, and vbn also set the column
       current.
     - The column sinks and the comparator's second-stage sink take vbn
       through 100 kOhm of high-resistance poly each. This took the movement
       from 1114 to 249 uV and lowered the readout noise at tt from 314 to
       273 uV. A 1.7 pF gate capacitor on the sink gates made it 320 uV and
       was removed, so the rest comes through the clamp capacitor and the
       follower into pd. Still open at 249 uV, and listed in the pending
       list. The bench changes trim codes 7 us before a line.
   * - The noise bench gave an attenuation of 3e5.
     - A 1 A probe current coupled through the shared bias and references
       into the other circuits of the deck.
     - Quiet references of their own for the probe circuits, every other
       AC source turned off, and a 1 fA probe.
   * - The leakage sweep read a linear 1 pA/V current.
     - The default gmin swamped the sub-pA off current.
     - gmin of 1e-16 for that DC sweep.
   * - The linearity window at tt ended at the last sample.
     - The 50 us record was too short.
     - The record runs to 80 us, so the window always ends on the circuit.
   * - The reset leakage read at the window's floor equalled the 100 pA
       photocurrent.
     - At tt and ff_hot the window runs below ground, where the reset device
       clamps pd.
     - The leakage is read at the converter's full scale when that comes
       first.
   * - In the decision deck a measure failed with "RHS invalid".
     - Vectors made in the DC plot are gone after the transient.
     - Levels passed as string variables, every measure checked, and
       ``quit 1`` on a failure.
   * - The trim stopped on one ff_hot sample because its offset at code 16
       differed by 10 uV between runs at two bias codes.
     - The bias code moves the column current and so the held column level,
       which the check took for a change of mismatch draw.
     - That check was removed. Every run of a sample is compared exactly on
       the threshold shifts of four devices instead.
   * - Yosys stopped on an instance named ``cell``.
     - It is a SystemVerilog keyword in the slang front end.
     - Renamed.
   * - ABC mapped to lpflow isolation cells.
     - They are in the kit's Liberty with ordinary functions.
     - ``-dont_use`` for lpflow and probe cells.
   * - The gate-level logic bench showed 61 failures.
     - Outputs were checked 1 ns after the clock while the kit's unit
       delays put them later.
     - Outputs checked 5 ns after the edge. The logic was not at fault.
   * - The kit-cell logic in the power bench lost its line sequence in some
       runs (the timer counting 0, 1, 2, 7, clamp never falling), more often
       at larger time steps.
     - Two causes were found. The timer and the line state sat behind two
       clock gates with unbalanced loads, a skew race at transistor level.
       ngspice's default truncation-error control also let flip-flop
       outputs flip while the gated clock was still at 0.6 V.
     - The timer and the line state share one gated clock, the second
       synchroniser stage samples on the falling edge, and the capture
       register loads the count alone. The power bench runs with trtol 1
       and guards the sequence before it prints a figure.
   * - The power bench took 28 of the check's 31 minutes.
     - The column and the kit-cell logic ran together at the 1 ns step that
       the logic needs, through reset, exposure and 300 clocks.
     - The column runs its line with the logic in d_cosim over the whole
       conversion, and the kit-cell logic runs alone over 41 clocks that
       hold the capture, as charge per clock. At tt the column line takes
       1.6 minutes and the logic window 9 minutes, in parallel.
   * - ``make power-whole`` and ``make trim-curve`` stopped at the bench's
       20 minutes.
     - The records run for hours, past the minutes that bound the check.
     - The records run through records/column.toml, which includes the
       check's configuration and stretches its time-outs eightfold. The
       trim curve is taken in two halves a corner.
   * - The power bench could not run the whole 1024-clock conversion.
     - The kit-cell logic costs about 23 s of simulation per microsecond at
       the step it needs, over an hour for the conversion.
     - The bench averages over the first 300 clocks of the conversion,
       which include the capture, and says so.

   * - The gain bench's first run stopped with "vector dark is not
       available" at every corner.
     - The deck named its two lines with a string loop variable and
       compared it in ``if``, which ngspice evaluates as vector names.
     - The loop runs over the column steps 0 and 0.21 V and keeps a numeric
       index, which picks the record names.
   * - Lines near the top of full scale read 1023 with ``over`` set. At tt
       the convert bench's lines aimed at codes 1000 and 1020 both did,
       31.9 LSB off their column step, in a run of the bench with the
       earlier logic and probe level.
     - The logic raised ``probe`` for one clock with the ramp at the
       full-scale end. A bright line leaves the comparator saturated, and
       one within 17 to 52 codes of full scale had too little overdrive to
       answer within that clock. No bench read a line near the top, and the
       model's DNL and INL were taken between the codes reached.
     - The probe stands 12 codes beyond full scale for four clocks. The
       convert bench reads lines aimed at codes 1000 and 1020 at every
       corner, the logic bench two lines near the top, and the transfer
       record gives the highest code read without ``over``.
   * - The first convert run with the shutter of the top lines reported a
       singular matrix at node dark, and its operating point fell back to
       a transient one.
     - The bench's held dark code and held column level were capacitors
       fed by gated current sources, with no DC path.
     - 1 TOhm to ground on both nodes, as on the ramp's integrator.
   * - The top line's column step read at the end of the probe was 1.8 mV
       short of its aim at tt, though the shutter had closed on the aim.
     - The 518 mV probe step couples through the clamp into the column,
       which was read while the ramp still stood at the probe level.
     - The step is read 10 ns before the probe starts.
   * - The datasheet and the README said that a line within the probe's 12
       codes beyond full scale never trips and ends at 1023 with ``over``
       set. In a review run of the column top at tt (pixel, comparator and
       trim array extracted, the logic acting, bias code 7, offset code 16,
       2 us exposure), a line 503.4 mV below dark at the probe answered it
       in 177 ns, relaxed to 493.4 mV and read 1010 with ``over`` clear. A
       line at 506.4 mV read 1014 with ``over`` clear.
     - The text held only for a column that holds through the conversion.
       A bright line's photodiode stands below ground, and the reset device
       recharges it once the strobe falls (datasheet, section 9), so the
       column rises until it crosses the ramp.
     - Datasheet section 3.1 and README section 4 state that condition, and
       that such a line can end below 1023 with ``over`` clear, at tt too.
   * - The clean-clone runs of .ci/run on revisions b38b393 and 223b380
       took 1977 s and 2121 s, over the 30 minutes that the check aims at.
       The run of 16d70d7, with the same benches, took 1639 s.
     - Every bench ran 20 to 30 % slower than in the 16d70d7 run, with
       nothing else on the machine. The convert bench, the longest (1190 s
       at ff_hot), starts only after the trim bench's 93 mismatch runs, at
       about 500 s: the check starts the benches in the order that the
       locked rows first name them. Listing convert first in the
       configuration did not change that order, and was reverted.
     - Open. The convert and power minutes went to 60 and 50, three times
       their longest corners of those runs. The run of 0763623 took 2251 s,
       its convert bench 1285 s at ff_hot, over a third of 60 minutes. The
       run of afd5b32 took 2128 s, its convert bench 1208 s at ff_hot and
       its power bench 1029 s, each just over a third of its minutes, and
       its benches 9168 s together. Splitting the convert bench's seven
       lines over two decks would shorten the check's longest path.
   * - The outb load read 2.3 fF at code 31 at 1 MHz, and 60 fF below
       100 kHz.
     - 1 MHz sits on the second stage's pole, and below 100 kHz the first
       stage's Miller gain multiplies the coupling to outa.
     - The trim_load bench reads outb's admittance at 30 MHz, where the
       node's own capacitance dominates.

3. Model and logic flow
=======================

Each failure met while the model, its bench and the logic's flow were
brought up is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The datasheet gave a bend of 24 LSB at the top of the range at
       ff_hot, where the convert bench's line 4 codes under full scale
       loses 139 LSB before its decision.
     - The figure came from the model's transfer on an earlier revision,
       and the model's fitted leakage understates the recharge of a
       photodiode driven near ground (it reaches code 972 there). No
       transistor bench read a line near full scale.
     - The datasheet gives the convert bench's loss at ff_hot and tt, and
       says that the top codes are not reached at ff_hot.
   * - The model bench's first fit of the trip shift read a common-mode
       gain of 0.118, and its comparator deck tripped at the ramp's step.
     - The photodiode node is 6.16 fF on the extracted pixel, not the
       bench's 5 fF, because the follower's gate and its wiring add about
       1.2 fF. With 5 fF, a photocurrent moved the model's photodiode 23 %
       further than the transistors'.
     - The capacitance is fitted from a 100 pA pulse of 1 us on the pixel
       deck, and a run that trips before the slow ramp fails.
   * - The model's offset trim moved the dark code the wrong way (code 19
       at trim 14 and 26 at trim 18, where the transistors read 28 and 21).
     - The comparator model added the offset to the overdrive with the
       wrong sign.
     - Sign corrected. tests/test_model.py compares dark codes at offsets
       of -2 and +2 mV, and the logic bench reads 30 and 23 at trim 14
       and 18.
   * - A trip exactly on a ramp step read one code off in the model's
       test.
     - The ramp's fall was summed clock by clock in floating point, so a
       step edge depended on rounding.
     - The ramp is computed from its step count, and the test's offsets
       lie between steps.
   * - The model's swing at ss_cold was 0.86 % off the transistors', and
       1.24 % with a cubic term.
     - The fit ran over the whole sweep, above the reset level too, where
       the follower's transfer bends the other way.
     - The fit runs below the reset level only: 0.26 % at ss_cold.
   * - The routed logic drew 63.6 uW at the flow's default activity, 22.8
       uW of it in the clock tree.
     - The tree builder used clkbuf_16 for the few flip-flops of the logic
       at 10 MHz.
     - CTS_BUF_LIST holds clkbuf_2 and clkbuf_4 only: 6.89 uW at a
       conversion's activity. clkbuf_1 and clkbuf_2 gave 6.38 uW but six
       delay buffers, and a zero delay-buffer derate still left three, so
       neither was taken.
   * - openroad crashed (signal 11) in the corner script.
     - sta::max_fanout_violation_count crashes this build of OpenROAD,
       with or without set_max_fanout.
     - The violators are counted from report_check_types instead.
   * - Over 30 mismatch samples at tt, the model's swing missed the
       transistors' by up to 2.55 %, and its bias step read -49.7 to
       +17.4 mV a code, while the nominal run agreed to 0.09 %.
     - The model was fitted on forced-photodiode pixels and compared with
       the transient of another pixel in another deck, and each instance
       carries its own mismatch draw. The bias step was taken between two
       such pixels.
     - One deck runs the transient on one pixel, then forces the
       photodiode of the same devices and sweeps it at bias codes 8 and 9.
       The swing error over the same 30 samples fell to 0.06 to 0.15 %,
       and the bias step to -0.70 to -0.91 mV a code.
