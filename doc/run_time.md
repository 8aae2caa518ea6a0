# Sign-off run time

The figures below come from one whole `.ci/run` on a fresh clone of commit fac1a90 (empty HOME, `env -i` with PATH and PDK_ROOT, `nproc` 8, eight signoff workers, nothing else running on the machine). It took 2839 s (47.3 minutes) and ended with SIGNOFF OPEN and exit status 0. `make -j8 test` and the lock check took about a minute, the spec runs 2115 s and the faults 669 s. bash's `time` of the whole run gave 297.2 minutes of user CPU and 2.2 of system CPU.

A bench's wall time runs from the first to the last sample that found one of its processes working in its run folder, and its start is counted from the start of `.ci/run`. Its CPU is the user and system time of those processes, read from /proc every 3 s during the run by a sampler outside the project, so a process shorter than 3 s can be missed. The model's own program (`lifsynth_model figures`) works in the project's root, so the sampler did not count it; for the model bench the table gives the bench's own cpu_minutes and wall_minutes, which count it, with the sampler's figures beside them. The logic and reset benches run no ngspice, and the sampler did not catch them in this run (0.2 minutes each in the run of 8a10f3e).

| Bench | ngspice processes at once | tt, wall / CPU (min) | slow, wall / CPU (min) | fast, wall / CPU (min) | Started after (min) |
|---|---|---|---|---|---|
| loop | up to 4 | 33.1 / 46.0 | 35.0 / 47.5 | 35.2 / 48.4 | 1 |
| model (own figures; sampler) | up to 3 | 16.8 / 16.7; 14.1 / 14.6 | 17.3 / 17.9; 14.9 / 16.1 | 17.3 / 17.3; 14.6 / 15.2 | 1 |
| mmd | 1 | 26.2 / 14.9 | 25.9 / 14.9 | 18.0 / 14.5 | 1, 1 and 18 |
| vco | 1 | 8.3 / 5.8 | 8.4 / 6.5 | 6.9 / 6.4 | 18, 18 and 27 |
| lobuf | 1 | 0.3 / 0.3 | 0.4 / 0.3 | 0.4 / 0.3 | 27 |
| powerdown | 1 | 0.8 / 0.6 | 0.8 / 0.6 | 0.6 / 0.5 | 27 to 28 |

The loop bench's wall time is its own loop_wall_min. Its decks took, at tt, slow and fast: band search 0.71, 0.89 and 0.99 CPU minutes, fit 12.64, 12.02 and 13.83, divider delay 1.91, 2.01 and 2.21, open settling run 0.23, 0.27 and 0.23, settling run 8.09, 10.28 and 8.41 (2.5, 3.5 and 2.5 µs), and the ten cycles 15.8, 15.3 and 15.6.

| Fault | Bench run | wall / CPU (min) | Started after (min) |
|---|---|---|---|
| vco_bank_msb_weight | vco at tt | 5.3 / 5.3 | 36.3 |
| vco_bank_msb_weight | vco at slow | 6.2 / 6.2 | 36.3 |
| vco_bank_msb_weight | vco at fast | 5.7 / 5.7 | 41.6 |
| pump_mirror_doubled | model at slow (own figures) | 6.9 / 14.0 | 36.3 |
| logic_last_trial_band | logic | not timed here (the sampler did not catch it) | in the faults' part, from 36.3 |

signoff ran two corners of the VCO bank fault at once and the third when one of them ended, so that fault sets the length of the faults' part.

A second whole run, of 89f5943 (the same benches with the loop filter deck's band bits, the vco deck's printing and the model bench's channel step written once each, and the loop filter deck beside the gain points), on a fresh clone in the same way, took 2683 s with exit status 0 and SIGNOFF OPEN: spec 1959 s, faults 676 s, 279.6 minutes of user CPU. Every row's value was the same as in the run of fac1a90. The loop bench took 31.0, 32.6 and 32.1 minutes at tt, slow and fast, and the VCO bank fault's corners 5.3, 6.7 and 5.5 minutes (the third started at 39.0), the pump fault's model bench 5.5 minutes of the sampler's wall time. The tables above stay those of the run of fac1a90.

## Cores and load

The loop bench runs up to four ngspice processes at once (the band search alone, then the fit with the model's block decks one at a time, then the ten cycles and the divider delay beside them, then the settling runs beside the ten cycles), the model bench up to three (the two halves of the vco table with one other deck, then the gain points beside the loop filter's deck, then the divider delay; in the run of fac1a90 the divider delay ran beside the loop filter's deck after the gain points), and every other bench one, while signoff counts one core a run. For the first 15 minutes the eight workers carried about 17 to 20 ngspice processes (a load average of 16 to 17), and over the whole spec part the benches' processes kept about 7.4 cores busy (259 CPU minutes in 35.3 minutes).

On this machine the load inflated a deck's CPU very little: the loop bench's fit, settling run and ten cycles at tt took 12.64, 8.09 and 15.8 CPU minutes in this run against 11.16, 8.21 and 15.2 in a `make loop` run of the same bench with nothing else running (doc/loop.md). The length of the run is therefore set by its work divided among the eight cores. The same decks took 1.7 to 4.6 times less CPU in the earlier runs of doc/loop.md and doc/model.md (the vco deck 333 s at tt there against 560 s here, the settling run 1.9 to 2.1 minutes against 8.2, the ten cycles 3.3 to 4.1 against 15.2), so run times from different days do not compare.

The loop bench's wall time, 33 to 35 minutes a corner, is over the 30 minutes asked (signoff/pending, loop_run_time). Its critical path is the band search, the fit and the settling runs, 22 to 24 CPU minutes (the divider delay runs beside the fit), with the ten cycles (about 17 CPU minutes from the fit's settled start) ending inside it. While 17 to 20 processes shared the eight cores its decks got about two thirds of a core each. A lower priority for the side decks was tried and made it worse (doc/failures.md).

## What was cut, and what was kept

Against the run of 8a10f3e (3729 s, spec 2664 s, faults 1022 s), the changes were:

- the vco deck keeps its first operating point as the `.nodeset` of every later one, so the more than 200 operating points before its transients no longer fall back on gmin stepping: 366 s of CPU against 560 s at tt, with every figure within 0.01 MHz or the fourth digit (doc/vco.md). The vco bench, the model bench and the VCO bank fault all run this deck.
- the detector skew deck stops at 22 ns instead of 32 ns and steps at 4 ps instead of 2 ps, within 0.02 ps of the 2 ps skew at every corner, in about a third of the CPU (doc/pfd_pump.md). The model bench and the loop bench's block decks run it.
- the model's copies of the loop filter deck are given the channel's band and vint and leave out the search and the presets, whose figures the model does not read (doc/model.md); the deck on its own still runs both.
- the model bench runs the vco deck in three parts, two of them side by side (doc/model.md).
- the loop bench starts its block decks after the band search, one at a time, and the ten cycles as soon as the fit's settled start exists, and waits for both only before the steps that read them (doc/loop.md).

Nothing that a row or a check reads was dropped. Each circuit fault runs on the shortest bench that its slip fails. The VCO bank's MSB at twice its weight breaks the band table, which only the vco bench reads for a row (band_overlap), so the fault reruns that bench, now 5.3 to 6.2 minutes a corner against 8.2 to 10.7 before. The pump's second mirror at twice its units moves jitter at slow, a row of the model, and reruns the model bench at slow alone. The model's jitter moved a little with the vco table's parts, at slow from 1.276 to 1.306 ps (doc/model.md).

The two whole runs before 8a10f3e took 6476 s (b7fff04) and, for a clone whose loop bench stopped in its measurement step, about 2680 s to the end of the spec runs (f03ac29). A whole run of d93f28d, with the side decks of the loop bench at a lower priority, was stopped at 41 minutes, before the loop benches had finished.
