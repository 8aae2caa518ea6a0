### Lock verdict blamed ratio errors for a lost divider edge

A divider edge removed near the end of a record gave "no lock: ratio error" instead of "slip". The lost edge merges two periods, and with a latency of one the code of the period after it no longer matches either, so the last ratio error came one reference period after the last slip. Ratio errors within a window of the last slip are now put down to the slip.

### Final error is not the static phase error

The first lock test expected final_error_ps to equal the static offset of the synthetic loop (-30 ps) and got -541 ps. S is anchored at the first paired edge, so the corrected error keeps that edge's own quantization phase as a constant. The test now expects the anchored value, and doc/measure.md says that final_error_ps carries this offset.

### Chord error of the edge finder away from mid-rail

An edge-finder test at a threshold of 0.9 V on a 0.6 ± 0.6 V sine, sampled at about 60 points a cycle, missed the exact crossing by up to 1.5 ps. Linear interpolation is exact to third order only at the inflection point, and off it the error grows with the square of the time step. That test now samples at 200 points a cycle, and the records of the benches should cross the threshold near mid-swing where the slope is steepest.
