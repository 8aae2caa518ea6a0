# Measurements

`lifsynth_measure` reads a transient record from ngspice and turns it into the figures of two benches. The mmd bench uses `lifsynth_measure ratios` to check every divider period against the ratio that was asked for. The loop bench uses `lifsynth_measure lock` to find the time after which the closed loop is locked. Both print figures as `name = number` lines and are built by `make measure` into `build/bin/lifsynth_measure`.

## Records

A deck writes its record with

```
set wr_singlescale
set wr_vecnames
wrdata FILE v(ref) v(div) v(outp) v(outn) v(p0) v(p1) v(p2) v(p3) v(p4)
```

so the file holds one header line of vector names, starting with `time`, and one row of numbers for each time point. Columns are found by name, and names are compared without regard to case, as ngspice writes them in lower case. Values between rows are interpolated linearly.

A record is refused, with a message on stderr, exit status 2 and no figures on stdout, when the file is missing or empty, when a named column is missing or a name appears twice, when a field is not a finite number, when a row has a different number of fields from the header, when time does not strictly increase, and when there are fewer than two rows.

## Edges

Every edge is a rising crossing, found by linear interpolation between the two rows around it. Logic signals (ref, div) cross the threshold given with `--threshold`, normally vdd/2. The VCO edge is the rising zero crossing of v(outp) - v(outn). A crossing is only taken after the signal has been below the threshold by the hysteresis, and the edge is the last rising crossing before it clears the threshold by the hysteresis, so ringing near the threshold gives one edge at the real crossing. The hysteresis is 5% of vdd for logic signals and 5% of the peak differential swing for the VCO.

## Divider ratios

Divider period j runs from div edge j to div edge j+1, and its count is the number of VCO edges inside it. The ratio asked for in period j is the p code sampled at the middle of the period, one bit from each of the five columns given with `--p` (LSB first). A bit closer to the threshold than 10% of vdd at that instant means that the p record is garbled, and the run fails. vdd is `--vdd`, or twice the threshold when that is not given.

A ratio error is a period whose count differs from the code of period j - L, where L is the latency of the divider given with `--latency`. The first `--skip` periods (2 by default) are left out for start-up, as are the first L periods, which have no code to compare with.

```
lifsynth_measure ratios --record build/mmd.txt --vco-p 'v(outp)' --vco-n 'v(outn)' --div 'v(div)' \
    --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --latency 1 --threshold 0.6 \
    --require-static 8:31 --require-changes 14:22
```

| Figure | Meaning |
|---|---|
| ratio_errors | checked periods whose count differs from the code asked for |
| periods | checked periods |
| static_missing | ratios in the `--require-static` range that were never asked for two checked periods running |
| changes_missing | ordered pairs a, b in the `--require-changes` range (a = b included, 81 pairs for 14:22) that never followed each other |

The two coverage figures are taken on the ratios asked for, and they are a precondition of the ratio_errors figure. When either is not zero the command lists the missing ratios or changes on stderr and exits with status 1. The first ten ratio errors are listed on stderr with their counts.

## Lock

The lock measurement follows the fractional loop from `--start` and looks for the point after which its phase error has settled.

### Pairing and slips

Each reference edge t_r[k] at or after the start is paired with the div edge t_d[k] nearest to it. Because the modulator moves the div edge by up to about a nanosecond either side of the reference edge, the windows used for slips run from midpoint to midpoint around each edge rather than from edge to edge. A slip is a reference window that does not contain exactly one div edge, or a div window that does not contain exactly one reference edge. A lost or extra div edge fails one window of each kind, so it counts as two slips.

### Corrected phase error

The raw phase error is e[k] = t_d[k] - t_r[k]. It carries the modulator's own dither, which at 1842 MHz swings the 32-cycle mean by tens of picoseconds even in a perfect loop, so we subtract the accumulated quantization phase before averaging:

```
N_frac = INT + FRAC / 2^24
T_vco  = 1 / (fref * N_frac)
S[k]   = sum over div periods j from the first paired edge up to k of (N_j - N_frac)
ec[k]  = e[k] - T_vco * S[k]
```

N_j is the VCO edge count of div period j. It must equal the logged code of period j - L (the same check as the divider ratios), and a period where it does not is a ratio error. The logged code must also lie within INT - 3 to INT + 4, the range of the MASH 1-1-1 output, or the run fails. For 1842.0 MHz from 104 MHz, INT is 17 and FRAC is 11937634.

S is zero at the first paired edge, so ec keeps that edge's own quantization phase as an offset. The final error therefore is not the static phase error of the loop, and it can be anywhere within about a nanosecond of it.

### Criterion

m[k] is the mean of ec over the 32 cycles ending at k, and the final value is the mean of ec over the last 64 cycles of the record. The loop is locked from k when

- |m[k'] - final| is at most 20 ps for every k' from k to the end of the record,
- no slip and no ratio error occurs from the start of the window that ends at k (that is, from half a reference period before its first edge),
- the record runs on for at least 2 us after the reference edge k.

lock_us is the time from the start to the first such k. A ratio error counts at the div edge that closes its period, and a slip at the edge whose window failed. When no k qualifies, lock_us is printed as 1000 and a line beginning `no lock:` gives the reason (not settled, slip, ratio error, or record too short). Ratio errors within a window of the last slip are put down to the slip.

```
lifsynth_measure lock --record build/loop.txt --ref 'v(ref)' --div 'v(div)' \
    --vco-p 'v(outp)' --vco-n 'v(outn)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
    --latency 1 --threshold 0.6 --int 17 --frac 11937634 --fref 104e6 --start 0.2e-6
```

| Option | Default | Meaning |
|---|---|---|
| `--window` | 32 | cycles in the running mean |
| `--tolerance-ps` | 20 | allowed distance of the running mean from the final value |
| `--hold-us` | 2 | record needed after the lock edge |
| `--vdd` | 2 × threshold | supply, for the garbled-bit band and the hysteresis |
| `--no-correction` | off | uses ec = e, to show what the dither does to the criterion |
| `--trace FILE` | none | writes the per-cycle time, raw error and corrected error, for plots |

| Figure | Meaning |
|---|---|
| lock_us | time from the start to lock, or 1000 when there is no lock |
| slips | failed reference and div windows |
| ratio_errors | div periods whose count differs from the logged code |
| cycles | reference edges paired after the start |
| final_error_ps | final value of ec |
| settled_error_ps | peak-to-peak spread of m after lock, or over the last 2 us when there is no lock |

A record that cannot be measured (a missing p column, a garbled bit, a code outside the MASH range) is an error with exit status 2. A loop that simply does not lock is not an error, and the command exits with status 0 and lock_us = 1000.

### Settling run

The settling run has no tank. Its oscillator is an XSPICE d_osc whose output toggles once a VCO cycle, and its divider counts those toggles, so `lifsynth_measure settle` takes the VCO edges from the toggle log that ngspice writes with `eprint osc > FILE`. Every change of the logged state between 0 and 1 is one VCO edge. The log is refused when it is missing, has no data section, holds more than one node, has a line that is not a time and a state, goes back in time, goes unknown after its first entry, or changes fewer than two times.

The behavioural div edge is the toggle that ends a count plus a fixed delay, which puts every div edge at the same place within a VCO period. The command therefore moves the toggles by that delay less half a VCO period (the median over all div edges of the offset from the preceding toggle), so that each div edge lies half a VCO period from the nearest moved toggle and the count of a period cannot depend on which side of a boundary a toggle falls. A div edge that sits more than a quarter of a VCO period away from the median offset is an error. After that the command is the lock measurement above, with latency 0:

```
lifsynth_measure settle --record settle_record.txt --vco-toggles settle_osc.txt \
    --ref 'v(ref_pfd)' --div 'v(div_pfd)' --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' \
    --vint 'v(vint)' --vprop 'v(vprop)' --threshold 0.6 --vdd 1.2 \
    --int 17 --frac 11937634 --fref 104e6 --start 48e-9 \
    --trace lock_trace.txt --settled settled.txt
```

It prints the figures of `lock`, div_wander_ps (the largest distance of a div edge from its place against the toggles), and vint_settled_v and vprop_settled_v, the means of the two control columns over the last 64 reference periods of the record. The same values go to the file given with `--settled`, which the ten-cycle run reads (here from the loop bench at tt):

```
vint_v = 0.543781
vprop_v = 0.59699
lock_us = 0.9625
trace = /work/main/build/loop/tt/lock_trace.txt
```

lock_us there is 1000 when the run did not lock, as on stdout. `--trace` is required here.

## Other commands

`lifsynth_measure` has four more commands, each described beside the bench that uses it. Each prints `name = value` lines, exits with status 1 when a judged case misses its bound and with status 2 when an input is missing or garbled, and has its own unit tests (tests/unit).

| Command | Bench | Described in |
|---|---|---|
| vcofit | oscillator fit of the loop bench | doc/loop.md, Oscillator and divider fits |
| cycles | ten cycles of the whole transistor loop | doc/loop.md, Ten cycles on transistors |
| pump | pump transfer (pumptf) | doc/pfd_pump.md, Transfer on the loop filter |
| vco-noise | VCO phase-noise estimate (vco_noise) | doc/vco.md, Phase noise |

## Unit tests

`make measure-test` builds and runs the unit tests from the project root. They work on edge lists and sequences in memory and on small records that the tests write to a scratch folder in the layout ngspice uses. tests/cases/measure_wrdata.txt is a record written by ngspice from tests/cases/measure_wrdata.sp, and the lock tests use the MASH output recorded from the RTL in tests/cases/mash_y_1842.txt.

The lock tests lay a decaying phase step, 250 ps × exp(-t / 0.6 us), on top of the recorded sequence. The 32-cycle mean of the step falls to 20 ps when

```
t = tau * ln(250 ps * G / 20 ps),   G = (1/32) * sum for n = 0..31 of exp(n * T_ref / tau)
```

which is 1.67 us after the start, and the measurement must find lock at the first reference edge after that, within one cycle. Steps of -250 ps and 125 ps are checked the same way. The same record without the correction, a correction with a different FRAC, a y record shifted by one cycle and a VCO with a constant frequency error of 20 ppm must all give no lock.

The settle tests write the same scene as a record and a toggle log, with div delays of 0.45 ns and of 0.54 ns (3 ps short of a VCO period, where the raw toggles sit on the period boundaries), and must find the same lock time, no ratio error and the known means of a falling vint and a constant vprop. One toggle removed 1.1 µs before the end must give a ratio error and no lock. A missing toggle log, a missing column and each kind of garbled log fail with their messages.

The cycles tests build a loop held in lock from the recorded sequence, with tank edges from the fit through its lag, and check the count, the pump signs, the change against the prediction and the tracking with known answers. The start must lie within 20 ps of 250 ps ahead of the mean div phase, so a given quantization phase of ±15 ps passes and one of ±25 ps fails, and a scene with four raw offsets over 100 ps fails where one with five passes.
