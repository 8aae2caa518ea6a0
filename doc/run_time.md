# Sign-off run time

The figures below come from one whole `.ci/run` on a fresh clone of commit 8a10f3e (empty HOME, `nproc` 8, eight signoff workers, nothing else running on the machine). It took 3729 s and ended with SIGNOFF OPEN and exit status 0, about 2 minutes over the 60 minutes that CI must stay under. `make -j8 test` and the lock check took under a minute, the spec runs 2664 s and the faults 1022 s. bash's `time` of the whole run gave 355.6 minutes of user CPU and 2.5 of system CPU.

A bench's wall time runs from its command or deck file to the last file it wrote, and its start is counted from the first bench's. Its CPU is the user and system time of every process that worked in its run folder, read from /proc every 3 s during the run by a sampler outside the project, so a process shorter than 3 s can be missed (logic and reset show under 0.1 minute for that reason). The spec runs took 293.7 CPU minutes in all and the faults 49.5.

| Bench | ngspice processes at once | tt, wall / CPU (min) | slow, wall / CPU (min) | fast, wall / CPU (min) | Started after (min) |
|---|---|---|---|---|---|
| loop | up to 3 | 36.6 / 48.9 | 37.9 / 50.9 | 38.3 / 52.0 | 0 |
| model | 2 | 28.4 / 23.2 | 28.0 / 24.3 | 29.0 / 24.6 | 0 |
| mmd | 1 | 27.8 / 14.3 | 27.4 / 14.1 | 16.9 / 14.2 | 0, 0 and 27 |
| vco | 1 | 9.5 / 7.5 | 10.8 / 8.9 | 10.2 / 8.5 | 28 |
| lobuf | 1 | 0.5 / 0.3 | 0.3 / 0.3 | 0.4 / 0.3 | 29 to 30 |
| powerdown | 1 | 0.8 / 0.5 | 0.7 / 0.4 | 0.7 / 0.5 | 30 to 32 |
| logic | none (the model) | 0.2 | | | 32 |
| reset | none (Icarus) | 0.2 | | | 33 |

| Fault | Bench run | wall / CPU (min) | Started after (min) |
|---|---|---|---|
| logic_last_trial_band | logic | 1.2 | 44 |
| pump_mirror_doubled | model at slow | 13.7 / 21.9 | 44 |
| vco_bank_msb_weight | vco at tt | 8.2 / 8.1 | 44 |
| vco_bank_msb_weight | vco at slow | 10.7 / 10.7 | 44 |
| vco_bank_msb_weight | vco at fast | 8.8 / 8.7 | 53 |

The loop bench runs up to three ngspice processes (two of the model's block decks beside the band search and the fit's start, then the fit, the ten cycles and the divider delay, then the settling run beside the ten cycles), and the model bench two, while signoff counts one core a run. For the first 27 minutes the eight workers therefore carried about 17 ngspice processes. Under that load every deck takes three to four times the CPU it takes on a quiet machine: the loop bench took 49 to 52 CPU minutes a corner here against 16 on a quiet machine (doc/loop.md), the ten cycles 14.4 against 3.6 and the model bench 23 to 25 against 11 to 14 (doc/model.md). The eight cores then give the work of about four quiet ones, so CPU figures from this run and from quiet runs do not compare.

The loop bench's wall time was 36.6 to 38.3 minutes a corner, over the 30 minutes asked, although the same bench takes 7 to 8 minutes on a quiet machine. Two tails set the rest of the run. The ninth long run of the spec (mmd at fast) waits for a worker, so it started only when the model benches ended at 27 minutes and ran alone until 44 minutes. In the faults, the VCO bank fault's third corner started at 53 minutes, behind the other fault runs, and ended the run. Both are listed in signoff/pending (ci_run_time).

The previous whole run, of b7fff04 before the loop bench was reworked, lasted 6476 s.
