# Loop model

The loop model is a C++ simulation of the whole synthesizer around the control logic itself. rtl/lifsynth_ctrl.sv is compiled by Verilator into the model, so the sequencer, band search, trim, lock detection and the MASH modulator are the RTL's own, and the y sequence that the model's divider follows is the one that d_cosim gives in the transistor runs. Around the logic the model places the detector, both pumps, the dual-path filter, the oscillator and the divider as equations. It runs a cold start in about a second of CPU, so it carries the rows that need long runs or many channels: bandwidth, phase margin, jitter, cold start, hop and the fractional spur, and it is the loop that the logic bench closes.

`make model` builds `build/bin/lifsynth_model`, with the Verilated logic in build/model/verilated/. The sources are in model/loop/.

## Equations

All node voltages are taken relative to an ideal vcm, and the filter is one linear state equation dx/dt = A x + B u with ten states:

| State | Node | Equation |
|---|---|---|
| iprop, vcmp | proportional pump node and the return of Rp and Cp | Cp between them, Rp across Cp, C_iprop (pump output and wire) to ground, R4p to vprop, C_vcmp to ground, Rv to vcm |
| vcm | the vcm node | C_vcm to ground, the buffer's output resistance to the ideal vcm, Rref to vref |
| vprop | Kp varactor control | C4p' = C4p plus the Kp varactor |
| vref | op-amp + input | Rref and Cref from vcm |
| iint | integral pump node, op-amp − input | Ci to the op-amp output, C_iint to ground |
| opout | op-amp output | τ·dv/dt = −v + A0·(vref − iint), with τ = A0/ωu |
| vint | Ki varactor control | R4i from opout, C4i' = C4i plus the Ki varactor |
| lag_int, lag_prop | varactor gate-bias lags | τ·dy/dt = v − y for vint and vprop |

The inputs u are the two pump currents, and the noise analysis adds the thermal currents of Rp, R4p, Rv, R4i and Rref, the op-amp's input noise and the vcm buffer's noise as further columns of B. In the limit of an ideal op-amp, a solid vcmp and no lags this reduces to the architecture's Zp and Zi, and a unit test holds the two within 0.5% in |G| and 0.3° in phase from 100 kHz to 5 MHz.

The oscillator runs at

    f = F(band, vint_eff) + Kp(band) · (vprop_eff − vcm),   v_eff = r·v + (1 − r)·lag

where F is the tuning table of the band, a cubic Hermite curve through the table's frequencies and local slopes Ki, and r is the high-frequency ratio of the gate-bias lead-lag (Kp(s) and Ki(s) of DR-17). The op-amp output is held to vint_min to vint_max, and the pump nodes to 0.15 V from either rail, where the pumps lose compliance.

The detector is the tri-state PFD: a reference edge raises up, a divider edge raises dn, and once both are high they reset after the reset delay. While up is high the proportional pump sources its up current into iprop and the integral pump, which is wired inverted, sinks its down current from iint; dn does the opposite. Both pumps take their currents at the trim code on the logic's outputs, and up and dn differ by the table's mismatch plus any added in a run.

## Events

The model steps from event to event: rising and falling reference edges (the logic samples the divider's Gray count on the falling one), divider edges, their falling edges, the detector's reset, and the VCO start after en rises. Between events the pump currents are constant, so the filter advances exactly through the matrix exponential of [[A, B], [0, 0]]. The VCO phase is the integral of f over the state, which the model takes by Simpson's rule on sub-steps of at most 0.25 ns, and a divider edge is placed where the phase reaches the next count, solved on the quadratic that the sub-step's three frequencies define. The divider output follows that crossing by the divider's delay and clocks the logic, whose new p sets the next count. While hold is high the op-amp output sits at the preset tap, vint follows it through R4i and the lags follow vint, all in closed form, so a calibration costs about 0.08 s.

The twin run replaces p by the exact ratio that the logic has loaded into its divider domain (INT + FRAC/2^24 in fractional mode), so its frequency settles without the modulator's dither. The logic still runs in the twin, and calibration is identical in both.

## Parameter files

A parameter file holds `name = value` lines in SI units and tables. A table starts with `table NAME COLUMN...`, has one row of numbers a line and ends with `end`. `#` starts a comment. Every name must be given exactly once, and a missing, unknown, repeated or garbled value, a table row of the wrong width, a tuning curve that does not rise or a pump table without codes 0 and 63 stops the model with the file and line.

| Table | Columns | Use |
|---|---|---|
| tuning | band, vint_v, freq_hz, ki_hz_per_v | F(band, vint) and its local slope, every band, vint rising |
| kp | band, kp_hz_per_v | Kp of every band at vprop = vcm |
| pump | code, prop_up_a, prop_dn_a, int_up_a, int_dn_a | pump currents at some trim codes including 0 and 63, interpolated geometrically between them |

tests/cases/model_nominal.params is the nominal set that the logic bench and the unit tests use. It is typed from the architecture's loop values with a synthetic tuning table, and its header says so. The model bench writes its own file at each corner.

## Figures

`lifsynth_model figures --params FILE` prints every figure of the model rows.

| Figure | How it is made |
|---|---|
| bw_low_mhz, bw_high_mhz, pm_deg | Unity-gain frequency and phase margin of G(s) from the state equation, with the delay of half a reference period plus the divider's, at each of the 376 channels. The band and trim are the ones that the logic chose in a cold start at that channel, and Ki is the local slope where the band reaches the channel. The sweep is repeated after a cold start at 1805.0 MHz and five full-band hops, with a hop to each channel in turn. The extremes over both sweeps are printed, each with its channel (cold_ and hops_ lines). A channel that fails to calibrate sets bw_low_mhz and pm_deg to 0. |
| cold_start_us | The later of locked in the run with the modulator and the twin's settling to within 1 kHz, from the start write, worst of 1805.0, 1842.0 and 1880.0 MHz |
| hop_us | Twin settling within 1 kHz after a full-band hop, from the hop's start write, worst of both directions. The run with the modulator must lock as well, or the figure is 1000. |
| jitter_ps | Estimate at the channel of the highest bandwidth, 10 kHz to 40 MHz. The modulator's part comes from the phase spectrum of a 16384-cycle locked run with the proportional pump's systematic mismatch plus 3σ (and the integral pump's), and the device noise (VCO, pumps, filter resistors, op-amp, vcm, detector and divider edges) is integrated through the loop's transfer from each source. jitter_no_mismatch_ps repeats it with both pumps matched. |
| frac_spur_dbc | Largest tone at m·FRAC·fref folded into 40 MHz (m = 1 to 4), from 8192-cycle locked runs with the 3σ mismatch at the four channels whose low-order spurs fall nearest the carrier |

Settling within 1 kHz is read per reference cycle as the VCO's mean frequency over that cycle, and the twin must stay within it to the end of the run, at least 10 µs later.

## Comparison with the settling run

`lifsynth_model compare` gives the loop bench its model_error_pct.

    lifsynth_model compare --params FILE --trace TRACE --record RECORD --div 'v(div)' \
        --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --threshold 0.6 --int 17 --frac 11937634 \
        --band B --trim T --vint V [--early-ps 250] [--span-us 2]

TRACE is the per-cycle file of `lifsynth_measure lock --trace` of the settling run, and RECORD is the run's record, from which the divider code of each paired period is read. The model finds where that code sequence starts in its own modulator's sequence, which begins when the logic loads the channel (DR-2). It then repeats the run's start with the band, trim and vint preset forced, closes the loop so that its first paired divider edge is the same modulator cycle, and places that edge `early` after the first reference edge. Both corrected errors are formed in the same way as the lock measurement forms them. model_error_pct is the rms difference of the two over the first 2 µs, divided by the rms of the run's corrected error about its final value (the mean of its last 64 cycles) over the same span. The final value is taken out because the corrected error keeps the anchor edge's own quantization phase as an offset of up to a nanosecond, which both runs share and which would otherwise hide a wrong loop gain.

The run's modulator must start less than 4096 cycles before its first paired edge.

## Model bench

benches/model.sh (signoff bench model, every block in cell) takes every parameter from decks run at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes model.params in its folder and runs the figures.

| Parameters | Deck |
|---|---|
| tuning table, Kp of the band nearest 1842 MHz, tank swing | benches/vco.sp (16 bands, 8 vint points; local Ki from neighbouring points) |
| Kp of the other bands | scaled from that band as f³ |
| varactor loads in C4i' and C4p' | benches/vco_cap.sp |
| pump up currents at codes 0, 8, ..., 56, 63 | benches/pumpdc.sp; down currents in the ratio it shows at code 32 |
| detector reset | benches/pfd.sp, the aligned up and dn pulses |
| op-amp gain, unity-gain frequency and input noise, vcm buffer resistance | benches/lfac.sp |
| vcm noise, bias start-up | benches/bias.sp |
| Rp, Cp, R4p, C4p, Rv, C_vcmp, C_vcm, Ci, R4i, C4i, Rref, Cref | benches/model/passives.sp, each device of the loop filter's netlist with its own w and l at the corner |
| lead-lag ratio and time constant of both halves | benches/model/varlag.sp, small-signal from control to varactor gate |
| pump output capacitance and current noise at 1 MHz | benches/model/pumpnoise.sp, both pumps conducting |
| divider delay | benches/divdelay.sp, at the tank's swing |

Three groups are not simulated yet and come from the architecture's budgets, written as such in the parameter file: the 3σ random pump mismatch (1.5% and 5%), the VCO's phase noise (−122 dBc/Hz at 1 MHz with a 100 kHz flicker corner) and the detector and divider edge jitter (0.2 ps rms).

## Logic bench

benches/logic.sh (signoff bench logic, no corners) runs `lifsynth_model logic` on the nominal parameters. Each case prints pass or FAIL with its numbers, and the bench prints failures and cases.

| Case | Pass when |
|---|---|
| channel no band reaches (1976.0 MHz, integer) | cal_fail is set, the loop never closes and locked never asserts in the next 20 µs |
| fractional lock held 20 µs (1842.0 MHz) | locked asserts and holds for 20 µs with no lost |
| integer lock held 20 µs (1872.0 MHz) | the same in integer mode |
| extra divider edge, fractional and integer | lost asserts and locked drops within three reference cycles of one extra divider edge |
| 10 MHz residual at closure | with the band forced and the channel 10 MHz under its v_mid frequency, locked asserts no earlier than the twin run is within 1 kHz (DR-7) |
| 0.95 of a step above and below a band | the nearer band is chosen and the loop locks (DR-8) |
| hop up the band and back | 1805.0 to 1880.0 MHz and back: the hop's band is the nearest, its trim is the code that the calibration's Kv counts and 96·log2(N_cal/N_new) give, lower than the cold one, and the hop back returns to the cold band and trim |
| forced band out of reach | with a band whose top lies 20 MHz under the channel, the loop closes once and locked never asserts in 100 µs |

## Results

Every figure below comes from the model. The corner columns are the model bench run outside signoff (`benches/model.sh` with LIFSYNTH_CORNER set), whose parameters come from the block decks on the schematic at that corner, with the circuits as committed. The nominal column is `lifsynth_model figures` on tests/cases/model_nominal.params, the architecture's loop values with a synthetic tuning table.

| Figure | Limit | tt | slow | fast | nominal set |
|---|---|---|---|---|---|
| bw_low_mhz | at least 0.8 | 1.154 (cold start, 1879.8 MHz) | 1.050 (after hops, 1880.0 MHz) | 1.221 (cold start, 1858.8 MHz) | 0.993 (1864.8 MHz) |
| bw_high_mhz | at most 1.2 | 1.264 (cold start, 1854.2 MHz), not met | 1.133 (cold start, 1834.2 MHz) | 1.349 (cold start, 1870.0 MHz), not met | 1.129 (1825.4 MHz) |
| pm_deg | at least 50 | 56.0 (1858.6 MHz) | 55.0 (1835.0 MHz) | 57.5 (1873.8 MHz) | 54.7 (1829.0 MHz) |
| cold_start_us | at most 50 | 44.2 | 45.6 | 44.2 | 44.2 |
| hop_us | at most 40 | 28.9 | 32.1 | 28.1 | 27.8 |
| jitter_ps, estimate | at most 1.5 at slow | 1.49 | 1.47 | 1.74 | 1.11 |
| jitter_no_mismatch_ps, estimate | | 1.38 | 1.35 | 1.64 | |
| frac_spur_dbc | at most −50, stretch | −51.5 (1872.2 MHz, 200 kHz offset) | −51.8 | −50.2 | −50.9 (1872.2 MHz) |

The jitter row is judged at slow only, where the estimate is 1.47 ps. It splits into 1.05 ps from the modulator with the 1.5% mismatch (0.87 ps with none), 0.98 ps from the pumps, 0.26 ps from the filter's resistors, op-amp and vcm, 0.16 ps from the VCO and 0.04 ps from the edge budget. At fast the modulator's part is larger (1.60 ps), because the loop is wider there.

The bandwidth misses its limit at tt and fast. The model takes Kp from the vco bench, 38.0 MHz/V in band 9 at tt, against the 30 MHz/V that the loop values assume, and the trim sets Icp from the secant Ki over 0.3 to 0.9 V while the loop runs on the local Ki. The loop bench's own fit of the loaded VCO gives only 32.3 MHz/V in the same band at tt (doc/loop.md). A development copy of the loop bench's fit deck at tt (band 9, the real loads, 10 ps step, not kept as a bench) held vprop 0.1 V above vcm after a settled start. The tank moved by 35.9 MHz/V at 75 ns after the step and by 36.1 MHz/V at 1.5 µs, and the same deck without the step held its frequency within 3 kHz, so Kp(s) has no slow part to speak of. With the fit's curvature that is about 38 MHz/V at vcm, as the vco bench gives, so the model's Kp is right. The loop bench's fit reads 32.3 MHz/V, most likely because its quadratic in vprop is fitted over ±0.3 V, where higher terms bend it. The bandwidth therefore needs a smaller Kp varactor or a lower Kv target, and the fit a narrower vprop range. The spread over the corners (1.05 to 1.35 MHz) fits inside the 0.8 to 1.2 MHz window, so a lower Kv target of the trim would also centre the band, at the cost of phase margin.

Each corner's bench took about 28 CPU minutes (cpu_minutes), on a machine shared with other runs, most of it in the vco deck (about 16 minutes), which the vco bench runs as well.

## What the model leaves out

The pumps switch instantly and carry no switch charge, charge sharing or equalizer dynamics, so the 0.8 to 0.85 gain and the lag that DR-14 measured on the pump's real load do not appear, and the static offset comes only from the table's up/dn mismatch. The divider has one fixed delay. The VCO has no amplitude, and its tuning is taken from settled frequencies with a small-signal lead-lag, not from a run under oscillation. At tt that lead-lag gives ratios of 0.86 (Ki) and 0.92 (Kp) with 40 and 18 ns, while DR-17 measured 0.76 to 0.8 under oscillation, so the model's phase margin is likely a little high. Kp is read at one band and scaled as f³, and the pump's down current is scaled from code 32. Noise enters the jitter estimate only, never the time-domain runs.

## Tests

`make model-test` runs tests/unit/model_*_test.cpp: parameter files (the nominal set, garbled and missing files), margins (a loop whose fc and PM follow by hand, the architecture's values at 1.005 MHz and 59.5°, the state equation against the closed form, the integral pump's sign, extremes in both orders, a Ki bump at one channel that the sweep reports there), the loop (channel ratios, settling within 1 kHz on a known decay, the divider period with the loop held, a cold start that locks at 44.2 µs, tone and spectrum of a sampled phase) and the comparison (an identical run scores 0, a shifted sequence is realigned, Kp × 1.5 scores above 20%, trace files that are missing or garbled fail).
