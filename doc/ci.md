# CI

`.ci/run` installs what is missing, then runs `make`, `make test`,
`signoff run signoff/slice.toml` whole, `make footprint` and `make confirm`,
and prints signoff/pending. It exits non-zero when any step fails or the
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

The budget is 60 minutes on a machine that may have only 2 cores. Every run
uses one ngspice thread, so the slice benches scale with the corner and sample
counts rather than with the core count. A transient of the slice with its
240-segment bus takes about 6 to 15 s on one thread, for 4 to 12 us
at a 5 ns print step).
