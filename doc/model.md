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

The detector is the tri-state PFD: a reference edge raises up, a divider edge raises dn, and once both are high they reset after the reset delay. The detector's input skew (pfd_skew_s, dn's delay after div less up's delay after ref) holds back dn when it is positive and up when it is negative, so a locked loop whose pumps balance at the outputs carries div that far ahead of ref at the pins, as the transistor detector does. While up is high the proportional pump sources its up current into iprop and the integral pump, which is wired inverted, sinks its down current from iint; dn does the opposite. Both pumps take their currents at the trim code on the logic's outputs, and up and dn differ by the table's mismatch plus any added in a run.

## Events

The model steps from event to event: rising and falling reference edges (the logic samples the divider's Gray count on the falling one), divider edges, their falling edges, the detector's reset, and the VCO start after en rises. Between events the pump currents are constant, so the filter advances exactly through the matrix exponential of [[A, B], [0, 0]]. The exponentials are kept in a small table by their exact step, because most spans between events recur to the bit, which saves more than half of them and changes no result. The VCO phase is the integral of f over the state, which the model takes by Simpson's rule on sub-steps of at most 0.25 ns, and a divider edge is placed where the phase reaches the next count, solved on the quadratic that the sub-step's three frequencies define. The divider output follows that crossing by the divider's delay and clocks the logic, whose new p sets the next count. While hold is high the op-amp output approaches the selected tap exponentially with the preset's time constant (preset_tau_s), starting from the value it had when hold rose or the tap changed, and a tap beyond vint_min or vint_max is approached only up to that limit. vint follows the output through R4i and the Ki lag follows vint, so the held state is three cascaded poles in closed form. Where two of the time constants lie within 1 ppm of each other, one is moved 10 ppm away to keep the closed form finite. A calibration at 1842.0 MHz on the nominal set takes about 0.015 s of CPU.

The twin run replaces p by the exact ratio that the logic has loaded into its divider domain (INT + FRAC/2^24 in fractional mode), so its frequency settles without the modulator's dither. The logic still runs in the twin, and calibration is identical in both.

## Parameter files

A parameter file holds `name = value` lines in SI units and tables. A table starts with `table NAME COLUMN...`, has one row of numbers a line and ends with `end`. `#` starts a comment. Every name must be given exactly once, and a missing, unknown, repeated or garbled value, a table row of the wrong width, a tuning curve that does not rise or a pump table without codes 0 and 63 stops the model with the file and line.

| Table | Columns | Use |
|---|---|---|
| tuning | band, vint_v, freq_hz, ki_hz_per_v | F(band, vint) and its local slope, vint rising within each band |
| kp | band, kp_hz_per_v | Kp of each band at vprop = vcm |
| pump | code, prop_up_a, prop_dn_a, int_up_a, int_dn_a | pump currents at some trim codes including 0 and 63, interpolated geometrically between them |
| pump_noise | freq_hz, prop_a2_per_hz, int_a2_per_hz | each pump's output noise current with both pumps conducting, frequency rising from 10 kHz or lower to fref or higher, read in log-log between the rows |
| pump_mismatch | seed, prop_pct, int_pct | each pump's signed up/dn mismatch in kit-mismatch samples, in percent, at least two samples |
| vco_fm | freq_hz, fm_hz2_per_hz | FM density of the VCO's slow nodes, from 10 kHz or lower to 40 MHz or higher |

The pump_mismatch and vco_fm tables, the VCO's white and flicker phase noise at an offset (vco_white_dbc_hz and vco_flicker_dbc_hz at vco_noise_offset_hz) and the rms jitter of each detector input's edges (edge_ref_jitter_s, edge_div_jitter_s) form one group, which a file holds whole or not at all. `figures` refuses a file without it. The loop bench's comparison file has none of it, because the decks that give it run in the model bench alone.

The tuning and kp tables may hold some of the 16 bands only. The loop bench writes such a file for the comparison, with the one band of its oscillator fit. Every band that appears must be complete in both tables, with at least two points and its frequency rising, and any use of a band that the file lacks stops the model with an error that names the band. `figures` and `logic` sweep the bands, so they refuse a file that lacks any band and list the missing ones. `compare` only checks that the band given by --band is there.

tests/cases/model_nominal.params is the nominal set that the logic bench and the unit tests use. It is typed from the architecture's loop values with a synthetic tuning table, and its header says so. Its preset_tau_s of 38 ns is the preset deck's figure at tt (below). The model bench writes its own file at each corner.

## Figures

`lifsynth_model figures --params FILE` prints every figure of the model rows.

| Figure | How it is made |
|---|---|
| bw_low_mhz, bw_high_mhz, pm_deg | Unity-gain frequency and phase margin of G(s) from the state equation, with the delay of half a reference period plus the divider's, at each of the 376 channels. The band and trim are the ones that the logic chose in a cold start at that channel, and Ki is the local slope where the band reaches the channel. The sweep is repeated after a cold start at 1805.0 MHz and five full-band hops, with a hop to each channel in turn. The extremes over both sweeps are printed, each with its channel (cold_ and hops_ lines). A channel that fails to calibrate sets bw_low_mhz and pm_deg to 0. |
| cold_start_us | The later of locked in the run with the modulator and the twin's settling to within 1 kHz, from the start write, worst of 1805.0, 1842.0 and 1880.0 MHz |
| hop_us | Twin settling within 1 kHz after a full-band hop, from the hop's start write, worst of both directions. The run with the modulator must lock as well, or the figure is 1000. |
| jitter_ps | Estimate at the channel of the highest bandwidth, 10 kHz to 40 MHz (Jitter and phase noise, below). The modulator's part comes from the phase spectrum of a 16384-cycle locked run with each pump's systematic mismatch plus the 3σ of its samples, in the direction that adds to it, and the device noise is integrated through the loop's transfer from each source. jitter_no_mismatch_ps repeats it with both pumps matched. |
| phase_noise_600khz_dbc, phase_noise_3mhz_dbc | Output phase noise of the same run at the blocking tests' offsets, with one line for each source (phase_noise_600khz_vco_dbc and so on) and the modulator's part with matched pumps. Printed, not judged. With --noise-table FILE the same split goes to a table at 20 points a decade from 10 kHz to 40 MHz. |
| frac_spur_dbc | Largest tone at m·FRAC·fref folded into 40 MHz (m = 1 to 4), from 8192-cycle locked runs with the 3σ mismatch at the four channels whose low-order spurs fall nearest the carrier |
| channel_cal_fail, channel_lock_fail | Counts over the cold-start sweep (DR-8). At every channel the sweep waits for the logic's own locked, for at most 4160 reference cycles (40 µs) after closure, which holds the SETTLE wait and the 64 slip-free cycles with room to spare. channel_cal_fail counts the channels whose calibration ended in cal_fail, and channel_lock_fail every channel where locked never rose, those with cal_fail included. channel_lock_latest_cycles is the slowest lock after closure, 1217 cycles in a clean start. |
| vint_settled_low_v, vint_settled_high_v, rail_clearance_mv | The lowest and highest vint at which the chosen band reaches its channel, over both sweeps, each with its channel, and the smallest distance from them to the rail flag's set points (0.26·vdd and 0.74·vdd, those of the railflag cell). A sweep with a failed channel prints a clearance of 0. |
| pm_trim_minus2_deg, pm_trim_plus2_deg | The margins of both sweeps again, with the trim of both pumps two codes under (minus2) and over (plus2) the code that the logic chose at each channel (DR-3). Each prints the least PM with its channel and the bandwidth range (bw_trim_minus2_low_mhz and so on). A code beyond 0 to 63 counts as a failure and sets the least PM and the lowest bandwidth to 0. |
| kv_minus2_pm_deg, kv_plus2_pm_deg | A cold start at 1805.2 MHz with the Kv count at v_hi two counts low and two counts high (DR-10), and one with no offset (kv_nominal). The model hides divider edges from the logic's counter, or adds one 2 ns after a real edge, at cycles 200 and 250 of the v_hi window, so the RTL is untouched and the span that the trim reads moves by exactly the offset. Each prints the span, cal_fail, the band and trim chosen and the bandwidth and PM at them (kv_minus2_bw_mhz and so on). |

Settling within 1 kHz is read per reference cycle as the VCO's mean frequency over that cycle, and the twin must stay within it to the end of the run, at least 10 µs later.

## Jitter and phase noise

Random jitter and phase noise are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. Every source comes from a deck at the model bench's corner, and each reaches the output through the loop's own transfer from where it enters (the state equation's noise columns, the VCO's error transfer 1/(1 + G) or the reference's tracking transfer G/(1 + G)). The estimate is made at the channel of the highest bandwidth and integrated from 10 kHz to 40 MHz.

| Source | Deck | How it enters |
|---|---|---|
| modulator | none, the model's own locked run | phase spectrum of a 16384-cycle run with each pump's mismatch, which folds the MASH's noise into the band |
| VCO | benches/vco_noise.sp at the channel's band and vint | free-running noise: the white part falling as 1/f², the flicker of the core and tail as 1/f³, both read at 1 MHz, and the slow nodes' FM density from its own sweep over f² |
| pumps | benches/model/pumpnoise.sp | each pump's output noise current with both pumps conducting, gated by the fraction d of the reference period in which the pumps conduct in the locked run (pump_duty, 0.08 to 0.09) |
| filter resistors | none, kT of Rp, R4p, Rv, R4i and Rref | thermal currents |
| op-amp and vcm buffer | benches/lfac.sp and benches/bias.sp | input noise at 1 MHz |
| edges | benches/model/edgeslope.sp and benches/model/edgenoise.sp | each detector input's rms edge jitter, white over the reference's Nyquist band |

A pump's noise reaches the filter only while the pump conducts. For a window of duty d each reference period the output keeps d² of the density at the offset and folds in the density at every multiple of fref, weighted by the square of the window's harmonic, which adds up to d − d² of it. A white density therefore comes out times d, as the model took it before, but the flicker, which at slow is 20 times the 1 MHz level at 10 kHz in the proportional pump and 12 times in the integral one, comes out times d², and the pumps' density falls above 30 MHz, so their folded part is lower than d times their 1 MHz density. The op-amp's and the buffer's densities are read at 1 MHz only. They reach the output like the VCO's own noise, through the error transfer, which falls as f² below the loop's corner, so their flicker does not count.

The edge jitter of each input is the sum in rms over the four nodes that set its rising edge at the detector: mmd_output's two stages (the reference buffer is a copy of it) and the detector flip-flop's clkneg and clkpos. At each node the noise of the stage that drives it is read by .noise with the path's input held where the node sits at vdd/2, integrated from 10 kHz until the node's own pole has cut it off (100 GHz, with the last decade under 5% of the total), and divided by the node's slope at vdd/2 on the first rising detector edge of a transient with ref and div driven as in the loop. Holding a stage at its threshold gives it its full gain and its widest noise bandwidth for as long as the noise lasts, while a real edge passes through in about 30 ps, so this reads high, by roughly the node's time constant over its transition time. Flicker is a large part of it (the stages' density at 10 kHz is 4 to 7 µV/√Hz) and is taken as white with the rest, which puts most of it outside the loop. The latches behind clkpos, the detector's outputs and the pump switches' drivers are left out.

### Jitter at slow

The model bench under signoff at slow (commit 9a7f2f2, schematic, the frozen pump) gives jitter_ps 0.879 at 1809.4 MHz (trim 33), against 1.306 in the whole CI run of 89f5943 with typed-in sources. The sampled 3σ are 0.69% for the proportional pump and 3.27% for the integral pump (10 samples at out = vdd/2), against the budgets of 1.5% and 5% that the bench typed in before. A development run of the same bench with the pump as it was before it was resized (outside signoff, its other decks reused from a run of e03ba56) drew 3.55% and 8.92%, as DR-26 found, and gave 1.500 ps.

| Source (rms jitter at slow, ps) | typed-in sources, CI run of 89f5943 | all simulated, pump before resizing | all simulated, frozen pump |
|---|---|---|---|
| modulator, with the mismatch | 0.925 (budgets) | 1.387 | 0.791 |
| modulator, pumps matched | 0.734 | 0.734 | 0.729 |
| proportional pump | 0.880 for both pumps | 0.382 | 0.188 |
| integral pump | | 0.320 | 0.181 |
| filter resistors | 0.213 with the op-amp and vcm | 0.186 | 0.185 |
| op-amp and vcm buffer | | 0.105 | 0.105 |
| VCO | 0.168 (−122 dBc/Hz typed) | 0.160 | 0.160 |
| edges | 0.039 (0.2 ps typed) | 0.085 | 0.085 |
| total | 1.306 | 1.500 | 0.879 |

The VCO's deck gives −122.2 dBc/Hz at 1 MHz there (white −123.6, flicker −137.9, FM −128.3), and the edges 309 and 315 fs for the reference and divider inputs. With the same pump the gated density takes the pumps' part from 0.88 to 0.50 ps: the white density at 1 MHz times d, as the model took it before, overstates the folded part, because the pumps' density at the multiples of fref is lower than at 1 MHz, and the flicker, times d², adds less than that. The frozen pump's density is seven times lower at 1 MHz (3.2e-22 against 2.4e-21 A²/Hz for the proportional pump at slow), though it peaks at ten times that near 10 MHz, and brings its part to 0.26 ps. The modulator now carries almost all of the jitter.

### Phase noise by source

The model bench prints the output phase noise at the offsets of the receiver's blocking tests. The slow columns come from the run above, the tt columns from the same bench at tt (1805.0 MHz).

| Source (dBc/Hz) | 600 kHz, tt | 600 kHz, slow | 3 MHz, tt | 3 MHz, slow |
|---|---|---|---|---|
| modulator, sampled mismatch | −113.7 | −117.1 | −113.2 | −115.1 |
| modulator, pumps matched | −124.4 | −126.2 | −113.6 | −115.2 |
| proportional pump | −121.4 | −118.7 | −130.9 | −129.9 |
| integral pump | −126.3 | −125.5 | −149.2 | −149.4 |
| filter resistors | −121.3 | −118.9 | −130.7 | −130.1 |
| op-amp and vcm buffer | −126.7 | −123.8 | −136.2 | −135.2 |
| VCO | −122.6 | −121.0 | −130.7 | −130.1 |
| edges | −128.9 | −125.6 | −138.6 | −137.4 |
| total | −111.7 | −112.0 | −112.9 | −114.6 |
| blocking tests ask | −118 | −118 | −135 | −135 |
| reference paper (measured) | −125.8 | | −143.7 | |

![Output phase noise by source at slow](phase_noise.png)

doc/phase_noise.png is generated by `bash benches/plots.sh phase-noise TABLE doc slow RUN` from the table that the model bench writes (phase_noise.txt in its folder, `lifsynth_model figures --noise-table`), here that of the run above. Below about 50 kHz the modulator's line holds the run's lowest bins of 25 kHz.

Both offsets miss the receiver's asks, by about 6 dB at 600 kHz and by 20 to 22 dB at 3 MHz. The reference paper's figures come from a loop of 35 kHz (A 2-V CMOS Cellular Transceiver Front-End, Section III and Table I), where both offsets lie far outside the loop and the VCO alone sets the level. The specification's 1 MHz loop puts 600 kHz inside the loop and 3 MHz only three times outside it, so the noise of everything before the VCO reaches both.

At 600 kHz the modulator folded by the mismatch comes first, but not by much: at slow the proportional pump, the filter resistors and the VCO lie within 4 dB of it, about 1 to 3 dB either side of the ask, and with the pumps matched the rest still add up to −113.3 dBc/Hz. At tt the fold is larger (the loop is wider and the integral pump's 3σ is 3.5%) and the other sources 2 to 3 dB lower. To reach −118 each of them must come down by about 5 dB. The pumps' and resistors' noise falls with the filter's impedance: four times the pump currents with four times every capacitor and a quarter of every resistance keeps the poles and fc and gains about 6 dB, for about 2 mW more and four times the filter's area (Ci alone to about 120 pF). The folded modulator noise needs both pumps matched about twice as well, since they fold about equally (either pump matched alone gives −119.5 dBc/Hz and both −126.2, from the model on the slow run's parameter file with one pump's samples set to zero, development runs). The VCO needs about 3 dB, which also helps at 3 MHz.

At 3 MHz the modulator's quantization noise sets the level, 10 dB over every other source and the same with matched pumps. The MASH 1-1-1's phase noise rises 40 dB a decade, and the loop's fourth-order roll-off has only started three times above fc. Reaching −135 dBc/Hz takes about 20 dB off it, which needs the quantization error cancelled at the detector (a time or charge correction driven by the modulator's accumulated error) or a narrower loop than the specification's. The VCO (−130.1, about −131.7 free-running), the resistors (−130.1) and the proportional pump (−129.9) also sit 5 dB over the ask there, so the VCO would need about −127 dBc/Hz at 1 MHz and the filter the impedance scaling above.

## Comparison with the settling run

`lifsynth_model compare` gives the loop bench its model_error_pct.

    lifsynth_model compare --params FILE --trace TRACE --record RECORD --div 'v(div)' \
        --p 'v(p0),v(p1),v(p2),v(p3),v(p4)' --threshold 0.6 --int 17 --frac 11937634 \
        --band B --trim T --vint V [--early-ps 250] [--span-us 2] [--search-cycles 4096] \
        [--model-trace FILE]

TRACE is the per-cycle file of `lifsynth_measure lock --trace` of the settling run, and RECORD is the run's record, from which the divider code of each paired period is read. The model finds where that code sequence starts in its own modulator's sequence, which begins when the logic loads the channel (DR-2). It then repeats the run's start with the band, trim and vint preset forced, closes the loop so that its first paired divider edge is the same modulator cycle, and places that edge `early` after the first reference edge. Both corrected errors are formed in the same way as the lock measurement forms them. model_error_pct is the rms difference of the two over the first 2 µs, divided by the rms of the run's corrected error about its final value (the mean of its last 64 cycles) over the same span. The final value is taken out because the corrected error keeps the anchor edge's own quantization phase as an offset of up to a nanosecond, which both runs share and which would otherwise hide a wrong loop gain.

The run's modulator must start less than 4096 cycles (--search-cycles) before its first paired edge, and the run's codes must appear only once in that search. At 1842.0 MHz, FRAC is within half an LSB of 37/52 of 2^24, so the codes repeat every 104 cycles for a long time, and a record shorter than about 2 µs is found twice. The whole transistor run closes about 13 cycles after the modulator's reset, so its comparison searches 64 cycles. With --model-trace the command also writes both corrected errors, cycle by cycle, for a plot.

The loop bench writes the comparison's parameter file from the model's decks of the other blocks (`benches/model.sh blocks`, run alongside the fit) and its own oscillator fit: the band's tuning about the fit's vint, its Kp, lead-lags, varactor loads and divider delay. The model refers vprop to vcm, which the bias deck gives (606.4 mV at tt), while the fit refers its frequencies to vprop0 = vdd/2, so the band's frequencies carry Kp times the difference. The settling run places its reference 250 ps ahead of the mean div phase, so its first paired edge comes 250 ps plus the mean quantization phase after the reference (719 ps at this channel), and the bench gives that as `--early-ps`.

With equal edges into the detector and the detector's skew as a parameter, the comparison gives 17.1, 27.4 and 14.3% at tt, slow and fast (doc/loop.md, Comparison with the model), so slow still misses the 20% row. Before the reference buffer it gave 32.4, 43.7 and 24.9%, and the model settled about 30 ps above the run (doc/model_comparison.png, tt, made then), because dn fired 23.6 ps after up and the run held div that far further ahead of ref at the pins (doc/failures.md, Unequal edges into the detector).

The model was also compared once with the recorded whole transistor run at tt (DR-25, doc/loop.md, Whole transistor loop), with the same parameter file and that run's own start. Over the record's 103 cycles (1.0 µs, half the row's span) it gives 13.5%. There the model settles 12 to 24 ps below the run between 0.1 and 0.6 µs and meets it at 0.9 µs, with no offset of the kind the settling run shows. Much of the settling run's miss therefore sits in its behavioural oscillator and divider rather than in the model.

The parameter file of the comparison holds only the band of the settling run. Its tuning curve carries the fit's kii term, but the model's Kp stays linear, so the fit's kpp·dvprop² and kip·dvint·dvprop terms are left out. We measured what they are worth by running the model against a scratch copy of itself (not kept) with the two terms added, through compare's own arithmetic, on compare files built like the loop bench's from the fits and model-bench parameters at each corner (schematic). In the previous tt settling run vprop swings from −24 to +90 mV about the fit's centre in the first 2 µs, where kpp·dvprop² reaches −0.18 MHz against 2.9 MHz from the linear Kp. For starts whose corrected error has 57 to 110 ps rms, like the settling runs' 62 to 74 ps, the two terms give a model_error_pct of 1.5 to 4.6% at tt, 2.5 to 7.7% at slow (kpp −35.8 MHz/V²) and 0.5 to 2.1% at fast, almost all of it from kpp. That is small against the 20% limit, but not negligible at slow, and it grows with the transient (12% at tt and 20% at slow for starts with about 300 ps rms). For comparison, a Kp 10% low gives 8.5%.

## Model bench

benches/model.sh (signoff bench model, every block in cell) takes every parameter from decks run at its corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes model.params in its folder and runs the figures.

| Parameters | Deck |
|---|---|
| tuning table, Kp of the band nearest 1842 MHz, tank swing | benches/vco.sp (16 bands, 8 vint points; local Ki from neighbouring points) |
| Kp of the other bands | scaled from that band as f³ |
| varactor loads in C4i' and C4p' | benches/vco_cap.sp |
| pump up currents at codes 0, 8, ..., 56, 63 | benches/pumpdc.sp; down currents in the ratio it shows at code 32 |
| detector reset | benches/pfd.sp at an 8 ps step, the aligned up and dn pulses |
| detector input skew | benches/pfd_skew.sp, lifsynth_control with ref and div driven as in the loop (doc/pfd_pump.md) |
| op-amp gain, unity-gain frequency and input noise, vcm buffer resistance | benches/lfac.sp, at the channel's band and vint (below) |
| vcm noise, bias start-up | benches/bias.sp |
| taps v_lo, v_mid and v_hi, preset time constant | benches/preset.sp through the analog top: the taps settled before the first change of vpre_sel, and the time constant with which the op-amp output approaches v_hi after the step from v_lo, from its last crossings of 90% and 99% of the step |
| Rp, Cp, R4p, C4p, Rv, C_vcmp, C_vcm, Ci, R4i, C4i, Rref, Cref | benches/model/passives.sp, each device of the loop filter's netlist with its own w and l at the corner |
| lead-lag ratio and time constant of both halves | benches/model/varlag.sp, small-signal from control to varactor gate |
| pump output capacitance, and each pump's output noise current from 1 kHz to 10 GHz | benches/model/pumpnoise.sp, both pumps conducting |
| divider delay | benches/divdelay.sp, at the tank's swing |
| each pump's up/dn mismatch at out = vdd/2 in 10 samples | benches/pumpmm.sp on the kit's mismatch libraries at the corner, seeds 1 to 10 |
| VCO phase noise: white and flicker parts at 1 MHz, FM density from 1 kHz to 100 MHz | benches/vco_noise.sp at the channel's band and vint, with its own arithmetic (lifsynth_measure vco-noise) |
| edge jitter of the reference and divider inputs of the detector | benches/model/edgeslope.sp and benches/model/edgenoise.sp |

No source of the jitter estimate is typed in. The pump mismatch comes from samples that the bench draws itself: signoff applies the mismatch libraries only to rows with samples, so the bench writes each sample's deck with the corner's MOS, resistor, capacitor and HBT libraries switched to their mismatch sections and `.option seed` set to the sample's number, as signoff does for its own samples. The model takes 3σ about the samples' mean, in the direction that adds to the pump's systematic mismatch from benches/pumpdc.sp, and uses the mismatch at out = vdd/2, where the pump sits in lock (vcm ± 0.11 V), rather than pumpmm's worst case over vdd/2 ± 0.25 V.

### Preset

The model takes the taps and the op-amp output's time constant from the preset deck at its corner, whose figures are in doc/analog_top.md (Results).

The figures below come from `LIFSYNTH_CORNER=tt bash benches/model.sh` outside signoff (schematic, in two goes, the second reusing the finished decks of the first). The first column is the model before the preset took a time constant, on the same parameter file with the taps at vdd/4, vdd/2 and 3·vdd/4 and without preset_tau_s. The second is the present model with the deck's taps and preset_tau_s set to 1 ns, which on the nominal set gives the old model's figures to the last printed digit.

| Figure | ideal preset, vdd fractions | deck's taps, 1 ns | deck's taps, 37.7 ns |
|---|---|---|---|
| bw_low_mhz | 0.9712 (cold start, 1876.6 MHz) | 0.9810 (cold start, 1811.0 MHz) | 0.9582 (cold start, 1870.0 MHz) |
| bw_high_mhz | 1.0603 | 1.0602 | 1.0602 |
| pm_deg | 58.53 | 58.53 | 58.55 |
| cold_start_us | 44.202 | 44.202 | 44.202 |
| hop_us | 27.750 | 27.779 | 27.875 |
| jitter_ps (channel) | 1.2263 (1805.0 MHz) | 1.2084 (1806.8 MHz) | 1.2084 (1806.8 MHz) |
| frac_spur_dbc | −52.81 | −52.81 | −52.81 |
| channel_cal_fail, channel_lock_fail | 0, 0 | 0, 0 | 0, 0 |
| Kv span and trim at 1805.2 MHz | 25, 31 | 24, 33 | 24, 33 |

Each difference goes back to a Kv count. A count is the number of divider edges in its window, so it moves by one when the VCO's phase at the start of the window moves by a fraction of a divider cycle, and the 25 to 51 µV between the deck's taps and the vdd fractions, or the slower approach to a tap, is enough to do that at some channels. One count of span moves the trim by two codes and that channel's bandwidth by about 4%. The jitter channel moved with the highest bandwidth, which 1805.0 and 1806.8 MHz share to within 0.1 kHz.

### Run time

The vco deck is the longest, and the bench runs it in three parts, as copies of the deck that run only some of its points: bands 0 to 7 and bands 8 to 15 side by side, with the other decks one at a time beside them, and then the four gain points and the swing point, in the band nearest 1842 MHz at v_mid that the two halves of the table give (the same choice the whole deck makes). Each part starts its first point cold, as the whole deck does its point 0. The loop filter's deck takes the channel's band and vint from the two halves and runs beside the gain points, and the divider delay deck takes the tank's swing from the gain points and runs after them. The preset deck, the edge slopes and the ten pump-mismatch samples run with the other decks beside the two halves. The VCO noise deck's copy starts in the background as soon as the channel is known, the gain points and the loop filter's deck run beside it, and then the divider delay beside the edge noise deck. The bench therefore never has more than three ngspice processes at once. Its blocks part, which the loop bench runs beside its own decks, runs them one at a time. The loop filter's deck (lfac) searches for the band and vint of 1842 MHz with seven tank transients and ends with two preset runs, while the model reads only its op-amp and vcm buffer figures. The model's copies are therefore given the channel and leave out the presets: the model bench gives the band that the vco deck reads Ki in and the vint of 1842 MHz in it, interpolated between the two table points around it, and the loop bench gives its own band and the fit's starting vint. On its own (`signoff sim benches/lifsynth_benches.toml lfac`) the deck still searches and runs the presets. The table gives each deck's CPU from its own ngspice process in `LIFSYNTH_CORNER=tt bash benches/model.sh` outside signoff (schematic, a machine shared with other runs), at 50c66d7 with the detector deck at 2 ps and at e060206 with it at 8 ps.

| Deck | CPU at tt (s), 2 ps detector | CPU at tt (s), 8 ps detector |
|---|---|---|
| vco | 330 | 333 |
| lfac | 105 | 114 |
| pfd | 105 | 37 |
| divdelay | 29 | 32 |
| pumpdc | 21 | 19 |
| bias | 7 | 7 |
| pumpnoise | 4.5 | 4.6 |
| vco_cap | 3.8 | 3.6 |
| varlag | 1.8 | 1.7 |
| passives | 0.4 | 0.4 |
| whole bench (cpu_minutes, wall_minutes) | 11.99 min, 7.87 min | 11.10 min, 7.95 min |

The rest of the CPU, about 100 s, is the model's figures. The wall time is the vco deck and then the divider delay deck (6.2 minutes of it in ngspice), because the other decks fit beside vco. After the change the bench took 13.72 CPU minutes at slow (10.98 minutes of wall time, 535 s of CPU in the vco deck) and 9.85 at fast (7.20 minutes). Most of lfac's CPU went into its search for 1842 MHz (seven tank transients, about 74 s at tt) and its two preset transients (21 s), while the model reads only the op-amp and vcm buffer figures of its AC and noise runs (about 14 s), which is why the model's copies now skip both.

The three changes above (the vco deck in parts, lfac given the channel, the detector skew deck at 22 ns and 4 ps, doc/pfd_pump.md) were checked at slow outside signoff (development runs, schematic, in two goes: the first stopped in a divider delay deck shortened to 48 ns, doc/failures.md, and the second reused its finished decks). The halves of the table took 3.1 and 3.6 minutes of wall time side by side, the gain points 0.8, the divider delay 1.7 and the model 1.3, about 7.4 minutes in all, on a machine on which the whole vco deck took 560 s of CPU at tt against the 333 s of the table above. lfac's copy, at band 12 and 0.598 V, gave the same op-amp and buffer figures to the last digit as its search at 0.595 V in the model bench of a whole CI run of d93f28d that was stopped at 41 minutes (and the loop bench's copy at tt gave the figures of that run's search at tt). The table from the parts lay within 0.07 MHz of a whole run of the deck at slow (`signoff sim`), Ki within 0.05% and Kp, the swing and the power within 0.04%. The model's figures were the same but for hop_us (29.14 against 29.2) and jitter_ps, 1.306 against 1.276 in the whole CI run of 8a10f3e: the worst channel moved from 1809.4 to 1809.2 MHz and its modulator part from 0.886 to 0.925 ps, which shows how much the jitter's worst channel hangs on the table's last few tens of kHz. In the whole CI run of fac1a90 the same happened at fast, where no row reads the jitter (model, with parameters from the schematic decks): 1.618 ps at 1806.6 MHz with trim code 37, against 1.502 ps at 1818.4 MHz with code 33 in the stopped run of d93f28d, whose model bench ran the whole vco deck; the modulator's part grew from 1.36 to 1.50 ps, so a table that moves the Kv trim by a few codes at one channel moves that channel's bandwidth and its share of the modulator's noise.

The VCO noise deck is the longest of the decks added for the jitter's sources. Its copy is given the channel's band and vint, which leaves out the deck's first setting (band 8, from which it estimates the band on its own), steps the kicks at 10 ps instead of 2.5 ps and holds the tank at 8 bias points instead of 16. The kicks keep their count: with 12 the impulse sensitivity's rms fell by 2% and the white part by 0.2 dB, on the optimistic side. Each row below is one run of a copy of the deck (`ngspice -b`, CPU from /usr/bin/time, outside signoff, schematic, development runs), read by the deck's own arithmetic.

| Copy of benches/vco_noise.sp | CPU (s) | L(1 MHz), dBc/Hz | white | flicker | FM | h rms (rad/pC) |
|---|---|---|---|---|---|---|
| slow, the deck as its bench runs it (band 13 at v_mid, 24 kicks at 2.5 ps, 16 points) | 514 | −122.26 | −123.57 | −137.35 | −128.68 | 0.156 |
| slow, band 12 at 0.5978 V given, 2.5 ps, 16 points | 481 | −122.23 | −123.62 | −137.90 | −128.31 | 0.154 |
| the same with 12 kicks | 324 | −122.37 | −123.82 | −137.80 | −128.31 | 0.151 |
| 5 ps, 16 points | 317 | −122.24 | −123.64 | −137.83 | −128.31 | 0.154 |
| 5 ps, 8 points | 258 | −122.22 | −123.60 | −137.89 | −128.31 | 0.154 |
| 10 ps, 16 points | 207 | −122.22 | −123.61 | −137.90 | −128.31 | 0.155 |
| 10 ps, 8 points (the model bench's copy) | 182 | −122.22 | −123.60 | −137.94 | −128.31 | 0.155 |
| tt, band 9 at 0.5983 V given, 2.5 ps, 16 points | 472 | −123.04 | −124.27 | −135.03 | −130.41 | 0.139 |
| tt, 10 ps, 8 points | 182 | −122.99 | −124.20 | −135.17 | −130.41 | 0.139 |

The kicks are read as the difference of two runs with the same breakpoints, so the tank's slower frequency at a longer step (about 2 MHz at 10 ps) drops out of the phase steps, and the 10 ps copy stays within 0.05 dB of the 2.5 ps deck at both corners. The other new decks are short: the ten pump-mismatch samples take about 7 s each, the edge slopes 3 s, the edge noise 14 s and the pump noise sweep 6 s at slow (development runs).

The whole bench took the following per corner run (cpu_minutes and wall_minutes of the bench itself, schematic, on a machine shared with other runs):

| Run | cpu_minutes | wall_minutes |
|---|---|---|
| before: whole CI run of 89f5943, tt, slow, fast (all benches at once on eight cores) | 16.34, 17.27, 17.15 | 16.13, 16.38, 16.38 |
| before: `signoff sim signoff/lifsynth.toml model --corner slow` at e03ba56 | 14.70 | 7.58 |
| after: the same at 9a7f2f2, slow | 21.84 | 10.07 |
| after: the same at 9a7f2f2, tt | 19.86 | 11.18 |
| after: the same at 9a7f2f2, fast | 22.88 | 10.83 |

The machine ran other work beside these runs, with a load of about 5 beside the e03ba56 run and 6 to 14 beside the 9a7f2f2 runs, which slows every deck, so the difference holds some of that. The new decks account for about 5 CPU minutes a corner: the VCO noise copy about 3, the ten samples about 1.2, the edges, the pump noise sweep and the model's phase noise table the rest. The wall time grows by the VCO noise copy after the channel, which the gain points, the loop filter, the divider delay and the edge noise run beside.

The model takes only the reset from the detector deck, the mean of the aligned up and dn pulse widths. We ran a copy of the deck at several steps (at most two at a time, outside signoff) and read the second, third and fourth pulse of each run.

| Figure | tt, 2 ps | tt, 8 ps | slow, 2 ps | slow, 8 ps | fast, 2 ps | fast, 8 ps |
|---|---|---|---|---|---|---|
| up_width_ps | 412.27 | 412.70 | 580.30 | 580.56 | 298.66 | 299.24 |
| dn_width_ps | 403.46 | 403.89 | 566.40 | 566.72 | 293.23 | 293.86 |
| CPU (s) | 99 | 26 | 115 | 31 | 106 | 29 |

The second and fourth pulses of one run differ by at most 0.02 ps at any step, so the 0.3 to 0.6 ps between the steps is the step's own error rather than noise. It grows as the square of the step (up_width_ps at tt is 412.36 at 4 ps and 412.92 at 10 ps), so the 2 ps figures are about 0.03 ps long themselves. At 5 ps the deck stops at every corner (doc/failures.md). With the 8 ps reset the whole bench at tt gives the same figures but for the last digit of four of them:

| Figure | 2 ps detector | 8 ps detector |
|---|---|---|
| pfd_reset_s (model.params) | 4.07869e-10 | 4.08298e-10 |
| jitter_pumps_ps | 0.7333 | 0.7335 |
| jitter_no_mismatch_ps | 1.2235 | 1.2237 |
| jitter_ps | 1.3433 | 1.3434 |
| spur_1837.4_dbc | −73.52 | −73.51 |

In the model's loop the reset is how long both pumps conduct in each reference cycle, so it moves the pump noise (through pump_duty) and the spurs a little. The pfd deck itself keeps its 2 ps step, because its own bench and the crossings run judge the reset against the 0.3 ns end of its budget at fast, where a longer reading would flatter it.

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
| 1 to 2 MHz short at both rails | with a band forced and the channel just above its top with vint and vprop at their rails, the VCO runs 1 to 2 MHz short, vint stays at its rail, locked never asserts in the 3000 or more cycles after the settle wait and lost is set (DR-31) |
| INT 10 and INT 28 in fractional mode, mode 3 | written as a start to a loop locked at 1842.0 MHz: cfg_err is set, the loop powers down and stays open for 20 µs with locked low, and p and the divider domain's INT stay within 8 to 31 |

## Results

Every figure below comes from the model. The corner columns are `lifsynth_model figures` on the parameter files that the model bench wrote outside signoff (`benches/model.sh` with LIFSYNTH_CORNER set, build/model/bench2/CORNER), from the block decks on the schematic at that corner with the circuits as committed (Kp section of 36 µm). At slow and fast the files were written before the bench took vcm from the bias deck, so their vcm_v line was replaced by the bias deck's vcm of the same run (577.1 and 635.2 mV) before the figures were run. The nominal column is the same command on tests/cases/model_nominal.params, the architecture's loop values with a synthetic tuning table, run again with the preset's time constant of 38 ns. Against the ideal preset only the lowest bandwidth of the cold sweep moved (0.992 MHz at 1865.0 MHz before), because there the count at v_hi fell by one and the trim rose two codes, and with it the ranges at two trim codes either side. The cold-start sweep waits for lock at each channel, so the next channel's calibration starts from the state that lock leaves.

| Figure | Limit | tt | slow | fast | nominal set |
|---|---|---|---|---|---|
| bw_low_mhz | at least 0.8 | 0.972 (after hops, 1880.0 MHz) | 0.881 (after hops, 1880.0 MHz) | 1.047 (cold start, 1868.4 MHz) | 1.002 (after hops, 1875.0 MHz) |
| bw_high_mhz | at most 1.2 | 1.062 (cold start, 1805.2 MHz) | 0.964 (cold start, 1812.4 MHz) | 1.146 (cold start, 1871.0 MHz) | 1.129 (1825.8 MHz) |
| pm_deg | at least 50 | 58.8 (1815.0 MHz) | 57.3 (1809.6 MHz) | 60.0 (1873.8 MHz) | 54.7 (1828.8 MHz) |
| cold_start_us | at most 50 | 44.2 | 44.2 | 44.2 | 44.2 |
| hop_us | at most 40 | 26.3 | 29.7 | 25.9 | 27.8 |
| jitter_ps, estimate | at most 1.5 at slow | 1.34 | 1.33 | 1.55 | 1.07 |
| jitter_no_mismatch_ps, estimate | | 1.22 | 1.18 | 1.44 | |
| frac_spur_dbc | at most −50, stretch | −50.3 (1872.2 MHz, 200 kHz offset) | −50.6 | −49.2 (not met) | −50.9 (1872.2 MHz) |

The jitter figures of this table took the VCO's noise, the edge jitter and the pump mismatch as typed-in budgets and the pump noise at 1 MHz only. At fast the modulator's part was larger (1.40 ps), because the loop is wider there. The estimate with every source simulated, and the frozen pump, is under Jitter and phase noise, and the model bench's figures from it follow.

| Figure | tt, CI run of 89f5943 | tt, 9a7f2f2 | slow, CI run of 89f5943 | slow, 9a7f2f2 | fast, CI run of 89f5943 | fast, 9a7f2f2 |
|---|---|---|---|---|---|---|
| bw_low_mhz | 0.9748 | 0.9751 | 0.8807 | 0.8817 | 1.0524 | 1.0519 |
| bw_high_mhz | 1.0602 | 1.0606 | 0.9536 | 0.9551 | 1.1510 | 1.1507 |
| pm_deg | 58.78 | 58.70 | 57.34 | 57.19 | 60.11 | 60.03 |
| cold_start_us | 44.202 | 44.202 | 44.202 | 44.202 | 44.202 | 44.202 |
| hop_us | 27.452 | 27.452 | 29.135 | 28.894 | 24.087 | 24.019 |
| jitter_ps, estimate | 1.380 (typed-in sources) | 1.143 | 1.306 (typed-in sources) | 0.879 | 1.618 (typed-in sources) | 1.438 |
| jitter_no_mismatch_ps, estimate | 1.265 | 1.075 | 1.178 | 0.823 | 1.484 | 1.376 |
| frac_spur_dbc | −50.25 | −54.39 | −50.59 | −56.17 | −49.04 | −51.67 |
| phase noise at 600 kHz, 3 MHz (dBc/Hz) | | −111.7, −112.9 | | −112.0, −114.6 | | −112.6, −111.5 |

The 9a7f2f2 columns are `signoff sim signoff/lifsynth.toml model` at each corner (schematic, with the frozen pump), the others the same bench in the whole CI run of 89f5943. The bandwidth, phase margin and hop moved by at most 0.2%, 0.15° and 0.24 µs at every corner, because the frozen pump's currents at each trim code, its output capacitance and the detector's reset and skew on its load changed a little, while the model's loop is as it was. The fractional spur fell by 3 to 6 dB, because its runs take the pumps' sampled 3σ (0.69 to 0.84% and 3.27 to 4.07%) instead of the budgets of 1.5% and 5%, and at fast it now meets the stretch row's −50 dBc. At tt the jitter channel is 1805.0 MHz with 0.75% and 3.53%, the VCO's deck gives −123.0 dBc/Hz at 1 MHz (band 9 at 0.5983 V), the edges 208 and 212 fs, and the modulator carries 1.10 of the 1.14 ps. At fast (1806.6 MHz, 0.84% and 4.07%, −122.7 dBc/Hz, 143 and 146 fs) the modulator carries 1.41 of the 1.44 ps, because the loop is widest there.

The bandwidth sits inside its window at every corner. It first missed the 1.2 MHz limit at tt and fast (1.265 and 1.349 MHz), because the VCO's settled Kp was 38.0 MHz/V in band 9 at tt against the 30 MHz/V of the loop values. A development copy of the loop bench's fit deck at tt (band 9, the real loads, 10 ps step, not kept as a bench) then held vprop 0.1 V above vcm after a settled start and read 35.9 MHz/V at 75 ns after the step and 36.1 MHz/V at 1.5 µs, so Kp(s) has no slow part to speak of and the model's Kp was right. The Kp section was made smaller (doc/vco.md), which brought Kp to 31.2, 31.8 and 30.3 MHz/V and the bandwidth to the figures above.

The design review's checks come from the same runs.

| Figure | tt | slow | fast | nominal set |
|---|---|---|---|---|
| channel_cal_fail, channel_lock_fail (DR-8) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| channel_lock_latest_cycles | 1217 | 1217 | 1217 | 1217 |
| pm_trim_minus2_deg (DR-3) | 59.4 (1815.0 MHz) | 57.9 (1809.6 MHz) | 60.5 (1873.8 MHz) | 55.5 (1828.8 MHz) |
| bandwidth, trim two codes under | 0.935 to 1.022 | 0.848 to 0.929 | 1.007 to 1.103 | 0.964 to 1.087 |
| pm_trim_plus2_deg (DR-3) | 58.1 (1815.0 MHz) | 56.7 (1809.6 MHz) | 59.4 (1873.8 MHz) | 53.9 (1828.6 MHz) |
| bandwidth, trim two codes over | 1.010 to 1.103 | 0.915 to 1.000 | 1.088 to 1.191 | 1.041 to 1.173 |
| Kv span at 1805.2 MHz, −2, none, +2 (DR-10) | 23, 25, 27 | 23, 25, 27 | 21, 23, 25 | 19, 21, 23 |
| band and trims | 6: 35, 31, 27 | 9: 35, 31, 27 | 2: 39, 35, 31 | 5: 44, 39, 35 |
| kv_*_bw_mhz | 1.062, 0.984, 0.910 | 0.988, 0.918, 0.851 | 1.200, 1.111, 1.029 | 1.217, 1.108, 1.026 |
| kv_*_pm_deg | 60.1, 61.3, 62.4 | 57.9, 59.2, 60.4 | 59.7, 60.8, 61.8 | 53.1, 55.2, 56.7 |

Every channel calibrates and locks at every corner. Two codes of trim (±4.4% in Icp) keep the phase margin at 56.7° or more at every corner, above the 55° that DR-3 aims at with ±12% of loop-gain error. Two Kv counts (8 to 10% of the span) move the trim by four codes, and at fast two counts low take the bandwidth at 1805.2 MHz to 1.200 MHz, the edge of the bandwidth rows. Note that the sweep's own trims already wander by up to two codes between neighbouring channels, which is the Kv count's quantization that DR-10 describes.

When these figures were made, each corner's bench took 29 to 31 CPU minutes (cpu_minutes) on a machine shared with other runs, most of it in the vco deck, which the vco bench runs as well. Its present run time is given under Model bench (Run time).

## What the model leaves out

The pumps switch instantly and carry no switch charge, charge sharing or equalizer dynamics, so the 0.8 to 0.85 gain and the lag that DR-14 measured on the pump's real load do not appear, and the static offset comes only from the table's up/dn mismatch. The divider has one fixed delay. The VCO has no amplitude, and its tuning is taken from settled frequencies with a small-signal lead-lag, not from a run under oscillation. At tt that lead-lag gives ratios of 0.86 (Ki) and 0.92 (Kp) with 40 and 18 ns, while DR-17 measured 0.76 to 0.8 under oscillation, so the model's phase margin is likely a little high. Kp is read at one band and scaled as f³, and the pump's down current is scaled from code 32. Noise enters the jitter estimate only, never the time-domain runs. The noise estimate's own limits are under Jitter and phase noise.

## Tests

`make model-test` runs tests/unit/model_*_test.cpp: parameter files (the nominal set, garbled and missing files, a preset_tau_s that is missing, garbled, infinite, zero or negative, a file with one band or two, and bands left incomplete), the preset (the op-amp output at e^−1 of a step up and of a step down after preset_tau_s, vint on the closed form of the two cascaded poles at 20 and 90 ns, equal time constants giving the double and triple pole, hold starting from the output it finds, and the output clamp), margins (a loop whose fc and PM follow by hand, the architecture's values at 1.005 MHz and 59.5°, the state equation against the closed form, the integral pump's sign, extremes in both orders, a Ki bump at one channel that the sweep reports there), the loop (channel ratios, settling within 1 kHz on a known decay, the divider period with the loop held, the rail flag at presets on both sides of its set points at both ends of vint, a cold start that locks at 44.2 µs, tone and spectrum of a sampled phase), the comparison (an identical run scores 0, a shifted sequence is realigned, Kp × 1.5 scores above 20%, trace files that are missing or garbled fail, a one-band file scores 0 against the full one, and figures, logic and a missing --band refuse a one-band file) and the design review's sweeps (locked 1214 to 1220 cycles after closure at three channels, cal_fail at 1976 MHz and a failed lock with pumps a thousand times too weak both counted, the counts in both orders, the trim two codes either side giving 1.08 in fc for 1.09 in Icp and failing beyond codes 0 and 63, the Kv offset moving exactly the v_hi count and the trim by the logic's own formula, and an offset beyond ±8 or an unreachable channel failing), and the noise (a spectrum read in log-log and held at its ends, the figures' group refused in part and each of its names and tables left out alone, garbled noise rows, spans and signs, 3σ of known samples in two orders and from each column, a pump's white density times the duty and its flicker times the duty squared, the VCO's white, flicker and FM parts at known slopes, the integral pump's noise in band at 2πN·i/Icp_int with the proportional pump's shaped away, the edges in band at (2πf)²·2(σref² + σdiv²)/fref, the VCO suppressed in band and free far outside it, groups added in rms, and a power law's integral).

`make measure-test` holds the VCO noise arithmetic's tests (tests/unit/vco_noise_test.cpp), among them the FM sweep squared into the model's table at known slopes, and a sweep that is missing, garbled, outside the offset or off the 1 MHz run by a factor of 2 or 4 in density failing.
