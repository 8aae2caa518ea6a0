# Sign-off run time

The figures below come from one whole `.ci/run` on a fresh clone of commit f2ad980 (empty HOME, `env -i` with PATH and PDK_ROOT, `nproc` 8, eight signoff workers, nothing else running on the machine). It took 1623 s (27.1 minutes). `make -j8 test`, the pump's drawing and extraction and its own sign-off took about 1.5 minutes, the loop configuration's spec runs 1210 s and its faults 343 s. bash's `time` of the whole run gave 182.3 minutes of user CPU and 1.8 of system CPU. The run ended with SIGNOFF FAIL and exit status 1: every failed row was on the pending list, but the pump fault, now caught, still had a pending row, which signoff rejects. The next whole run, of 529134f with that row replaced, ended with SIGNOFF OPEN and exit status 0 in 1618 s and 183.5 minutes of user CPU, with every row's value the same. The whole runs of 82f9526, 8fd62f7 and bf9fa62 also gave every row's value the same, in 1523 s (171 minutes of user CPU), 1915 s (214.7 minutes) and 1650 s (188.0 minutes, the loop bench 20.3 to 20.8 minutes a corner). In the run of 8fd62f7 the loop bench's decks took, at tt, slow and fast: fit 5.50, 5.36 and 6.04 CPU minutes, settling run 8.30, 9.15 and 7.90, and the ten cycles 8.9, 8.7 and 9.2, and the model bench 12.2, 12.3 and 12.8 against 11.8, 11.5 and 11.4 here, 4 to 37 % more for the same decks, and the loop bench took 22.4 to 23.2 minutes a corner.

A bench's wall time below runs from the first to the last file that its run folder received, read from the folder after the run, so it leaves out a last step that writes nothing and is good to a few seconds. The start is counted from the start of `.ci/run`. The loop and model benches print their own CPU figures.

| Bench | ngspice processes at once | tt, wall (min) | slow, wall (min) | fast, wall (min) | Started after (min) |
|---|---|---|---|---|---|
| loop | up to 4 | 19.6 | 19.6 | 19.3 | 1.2 |
| model (own cpu_minutes) | up to 3 | 10.7 (11.8 CPU) | 10.6 (11.5 CPU) | 10.8 (11.4 CPU) | 1.2 |
| mmd | 1 | 12.4 | 12.0 | 8.3 | 1.1, 1.1 and 11.9 |
| vco | 1 | 3.9 | 4.6 | 3.9 | 11.9 to 13.2 |
| pfdcp | 1 | | 1.0 to 2.0 a sample, 10 samples | | 13.6 to 18.5 |
| pump | 1 | 1.3 | 1.2 | 1.4 | 18.7 to 19.5 |
| preset | 1 | 0.8 | 0.7 | 0.8 | 20.4 |
| lobuf | 1 | 0.2 | 0.2 | 0.2 | 20.0 |
| powerdown | 1 | 0.3 | 0.2 | 0.3 | 20.2 |

The loop bench's decks took, at tt, slow and fast: fit 5.25, 4.74 and 4.87 CPU minutes, settling run 6.07, 7.07 and 6.73, and the ten cycles 7.6, 7.2 and 7.3. Its wall time, 19.3 to 19.6 minutes a corner, is under the 30 minutes asked. The faults' part (the VCO bank fault at three corners, the pump fault's model bench at slow and the logic fault) took 343 s.

## Cores and load

The loop bench runs up to four ngspice processes at once (the band search alone, then the fit with the model's block decks one at a time, then the ten cycles and the divider delay beside them, then the settling runs beside the ten cycles), the model bench up to three (the two halves of the vco table with one other deck, then the gain points beside the loop filter's deck, then the divider delay), and every other bench one, while signoff counts one core a run.

The whole run of fac1a90 (2839 s, before the drawn pump and the preset selector) took 297 minutes of user CPU against 182 here, and its loop bench 33 to 35 minutes a corner, with the fit at 12.6 to 13.8 CPU minutes and the ten cycles at 15.3 to 15.8 against 4.7 to 5.3 and 7.2 to 7.6 here. The same decks have run at speeds up to four times apart on different days, so run times from different days do not compare, and only the run above stands for the present bench.

## What was cut, and what was kept

Against the run of 8a10f3e (3729 s, spec 2664 s, faults 1022 s), the changes were:

- the vco deck keeps its first operating point as the `.nodeset` of every later one, so the more than 200 operating points before its transients no longer fall back on gmin stepping: 366 s of CPU against 560 s at tt, with every figure within 0.01 MHz or the fourth digit (doc/vco.md). The vco bench, the model bench and the VCO bank fault all run this deck.
- the detector skew deck stops at 22 ns instead of 32 ns and steps at 4 ps instead of 2 ps, within 0.02 ps of the 2 ps skew at every corner, in about a third of the CPU (doc/pfd_pump.md). The model bench and the loop bench's block decks run it.
- the model's copies of the loop filter deck are given the channel's band and vint and leave out the search and the presets, whose figures the model does not read (doc/model.md); the deck on its own still runs both.
- the model bench runs the vco deck in three parts, two of them side by side (doc/model.md).
- the loop bench starts its block decks after the band search, one at a time, and the ten cycles as soon as the fit's settled start exists, and waits for both only before the steps that read them (doc/loop.md).

Nothing that a row or a check reads was dropped. Each circuit fault runs on the shortest bench that its slip fails. The VCO bank's MSB at twice its weight breaks the band table, which only the vco bench reads for a row (band_overlap), so the fault reruns that bench, now 5.3 to 6.2 minutes a corner against 8.2 to 10.7 before. The pump's second mirror at twice its units moves jitter at slow, a row of the model, and reruns the model bench at slow alone. The model's jitter moved a little with the vco table's parts, at slow from 1.276 to 1.306 ps (doc/model.md).

The two whole runs before 8a10f3e took 6476 s (b7fff04) and, for a clone whose loop bench stopped in its measurement step, about 2680 s to the end of the spec runs (f03ac29). A whole run of d93f28d, with the side decks of the loop bench at a lower priority, was stopped at 41 minutes, before the loop benches had finished.
