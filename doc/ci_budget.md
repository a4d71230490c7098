# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. `tests/run` prints the wall
time of every stage, and `.ci/run` prints the install time and the total.

## Measured

Both runs were `bash .ci/run` on a clean clone of the commit that added the differential
start-up hold, on this machine (8 cores). The second was pinned to two cores with
`taskset -c 0,1`, where `nproc` reports 2.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (apt-get update and install) | 3 s | 3 s |
| layout and gds (`make layout gds`) | 1 s | 1 s |
| tcltest (44 cases, with the trial and hold transients) | 132 s | 135 s |
| `signoff run signoff/delay_cell.toml` | 5 s | 4 s |
| `signoff run signoff/ring.toml` | 1 s | 0 s |
| total | 141 s | 143 s |

The tcltest stage takes about the same time on both, because its files run one after another and
most of their ngspice runs are single transients. In these runs the clone had no `../shared`
beside it, so signoff's lock check reported N/A and compared nothing. In CI the copy of the shared
folder is present and the check runs.

## Plan for the later steps

The plan counts about 100 core-minutes once the ring is signed off at ten corners: 40 to 50 for
the ring's corners, 12 for the tool's own verification, 10 for the delay cell, 20 for the faults
and 6 for mismatch. Even with both cores busy the whole time that is about 50 minutes of wall
time, which is over the 45 we plan for. The work will have to shrink before the ring lands, by
loading the models once per bench, starting searches from the prediction and keeping transients
to the counted periods, never by dropping corners. Each step measures the total again.
