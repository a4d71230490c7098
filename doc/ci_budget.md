# CI budget

CI must finish within 60 minutes on 2 cores, and we plan for 45. `tests/run` prints the wall
time of every stage, and `.ci/run` prints the install time and the total.

## Measured

`bash .ci/run` on a clean clone of the commit that added the hand-model gate (this machine,
8 cores) took 424 s: install 3 s, layout and gds 1 s, fits 138 s, check-model 67 s, tcltest
(156 cases) 208 s, `signoff run signoff/delay_cell.toml` 6 s and `signoff run signoff/ring.toml`
1 s. The fits and the comparison of the gate each run in one Tcl process after their
simulations. Pinned to two cores with `taskset -c 0,1`, `make fits` took 177.9 s and `make
check-model` 130.0 s (`doc/characterisation.md`, `doc/model_check.md`).

The clean-clone run of the sizing commit took 487 s on this machine, with `make size` (61 s in
one Tcl process) and `make point` (one ngspice transient of the whole ring, 114 s) added. `make
verify` then adds 40 ngspice runs of the whole ring at the ten corners, 226 s of wall time on 8
workers and about 27 core-minutes, against the 12 core-minutes of the plan
(`andelay:verify_time`). On two cores that is about 14 minutes of the 45. Pushing by the
specification would add about 42 core-minutes more, so it stays outside CI
(`make verify-pushing`).

The clean-clone run of the commit that added `make verify` took 563 s on this machine (8 cores):
layout and gds 1 s, fits 74 s, check-model 35 s, size 50 s, point 87 s, verify 155 s, tcltest
(221 cases) 154 s, and the two signoff runs 4 s and 0 s. It has not been timed on two cores.

The clean-clone run of the review repairs (issue 12), pinned to two cores with `taskset -c 0,1`,
took 822 s: fits 87 s, check-model 84 s, size 37 s, point 62 s, verify 384 s, tcltest (240 cases)
157 s, and the two signoff runs 7 s and 0 s.

The regulated reference adds `make bias` (31 ngspice runs: the step of the bias loop at eleven
corners and the ring's power-up at ten corners and two supplies) and makes `make size` longer,
because every design's bias loop is solved at every corner it is judged at. The clean-clone run
of that commit (cce70bd), pinned to two cores, took 1244 s: fits 89 s, check-model 81 s, size
168 s, point 55 s, verify 368 s, bias 300 s (580 s of ngspice), tcltest (288 cases) 175 s and the
two signoff runs 4 s and 1 s. That is 21 of the 45 minutes we plan for.

The delay from the stage's transition (issue 14) makes `make size` far longer: every point of
the search integrates one stage to the ring's fixed point, and pushing and the jitter's
sensitivities add integrations. The resized ring's pair of eight fingers a side also makes every
ngspice run of the ring slower. The clean-clone run of commit 7bbfad7, pinned to two cores, passed
(338 passed, 0 failed) in 3207 s: fits 107 s, check-model 102 s, size 959 s, point 85 s, verify
557 s, bias 448 s, verify-designs 624 s, tcltest (328 cases) 312 s and the two signoff runs 8 s
and 1 s. For its last twelve minutes a second clean-clone run shared the machine on two other
cores. That is 53 of the 60 minutes allowed and over the 45 we plan for, so `make verify-designs`
runs outside CI (`andelay:verify_designs`). The clean-clone run of the next commit (b75a963,
the same code with `make verify-designs` out of CI), pinned to two cores with nothing else on
them, passed (337 passed, 0 failed) in 2812 s: fits 119 s, check-model 106 s, size 863 s, point
88 s, verify 580 s, bias 683 s, tcltest (328 cases) 362 s and the two signoff runs 6 s and 1 s.
That is 47 minutes, inside the 60 allowed but over the 45 we plan for, which was listed as
`andelay:ci_time`; `make size` is listed as `andelay:size_time`. The same stages varied between
the two runs (bias 448 and 683 s), so a single run's total is good to a few minutes.

With the pair in its own p-well (issue 15) the search takes about 21 minutes of one Tcl process,
so CI runs `make size`, which evaluates the committed sizes, and the search runs outside CI as
`make search` (`andelay:size_search`). The clean-clone run of commit bbd4bdb, pinned to two cores
with `taskset -c 0,1` and an empty HOME, passed (356 passed, 0 failed) in 2279 s: fits 128 s,
check-model 107 s, size 123 s, point 112 s, verify 707 s, bias 682 s, tcltest (347 cases) 410 s
and the two signoff runs 5 s and 1 s. That is 38 minutes, inside the 45 we plan for, so the row
`andelay:ci_time` is gone. `make verify` took 707 s against 580 s in the run of b75a963; the cause
was not looked into.

The static noise bench (issue 16) runs inside `signoff run signoff/delay_cell.toml`: about 35 s of
one core per corner on the extracted cell, ten corners for the rows and ten more in the copy that
plants the kT fault. The clean-clone run of commit cfc0421, pinned to two cores with `taskset -c
0,1` and an empty HOME, passed (404 passed, 0 failed) in 1470 s: fits 79 s, check-model 67 s, size
59 s, point 57 s, verify 325 s, bias 286 s, tcltest (395 cases) 271 s, signoff delay_cell 323 s
(spec 157 s, faults 166 s) and signoff ring 1 s. Verify and bias took less than half their time
in the run of bbd4bdb (707 and 682 s); nothing else ran on the machine this time, and the cause was
not looked into further. The run of commit 2c0e710 (the same bench, more tests) passed (416 passed,
0 failed) in 1512 s, with tcltest (407 cases) 264 s and signoff delay_cell 323 s.

The repairs of issue 20 add the sizes table's checks, `make size`'s listed misses, the `.noise`
check at `vbn` and `tests/scratch.test`, which runs eleven test files again from a copy of the
project (about 42 s). Three cases of `tests/size.test` evaluate a large design at every corner
through the command, about a minute each. The clean-clone run of commit b29365b, pinned to two
cores with an empty HOME, passed (476 passed, 0 failed) in 1754 s: fits 85 s, check-model 75 s,
size 61 s, point 56 s, verify 339 s, bias 320 s, tcltest (467 cases) 488 s, signoff delay_cell
328 s and signoff ring 0 s. That is 29 of the 45 minutes we plan for.

The jitter bench (issue 21) adds `make jitter-ci`: tt 27 °C with its parts and halved TS, and the
two corners of largest predicted jitter, about 860 core-seconds, and `tests/jitter_fault.test`,
which runs the bench once more on a copy with the PMOS fault (about a minute). The eleven corners
of `make jitter` cost 2681 core-seconds, about 22 minutes on two cores, so they run outside CI
(`andelay:jitter_corners`). The clean-clone run of commit ea7aa61, pinned to two cores with
`taskset -c 0,1` and an empty HOME, passed (520 passed, 0 failed) in 2246 s: fits 86 s,
check-model 74 s, size 68 s, point 58 s, verify 355 s, bias 293 s, jitter 451 s (833 s of
ngspice), tcltest (510 cases) 525 s, signoff delay_cell 333 s and signoff ring 1 s. That is 37 of
the 45 minutes we plan for.

The repairs of the jitter bench (issue 29) add four seeds at tt 27 °C at TS and at TS/2 to
`make jitter-ci`, a second fault copy and `tests/following.test`, and `tests/run` now runs the
tcltest files in two processes side by side, one for each core. The clean-clone run of commit
45f0734, pinned to two cores with `taskset -c 0,1` and an empty HOME, passed (563 passed,
0 failed) in 2190 s: fits 88 s, check-model 69 s, size 54 s, point 51 s, verify 375 s, bias
354 s, jitter 523 s (933 s of ngspice), tcltest (553 cases) 401 s, signoff delay_cell 270 s and
signoff ring 1 s. That is 37 of the 45 minutes we plan for.

The resize of issue 22 adds the vbp filter's resistor to every jitter run (a resistance deck per
corner and a source of its own), settles each noisy run 150 periods after the release instead of
30 (the filter's time constant is about 0.4 us), and adds `tests/filter.test`, the resistor cases
of `tests/jitter_bench.test` and the ngspice checks of the resized ring. The clean-clone run of
commit 67a6541, pinned to two cores with `taskset -c 0,1` and an empty HOME, passed (601 passed,
0 failed) in 3185 s: fits 107 s, check-model 86 s, size 61 s, point 70 s, verify 403 s, bias
359 s, jitter 1172 s (2123 s of ngspice), tcltest (591 cases) 722 s, signoff delay_cell 200 s and
signoff ring 1 s. That is 53 minutes, inside the 60 allowed but over the 45 we plan for, and it is
listed as `andelay:ci_time`. The jitter stage grew most (516 s before): its noisy runs are about
twice as long, and TS halved over four seeds alone costs about 500 core-seconds.

The hold on stages 1 and 2 (issue 35) adds the slow power-up to `make bias`: two 20 us ramps at
sf 0 °C that now start and run, with ngspice's step up to 10 ns while the ring is held. The
clean-clone run of commit 6ea1b40, pinned to two cores with `taskset -c 0,1` and an empty HOME,
passed (613 passed, 0 failed) in 6011 s: fits 163 s, check-model 116 s, size 114 s, point 120 s,
verify 763 s, bias 692 s (1338.7 s of ngspice), jitter 2019 s (3646 s of ngspice), tcltest (603
cases) 1614 s, signoff delay_cell 402 s and signoff ring 2 s. That is 100 minutes, over the 60
allowed, and it is listed as `andelay:ci_time`. The stages this issue did not touch took 1.3 to
2.2 times as long as in the run of 67a6541 (fits 163 against 107 s, verify 763 against 403 s for
the same 38 runs of a ring that is the same circuit once released, tcltest 1614 against 722 s),
so most of the growth is the machine's speed on the day; the slow power-up adds two runs of about
100 s of ngspice each at the speed seen earlier the same day.

## Plan for the later steps

The plan counts about 100 core-minutes once the ring is signed off at ten corners: 40 to 50 for
the ring's corners, 12 for the tool's own verification, 10 for the delay cell, 20 for the faults
and 6 for mismatch. Even with both cores busy the whole time that is about 50 minutes of wall
time, which is over the 45 we plan for. The work will have to shrink before the ring lands, by
loading the models once per bench, starting searches from the prediction and keeping transients
to the counted periods, never by dropping corners. Each step measures the total again.
