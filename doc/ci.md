# CI

`.ci/run` installs what is missing, then runs `make`, `make test`,
`signoff run signoff/slice.toml` and `signoff run signoff/linebuf.toml`
whole, `make footprint` and `make confirm`, and prints signoff/pending. It exits non-zero when any step fails or the
sign-off ends in FAIL or ERROR.

## Measured time

| Date | Machine | Content | Time |
|---|---|---|---|
| 2026-12-23 | this machine, 8 cores, clean clone, empty HOME | input_pair drawn, every other cell pending | 11 s |
| 2026-12-23 | the same | every leaf drawn, sizing and pedestal reports, structure check, six fault entries | 120 s |
| 2026-12-23 | the same | slice and strip tiled, xschem netlists, LEF, thirteen fault entries, footprint check | 170 s |
| 2026-12-23 | this machine with the run pinned to 2 cores (taskset -c 0,1), clean clone, empty HOME | the same, with the report checks and second simulations | 197 s |
| 2026-12-23 | the same, commit 45cda98 | nine slice benches at three corners and the four crossing rows (31 ngspice runs, 208 s of the spec check), two tail faults and the NW.b fault (77 s of the faults check), confirmation tool | 376 s |
| 2026-12-23 | the same, commit 5ddabbd | offset over 40 mismatch samples (three rows on the offset bench and one on offset_track), noise with its 400-sample transient, droop, their confirming benches, the noise crossing, and the capacitor and pair faults: 964 s of the spec check and 858 s of the faults check, of which pair_widened repeats the 40 offset samples | 1897 s |
| 2026-12-23 | the same, commit 1387fac, while two other jobs ran on the machine's other cores | pedestal_driven and strip_read on the extracted strip (three corners each), clock drivers in edge_left: 2643 s of the spec check and 2513 s of the faults check | 5364 s |
| 2026-12-23 | the same, commit 1387fac, with one other job on the machine | the same: 2222 s of the spec check and 2647 s of the faults check | 5029 s |
| 2026-12-23 | this machine, `signoff run -j 3 signoff/linebuf.toml` alone at commit 2c063c6 | the line buffer configuration: bitcell_8t and bitcell_tile2x2 in DRC, LVS and extraction, six bitcell benches at three corners (18 ngspice runs) | 15 s |
| 2026-12-23 | this machine with the run pinned to 2 cores (taskset -c 0,1), clean clone, empty HOME, commit c3372d3 | the slice at 12 by 34.45 um (the turned-switch floor plan), the offset transient at a 20 ns print step, and the line buffer configuration with the 8T bitcell: 1131 s of the slice's spec check, 766 s of its faults check, 41 s of the line buffer sign-off | 2075 s |
| 2026-12-23 | the same, commit ab781c5 | the same, with the documents of this table: 1038 s of the slice's spec check | 1944 s |
| 2026-12-23 | the same, commit 802adcd | the same, after a review of the slice wiring | 1915 s |
| 2026-12-24 | the same, commit c62c437, while eight other jobs ran on the machine's other six cores | the line buffer drawn, with the short pattern at three corners and two supply ends and the rbl_opened fault (eight pattern runs): 1101 s of the slice's spec check, 684 s of its faults check, 523 s of the line buffer's spec check and 366 s of its faults check | 2795 s |
| 2026-12-24 | the same, commit 4f1b836, while up to six other jobs ran on the machine's other six cores | the same, with the line buffer's notes: 553 s of the line buffer's spec check and 380 s of its faults check | 2932 s |
| 2026-12-24 | two clean clones on this machine at once, pinned to cores 0 and 1 (commit 02a49c2) and 2 and 3 (commit 5037e61), empty HOME | the noise benches on the charge method (three input levels a run, and noise_check's two transients at tt) in place of the 400-sample transients, and signoff/slice_noise.toml: for 5037e61, 1316 s of the slice's spec check, 818 s of its faults check, 124 s of slice_noise's DRC and spec, 910 s of the line buffer's spec check and 701 s of its faults check | 3783 s and 3964 s |
| 2026-12-25 | this machine with the run pinned to 2 cores (taskset -c 0,1), clean clone, empty HOME, no other heavy job on the machine, commit 3ace181 | the 8/1.5 um pair, the crossing row pedestal_driven_ff_hot_low and the fault held_pad_low: 914 s of the slice's spec check, 493 s of its faults check, 44 s of slice_noise's spec, 584 s of the line buffer's spec check and 410 s of its faults check | 2590 s |

The two runs of 02a49c2 and 5037e61 shared the machine's memory and disk with
each other, and the line buffer's checks, which this change does not touch,
took 910 and 701 s against 553 and 380 s in the run of 4f1b836, so both are
over 60 minutes. A quiet run of either commit on two cores was not made. The
run of e9ad50d, quiet on two cores, took 2945 s, and this change adds
slice_noise (about 2 minutes) while the noise faults no longer run 400-sample
transients.

The row of commit 2c063c6 times the line buffer's sign-off alone. In the
run of commit c3372d3 it took 41 s on the two cores.

The budget is 60 minutes on a machine that may have only 2 cores. Every run
uses one ngspice thread, so the slice benches scale with the corner and sample
counts rather than with the core count. A transient of the slice with its
240-segment bus takes about 6 to 15 s on one thread, for 4 to 12 us
at a 5 ns print step.

## Over budget, and back

Two runs of commit 1387fac were over the 60 minutes. Single runs on this
machine then took about twice as long as on 2026-12-23 before commit
5ddabbd: one nominal offset run, alone on its core, took 44 s with signoff's
own steps, where the 40 samples of the 5ddabbd run had taken about 15 to 20 s
each. We have not found the cause. The strip benches added little of it:

| Bench or fault | Runs | Thread time in the spec or faults check of the second 1387fac run (s) |
|---|---|---|
| offset (40 samples, three corners) | 43 | 1671 |
| pair_widened (the 40 offset samples again) | 40 | 3660 |
| cap_unit_dropped (the noise row) | 4 | 1276 |
| noise_bias_1tohm (the noise row) | 4 | 1199 |
| noise | 4 | 594 |
| droop | 3 | 483 |
| strip_read | 3 | 254 |
| pedestal_driven | 3 | 103 |
| every other bench and crossing | 78 | 1197 |

The thread times are the differences between the write times of each run's
deck and log. In the last 12 minutes of that run the faults check ran one
ngspice process at a time, the remaining pair_widened samples one after
another, so the fault with the most samples sets the end of the run. The offset transient prints every 5 ns over 12 us, which also
caps ngspice's step at 5 ns. Scratch runs of the nominal offset deck at tt
(signoff sim with --samples 0, the deck's step edited in a scratch clone)
gave these figures:

| Print step (ns) | Time (s) | offset.vos_mv | offset.vos_abs_mv | offset.late_read_mv |
|---|---|---|---|---|
| 2 | 130 | -3.347 | 7.618 | 7.171 |
| 5 (the bench until commit 0289c6d) | 44 | -3.347 | 7.185 | 7.552 |
| 20 | 22 | -3.347 | 7.149 | 7.151 |

The held levels move by up to 0.4 mV with the step and not in one
direction, so 20 ns is no further from 2 ns than 5 ns is. The offset bench
prints every 20 ns from commit 0289c6d on (merged in c3372d3). In the CI
run of c3372d3 the confirmation tool found the per-sample offset within 0.46 mV of
its confirmation (tolerance 1 mV), and the whole of `.ci/run` took 2075 s on
two cores.

## Line buffer runs

The line buffer's sign-off simulates its extracted netlist (1404 devices,
parasitics "c", so capacitance only) in eight runs of the short pattern, each
of 65 cycles at 10 ns. The deck uses ngspice's KLU solver, which took a run at
tt from 285 to 178 s on one thread with the same figures.

| Run | Corner and conditions | CI run of c62c437 (s) | CI run of 4f1b836 (s) |
|---|---|---|---|
| pattern | tt | 171 | 201 |
| pattern | ss_hot | 182 | 213 |
| pattern | ff_cold | 184 | 181 |
| pattern_supply_ends_low | ss, -40 C, 1.08 V | 192 | 197 |
| pattern_supply_ends_high | ff, 85 C, 1.32 V | 163 | 164 |
| rbl_opened (pattern under the fault) | tt | 196 | 187 |
| rbl_opened | ss_hot | 202 | 197 |
| rbl_opened | ff_cold | 165 | 187 |

The times are the differences between the write times of each run's deck
and log. The eighteen bitcell runs take seconds. Both CI runs stayed under
50 minutes on two cores although the machine was loaded (2795 and 2932 s),
so the fault and the supply ends run on the full array. Its extraction is
already capacitance only. The margin is small: the second stage of the line
buffer adds registers, a decoder and a fault of its own, and will need a
trimmed array or fewer runs to stay inside the budget. The full pattern list (about 20 times the short form) and
the cycle-time sweep run outside CI.
