Design review
=============

Three reviewers read the plan against the specification, one on ordinary
operation, one at limits, errors and mode changes, and one against the
budgets. The design review of the plan merges their findings where two or
three found the same fault, and the architecture has been changed for each.
Numbers marked (probe) come from the reviewers' short ngspice runs of one
device or small circuit on the kit's models, with ideal sources and no
extraction. The other numbers are hand calculations.

Every leaf, the tiled slice and the strip are clean in DRC, LVS and
extraction under ``signoff run signoff/slice.toml``, and the settling,
supply, gain, pedestal, offset, noise and droop benches run on the
extracted slice. The last
column gives the test of each finding, or the part of the project that will
bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test and status
   * - R1
     - high
     - At 2.0 V input the 8/2 pair leaves 0.58 to 0.62 V for the tail
       (probe), but a cascoded tail needs 0.73 to 0.86 V with its margins.
       Its overdrive of 0.34 to 0.38 V was also above 10% of VDD.
     - A single 4/4 tail, 0.38 to 0.41 V above saturation at 2.0 V (probe),
       and a 2/8 load, with a 50 mV VDS margin. The cascoded mirror moves to
       the edge cell's bias turn-around.
     - Covered by ``tests/r1.test`` in ``make test``. The margin rule
       (``sizing/bias.tcl``) reads ngspice operating points of the
       schematic buffer at 0.5 and 2.0 V at the three binding corners and
       at ff, 85 C and 2.97 V. The first plan's cascoded tail fails (tail
       overdrive 10.3 to 12.2% of VDD, cascode VDS 25 to 36 mV, load
       overdrive 4.2 to 4.8%), and the single 4/4 tail with the 2/8 load
       passes with at least 160 mV of VDS margin. ``tests/bias.test``
       holds the cases just past each limit (4.9%, 10.1% and 49 mV).
   * - R2
     - high
     - A minimum transmission gate into 50 fF holds 17.0, 15.0 and 1.5 mV
       below the tracked level at 0.5, 1.25 and 2.0 V (probe). The held gain
       error is about +0.8%, and 5 of 40 offset samples pass 20 mV (probe).
     - The gain_error, offset and offset_each rows are taken on the held
       output. The sample switch is charge-balanced for a pedestal of 5 mV
       or less.
     - The ``tgate`` cell carries antiphase dummies on B, 0.22 um (NMOS)
       and 0.17 um (PMOS) wide after a sweep. ``sizing/pedestal.tcl``
       (doc/pedestal.md, built by ``make``) gives at most 3.0 mV at 0.5,
       1.25 and 2.0 V at the three corners on the schematic with the
       cap_array and the buffer, and fails the build above 5 mV. The
       2 mV stretch row is missed. On the extracted slice the pedestal
       bench gives 4.1 to 4.7 mV, under 5 mV, the held gain error is 0.40
       to 0.54%, and 3 sigma of the held offset is 7.5 mV
       (doc/column_slice.md).
   * - R3
     - high
     - With four 13.1 fF units and one dropped, noise at ss 85 C is 488 uV
       for a 120 fF load and 505 uV for 105 fF (probe). Catching the fault
       then depends on 15 fF of parasitics and trnoise scatter.
     - Two units of 25 fF. The fault case becomes about 511 uV at tt and
       547 to 561 uV at ss 85 C, with at least 250 held samples.
     - ``cap_array`` holds two 4.03 um cap_cmim units, 51.4 fF on TOP at
       typical after extraction (doc/cap_array.md). ``tools/structure.py``
       counts the units, and the layout-only fault entries
       cap_unit_dropped_layout (LVS) and cap_unit_dropped_structure are
       caught. The noise fault entry cap_unit_dropped is caught (R14 below).
   * - R4
     - high
     - One tiler procedure wrote both the slice layout and its schematic, so
       a buffer port swap landed in both views and LVS passed.
     - Schematics are drawn apart, with no shared code. Leaf netlists come
       from the Tcl netlist writer in ``sizing/``, and the slice and strip
       from xschem.
     - Leaf schematics come from ``sizing/netlist.tcl`` and the slice and
       strip from xschem (``xschem/``), apart from the tiler. The fault entry
       ports_swapped mirrors the input pair in the tiler's placement only,
       and signoff's LVS of column_slice catches it.
   * - R5
     - high
     - A 1280-device transient took 41.5 s for ten 10 ns cycles (probe). The
       full pattern list then needs about 50 minutes for three corners, and
       the read-bitline fault runs it again, against the 60-minute CI limit.
     - A CI short form of about 68 cycles, and the full list run before a
       release. C-only extraction or a trimmed array is used if it still
       does not fit.
     - Timing of the line buffer's spec run and of the whole CI run. Not
       built yet. It comes with the line buffer issues, not started.
   * - R6
     - medium
     - The load's gm is 0.70 of the pair's (probe), not 0.35, so 3 sigma is
       8.8 mV. A pair device widened by 10% moves the offset by -5.4 to
       -8.3 mV (probe), and neither offset row fails.
     - The offset budget is corrected in the architecture. The widened
       device becomes a listed miss with its measured figure.
     - The offset bench on the extracted slice gives sigma 2.50 mV over the
       40 fixed-seed samples at tt, 3 sigma 7.5 mV about a mean of
       -3.3 mV, and 12.0 mV in the worst sample. With device A drawn
       8.8 um in layout and schematic (pair_widened) the worst sample is
       18.45 mV, so offset_each does not fail, and the entry is a listed
       miss in signoff/pending. The layout-only variant is caught by LVS
       (pair_widened_layout) and by the structure check
       (pair_widened_structure).
   * - R7
     - medium
     - With the sample switch open, .noise floats the held node to 0.43 to
       0.44 V, and leakage noise from 1 Hz gives 759 uV at ss 85 C (probe).
       A droop confirmation from that point reads zero leakage.
     - The buffer's .noise is taken with its input held by a noiseless
       source at 1.25 V, and droop from the current of a source holding the
       node. The second round (R9) replaced the held input with a floating
       one on a noiseless 10 Gohm.
     - The noise bench biases the held node through 10 Gohm, and the node
       sits within 0.05 to 4 mV of 1.25 V. The droop confirmation holds the
       node at 0.5 and 2.0 V from a source and agrees with the droop bench
       within a factor of 1.02 to 1.13 (tools/confirm.tcl). The clamped
       node gives 286 uV of buffer noise at ss and 85 C against 344 uV
       floating (benches/noise_feedback.sp), so the held-input figure of
       this fix was low.
   * - R8
     - medium
     - At ss, -40 C and 2.97 V an NMOS-only row select has 1.4 Mohm at
       2.0 V, so the bus alone takes 840 ns (probe).
     - A transmission-gate row select in ``bus_segment``, as in the pixel of
       "Analog readout circuits for a filterless color CMOS image sensor"
       (section 2.2.2, Figure C.1).
     - ``bus_segment`` holds the minimum hv transmission gate and is clean
       in DRC, LVS and extraction (1.87 fF of COL load an off segment at
       tt, doc/bus_segment.md). Through 240 extracted segments the settling
       bench gives 470 ns at ss, -40 C and 2.97 V (settling_ss_cold_low).

Second review
-------------

A second reading of the plan raised five cases. Each was tried with the
shortest run that shows it, where a part exists to run it on.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Run and result
     - Answer
   * - 1
     - Clamping the held node in the buffer's .noise hides the feedback of
       the output onto the held node through the pair's gate capacitance.
     - Schematic buffer at ss, 85 C, into 100 fF: 371 uV clamped, 464 uV
       with the node floating on a noiseless 1 Tohm. About 553 uV with
       kT/C, so the case held.
     - The noise bench floats the node in band, and the band-limiting
       output MIM is sized from that figure (334 uV with 200 fF at the
       output in the same probe). On the extracted slice the buffer gives
       344 uV at ss and 85 C. The row noise_floating is folded into noise.
   * - 2
     - The benches keep RD closed while sampling, so coupling from OUT and
       RD onto the held node in a strip is never exercised.
     - Needs the tiled slice. Not run as a probe.
     - The late-read rows sample with RD open and OUT preset to the
       opposite end. gain_error_late_read is measured (0.41 to 0.54%, within
       0.01 percentage point of gain_error), and offset_late_read is 6.8
       to 7.6 mV.
   * - 3
     - A checkerboard pattern passes a decoder that ignores A1 to A3, and
       read-after-write order misses later corruption.
     - Line buffer not built. Not run.
     - The short form writes {i, ~i} to all words before reading, then the
       inverse. Row linebuf pattern_address, pending.
   * - 4
     - The shortest bench at a crossing cannot show the top of the input
       range failing.
     - Schematic buffer at ss, -40 C, 2.97 V: the margin rule passes at
       1.25 V and fails at 2.0 V (tail VDS 0.15 V, VDSAT 0.18 V). The case
       held.
     - Crossings run the settling and gain-error benches over 0.5 to 2.0 V.
       The four crossing rows pass. The margin rule is listed for
       ss_cold_low (R11 below).
   * - 5
     - Charge balancing depends on SMP and SMPB switching together, and
       nothing bounds their skew.
     - Schematic tgate at tt and 1.25 V: -24.8 mV with CKB rising 2 ns
       before CK falls, against -2.8 mV aligned, worse than no dummies at
       all. The case held.
     - SMPB is made from SMP in edge_left and driven from there. Rows
       clock_skew and pedestal_driven pass at every corner (R12 below).

Second round
------------

The second round reviewed the bench rules, the strip clocking, the area plan,
the line buffer and the CI budget after the slice was drawn. Its probes ran on
the netlists that ``signoff extract`` writes for column_slice, edge_left,
bus_segment and tgate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test and status
   * - R9
     - Biasing the floating held node through a noiseless 1 Tohm lets 0.34 pA
       of leakage at 85 C move it to 1.59 V, and its shot noise lifts the
       buffer's .noise from 344 to 639 uV at ss and 85 C (probe).
     - A noiseless 10 Gohm. The bench prints the resistor and the held
       node's operating point, and a shift over 10 mV voids the run.
     - The noise bench prints hold_gohm, hold_v and hold_shift_mv and
       leaves out its figure when the shift passes 10 mV. The shift is
       0.05 mV at tt and about 4 mV at 85 C, and the buffer gives 344 uV at
       ss and 85 C, as the probe did. The fault entry noise_bias_1tohm
       plants 1 Tohm, the node then moves 334 mV at ss_hot, and the run is
       voided, so spec:noise fails. With the floating node inside the
       noise row, noise_floating measured the same figure, so the two rows
       are folded into noise.
   * - R10
     - The extracted slice couples COL to the held node by 0.15 fF, so a
       sample reads 3.7 mV apart between a bus moving up and one moving
       down, and the gain error gains about -0.49% (probe).
     - Gain, offset and droop benches move COL to the other end after SMP
       falls. The pedestal is taken with COL held, and the coupling is its
       own figure, which the gain confirmation adds.
     - The gain, offset and droop benches move COL 100 ns after SMP falls
       and the pedestal bench holds it. The per-sample offset confirmation
       adds the coupling too. The coupling bench gives 0.0023 to 0.0028 V/V over
       the corners, the expected ratio of 0.15 fF to about 57 fF on the
       held node, and tools/confirm.tcl adds it to the gain confirmation.
   * - R11
     - At ss, -40 C and 2.97 V the tail leaves saturation above about 1.92 V
       input, while the track-mode gain error stays near 0.12% (probe), so
       the crossing's rows pass with the bias rule broken.
     - The margin rule runs at every crossing, and a crossing where it
       fails while the rows pass stays listed with the input range that
       it reaches.
     - The hand analysis runs the rule at four crossings (doc/sizing.md).
       At ss_cold_low it holds from 0.50 to 1.91 V, while
       settling_ss_cold_low and gain_error_ss_cold_low pass, so the
       crossing is listed in signoff/pending as
       crossings:margin:ss_cold_low. The other three crossings pass.
   * - R12
     - At 2.0 V a 1 ns lag of SMPB gives +4.5 mV at tt and +8.0 mV at ff and
       -40 C, and a 0.5 ns lead gives -13.9 mV at 0.5 V (probe).
     - SMPB rises 0 to 0.5 ns after SMP falls at every corner, from drivers
       sized for that window.
     - The drivers in edge_left make SMPB from the driven SMP rail.
       benches/pedestal_driven.sp clocks the extracted strip from SMP and
       measures the skew on its rails (row clock_skew, 0 to 0.5 ns) and the
       pedestal at 0.5 and 2.0 V (row pedestal_driven, 5 mV max): 0.228,
       0.295 and 0.166 ns, and 1.59, 1.77 and 1.39 mV, at tt, ss_hot and
       ff_cold (signoff run on commit 97207c0). benches/strip_read.sp reads
       all sixteen columns after one common sample (rows strip_gain_error
       and strip_offset).
   * - R13
     - The kit's deck traces n-well nets through transistor channels, so a
       1.0 um gap between the pair's well (CS) and the tail's well (VDD)
       passes NW.b1 in signoff's DRC.
     - The entry stays a 'tool:' row with the structure check standing in,
       and a second entry cuts the gap under the 0.62 um of NW.b.
     - well_spacing_cut stays a 'tool:' row, and
       well_spacing_cut_structure is caught by tools/structure.py. The new
       entry well_spacing_under_nwb (0.5 um) is caught by drc:column_slice.
   * - R14
     - With the band-limiting arrays the dropped sampling unit leaves noise
       about 20 uV over the limit at ss and 85 C and under it at tt, and
       unseeded trnoise scatters the figure by about 4.5%.
     - A seeded trrandom source and enough held samples for under 2%
       scatter. The faulted figure is measured on the drawn slice.
     - The noise bench takes 400 held samples from a seeded trrandom
       source, which puts the total within about 1.6% (one sigma), and a
       second run at tt (noise_repeat) gives the same figure to every digit.
       With one unit of the sampling array dropped in layout and schematic
       (cap_unit_dropped) noise reads 541, 581 and 493 uV at tt, ss_hot and
       ff_cold, so spec:noise fails and the fault is caught. It is further
       over the limit than the plan's estimate, because the hold gain of the
       pair's gate capacitance rises from 1.41 to 1.49 with both units to
       1.70 to 1.83 with one.
   * - R15
     - The pattern row, its fault and the supply ends with the slice's
       Monte Carlo and noise runs pass 60 minutes of CI.
     - The budget is counted in runs with measured times in doc/ci.md.
     - Comes with the line buffer. doc/ci.md holds the time of each CI run
       so far, now with the slice benches.
   * - R27
     - The sampled share counted only the switch's kT/C, so the strip read
       546 uV at ff, 85 C, 2.97 V, fast passives.
     - Charge-probe .noise in track; pair 8/1.5 um.
     - 497.6 uV there; 8/1.25 um raised the driven pedestal 15%.
