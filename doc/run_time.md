# Sign-off run time

The figures below come from one whole `.ci/run` on a fresh clone of commit 14f17ad (empty HOME, eight cores, eight signoff workers), which took 6969 s: `make test` and the lock check a few minutes, the spec runs 5360 s and the faults 1338 s. During its first hour the machine also ran the whole transistor loop and the crossings run (three more ngspice processes), so every bench ran somewhat slower than on a quiet machine. A bench's wall time runs from its command file to the last file it wrote. Every bench is one process except the loop bench, whose CPU is given from its decks' own counts.

| Bench | tt (min) | slow (min) | fast (min) | Started after (min) |
|---|---|---|---|---|
| vco | 19.5 | 22.9 | 22.5 | 0 |
| mmd | 30.1 | 30.4 | 33.3 | 0 |
| lobuf | 0.6 | 0.6 | 0.6 | 0 |
| powerdown | 0.1 | 0.2 | 0.1 | 1 |
| model | 30.1 | 31.9 | 25.5 | 1 to 20 |
| loop, wall | 59.6 | 61.9 | 59.2 | 23 to 30 |
| loop, CPU of its ngspice decks | 51.2 | 53.7 | 55.2 | |
| logic | 0.2 | | | 31 |
| reset | 0.4 | | | 31 |

The loop bench's CPU leaves out the model's block decks that it runs alongside the fit (about 12 CPU minutes, doc/loop.md). Of its decks, the ten cycles of the whole loop on transistors take 26 to 28 minutes and the oscillator fit 13 to 15. The benches start in the order of the rows in the limits file, so the three loop benches wait for the vco, mmd and model benches to free workers, and the spec runs end with them, about 90 minutes in. The three faults then take 22 minutes, each on a patched copy with the bench that its row reads (band_overlap from the vco bench, logic_bench from the logic bench, jitter from the model bench).

The plan aims at 30 minutes for the whole run on eight cores. The loop bench alone takes twice that a corner, most of it in the whole transistor loop (about 120 CPU minutes a simulated microsecond at the tank's 5 ps step), and the model bench repeats the vco deck that the vco bench runs. Both are listed in signoff/pending (loop_run_time).
