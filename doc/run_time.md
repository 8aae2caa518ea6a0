# Sign-off run time

The figures below come from one whole `.ci/run` on a fresh clone of commit b7fff04 (empty HOME, eight cores, eight signoff workers, nothing else running on the machine), which took 6476 s: `make test` and the lock check about 5 minutes, the spec runs 4972 s and the faults 1224 s. A bench's wall time runs from its command file to the last file it wrote, and its start is counted from the first bench's. Every bench is one process except the loop bench, whose CPU is also given from its ngspice decks' own counts.

| Bench | tt (min) | slow (min) | fast (min) | Started after (min) |
|---|---|---|---|---|
| vco | 13.6 | 16.3 | 16.1 | 0 |
| mmd | 22.6 | 22.1 | 23.6 | 0 |
| lobuf | 0.4 | 0.4 | 0.5 | 0 |
| powerdown | 0.1 | 0.1 | 0.1 | 0.5 |
| model | 21.1 | 21.7 | 19.4 | 1 to 14 |
| loop, wall | 58.4 | 60.7 | 61.1 | 16 to 22 |
| loop, CPU of its ngspice decks | 54.0 | 56.2 | 58.9 | |
| logic | 0.1 | | | 22 |
| reset | 0.2 | | | 22 |

The loop bench's CPU leaves out the model's block decks that it runs alongside the fit. Of its decks, the ten cycles of the whole loop on transistors take 23 to 24 minutes. The benches start in the order of the rows in the limits file, so the three loop benches wait for the vco, mmd and model benches to free workers, and the spec runs end with them, about 83 minutes in. The three faults then take 20 minutes, each on a patched copy with the bench that its row reads (band_overlap from the vco bench, logic_bench from the logic bench, jitter from the model bench).

The plan aims at 30 minutes for the whole run on eight cores. The loop bench alone takes twice that a corner, most of it in the whole transistor loop (about 115 CPU minutes a simulated microsecond at the tank's 5 ps step), and the model bench repeats the vco deck that the vco bench runs. Both are listed in signoff/pending (loop_run_time). The previous whole run, of 14f17ad on a machine that also carried three other ngspice jobs for its first hour, took 6969 s.
