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

The model steps from event to event: rising and falling reference edges (the logic samples the divider's Gray count on the falling one), divider edges, their falling edges, the detector's reset, and the VCO start after en rises. Between events the pump currents are constant, so the filter advances exactly through the matrix exponential of [[A, B], [0, 0]]. The exponentials are kept in a small table by their exact step, because most spans between events recur to the bit, which saves more than half of them and changes no result. The VCO phase is the integral of f over the state, which the model takes by Simpson's rule on sub-steps of at most 0.25 ns, and a divider edge is placed where the phase reaches the next count, solved on the quadratic that the sub-step's three frequencies define. The divider output follows that crossing by the divider's delay and clocks the logic, whose new p sets the next count. While hold is high the op-amp output sits at the preset tap, vint follows it through R4i and the lags follow vint, all in closed form, so a calibration costs about 0.08 s.

The twin run replaces p by the exact ratio that the logic has loaded into its divider domain (INT + FRAC/2^24 in fractional mode), so its frequency settles without the modulator's dither. The logic still runs in the twin, and calibration is identical in both.

## Parameter files

A parameter file holds `name = value` lines in SI units and tables. A table starts with `table NAME COLUMN...`, has one row of numbers a line and ends with `end`. `#` starts a comment. Every name must be given exactly once, and a missing, unknown, repeated or garbled value, a table row of the wrong width, a tuning curve that does not rise or a pump table without codes 0 and 63 stops the model with the file and line.

| Table | Columns | Use |
|---|---|---|
| tuning | band, vint_v, freq_hz, ki_hz_per_v | F(band, vint) and its local slope, vint rising within each band |
| kp | band, kp_hz_per_v | Kp of each band at vprop = vcm |
| pump | code, prop_up_a, prop_dn_a, int_up_a, int_dn_a | pump currents at some trim codes including 0 and 63, interpolated geometrically between them |

The tuning and kp tables may hold some of the 16 bands only. The loop bench writes such a file for the comparison, with the one band of its oscillator fit. Every band that appears must be complete in both tables, with at least two points and its frequency rising, and any use of a band that the file lacks stops the model with an error that names the band. `figures` and `logic` sweep the bands, so they refuse a file that lacks any band and list the missing ones. `compare` only checks that the band given by --band is there.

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
| channel_cal_fail, channel_lock_fail | Counts over the cold-start sweep (DR-8). At every channel the sweep waits for the logic's own locked, for at most 4160 reference cycles (40 µs) after closure, which holds the SETTLE wait and the 64 slip-free cycles with room to spare. channel_cal_fail counts the channels whose calibration ended in cal_fail, and channel_lock_fail every channel where locked never rose, those with cal_fail included. channel_lock_latest_cycles is the slowest lock after closure, 1217 cycles in a clean start. |
| vint_settled_low_v, vint_settled_high_v, rail_clearance_mv | The lowest and highest vint at which the chosen band reaches its channel, over both sweeps, each with its channel, and the smallest distance from them to the rail flag's set points (0.26·vdd and 0.74·vdd, those of the railflag cell). A sweep with a failed channel prints a clearance of 0. |
| pm_trim_minus2_deg, pm_trim_plus2_deg | The margins of both sweeps again, with the trim of both pumps two codes under (minus2) and over (plus2) the code that the logic chose at each channel (DR-3). Each prints the least PM with its channel and the bandwidth range (bw_trim_minus2_low_mhz and so on). A code beyond 0 to 63 counts as a failure and sets the least PM and the lowest bandwidth to 0. |
| kv_minus2_pm_deg, kv_plus2_pm_deg | A cold start at 1805.2 MHz with the Kv count at v_hi two counts low and two counts high (DR-10), and one with no offset (kv_nominal). The model hides divider edges from the logic's counter, or adds one 2 ns after a real edge, at cycles 200 and 250 of the v_hi window, so the RTL is untouched and the span that the trim reads moves by exactly the offset. Each prints the span, cal_fail, the band and trim chosen and the bandwidth and PM at them (kv_minus2_bw_mhz and so on). |

Settling within 1 kHz is read per reference cycle as the VCO's mean frequency over that cycle, and the twin must stay within it to the end of the run, at least 10 µs later.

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
| Rp, Cp, R4p, C4p, Rv, C_vcmp, C_vcm, Ci, R4i, C4i, Rref, Cref | benches/model/passives.sp, each device of the loop filter's netlist with its own w and l at the corner |
| lead-lag ratio and time constant of both halves | benches/model/varlag.sp, small-signal from control to varactor gate |
| pump output capacitance and current noise at 1 MHz | benches/model/pumpnoise.sp, both pumps conducting |
| divider delay | benches/divdelay.sp, at the tank's swing |

Three groups are not simulated yet and come from the architecture's budgets, written as such in the parameter file: the 3σ random pump mismatch (1.5% and 5%), the VCO's phase noise (−122 dBc/Hz at 1 MHz with a 100 kHz flicker corner) and the detector and divider edge jitter (0.2 ps rms).

### Run time

The vco deck is the longest, and the bench runs it in three parts, as copies of the deck that run only some of its points: bands 0 to 7 and bands 8 to 15 side by side, with the other decks one at a time beside them, and then the four gain points and the swing point, in the band nearest 1842 MHz at v_mid that the two halves of the table give (the same choice the whole deck makes). Each part starts its first point cold, as the whole deck does its point 0. The loop filter's deck takes the channel's band and vint from the two halves and runs beside the gain points, and the divider delay deck takes the tank's swing from the gain points and runs last. The bench therefore never has more than three ngspice processes at once. Its blocks part, which the loop bench runs beside its own decks, runs them one at a time. The loop filter's deck (lfac) searches for the band and vint of 1842 MHz with seven tank transients and ends with two preset runs, while the model reads only its op-amp and vcm buffer figures. The model's copies are therefore given the channel and leave out the presets: the model bench gives the band that the vco deck reads Ki in and the vint of 1842 MHz in it, interpolated between the two table points around it, and the loop bench gives its own band and the fit's starting vint. On its own (`signoff sim benches/lifsynth_benches.toml lfac`) the deck still searches and runs the presets. The table gives each deck's CPU from its own ngspice process in `LIFSYNTH_CORNER=tt bash benches/model.sh` outside signoff (schematic, a machine shared with other runs), at 50c66d7 with the detector deck at 2 ps and at e060206 with it at 8 ps.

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

Every figure below comes from the model. The corner columns are `lifsynth_model figures` on the parameter files that the model bench wrote outside signoff (`benches/model.sh` with LIFSYNTH_CORNER set, build/model/bench2/CORNER), from the block decks on the schematic at that corner with the circuits as committed (Kp section of 36 µm). At slow and fast the files were written before the bench took vcm from the bias deck, so their vcm_v line was replaced by the bias deck's vcm of the same run (577.1 and 635.2 mV) before the figures were run. The nominal column is the same command on tests/cases/model_nominal.params, the architecture's loop values with a synthetic tuning table. The cold-start sweep waits for lock at each channel, so the next channel's calibration starts from the state that lock leaves.

| Figure | Limit | tt | slow | fast | nominal set |
|---|---|---|---|---|---|
| bw_low_mhz | at least 0.8 | 0.972 (after hops, 1880.0 MHz) | 0.881 (after hops, 1880.0 MHz) | 1.047 (cold start, 1868.4 MHz) | 0.992 (1865.0 MHz) |
| bw_high_mhz | at most 1.2 | 1.062 (cold start, 1805.2 MHz) | 0.964 (cold start, 1812.4 MHz) | 1.146 (cold start, 1871.0 MHz) | 1.129 (1825.8 MHz) |
| pm_deg | at least 50 | 58.8 (1815.0 MHz) | 57.3 (1809.6 MHz) | 60.0 (1873.8 MHz) | 54.7 (1828.8 MHz) |
| cold_start_us | at most 50 | 44.2 | 44.2 | 44.2 | 44.2 |
| hop_us | at most 40 | 26.3 | 29.7 | 25.9 | 27.8 |
| jitter_ps, estimate | at most 1.5 at slow | 1.34 | 1.33 | 1.55 | 1.07 |
| jitter_no_mismatch_ps, estimate | | 1.22 | 1.18 | 1.44 | |
| frac_spur_dbc | at most −50, stretch | −50.3 (1872.2 MHz, 200 kHz offset) | −50.6 | −49.2 (not met) | −50.9 (1872.2 MHz) |

The jitter row is judged at slow only, where the estimate is 1.33 ps. It splits into 0.94 ps from the modulator with the 1.5% mismatch (0.73 ps with none), 0.89 ps from the pumps, 0.22 ps from the filter's resistors, op-amp and vcm, 0.17 ps from the VCO and 0.04 ps from the edge budget. At fast the modulator's part is larger (1.40 ps), because the loop is wider there.

The bandwidth sits inside its window at every corner. It first missed the 1.2 MHz limit at tt and fast (1.265 and 1.349 MHz), because the VCO's settled Kp was 38.0 MHz/V in band 9 at tt against the 30 MHz/V of the loop values. A development copy of the loop bench's fit deck at tt (band 9, the real loads, 10 ps step, not kept as a bench) then held vprop 0.1 V above vcm after a settled start and read 35.9 MHz/V at 75 ns after the step and 36.1 MHz/V at 1.5 µs, so Kp(s) has no slow part to speak of and the model's Kp was right. The Kp section was made smaller (doc/vco.md), which brought Kp to 31.2, 31.8 and 30.3 MHz/V and the bandwidth to the figures above.

The design review's checks come from the same runs.

| Figure | tt | slow | fast | nominal set |
|---|---|---|---|---|
| channel_cal_fail, channel_lock_fail (DR-8) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| channel_lock_latest_cycles | 1217 | 1217 | 1217 | 1217 |
| pm_trim_minus2_deg (DR-3) | 59.4 (1815.0 MHz) | 57.9 (1809.6 MHz) | 60.5 (1873.8 MHz) | 55.5 (1828.8 MHz) |
| bandwidth, trim two codes under | 0.935 to 1.022 | 0.848 to 0.929 | 1.007 to 1.103 | 0.955 to 1.087 |
| pm_trim_plus2_deg (DR-3) | 58.1 (1815.0 MHz) | 56.7 (1809.6 MHz) | 59.4 (1873.8 MHz) | 53.9 (1828.6 MHz) |
| bandwidth, trim two codes over | 1.010 to 1.103 | 0.915 to 1.000 | 1.088 to 1.191 | 1.032 to 1.173 |
| Kv span at 1805.2 MHz, −2, none, +2 (DR-10) | 23, 25, 27 | 23, 25, 27 | 21, 23, 25 | 19, 21, 23 |
| band and trims | 6: 35, 31, 27 | 9: 35, 31, 27 | 2: 39, 35, 31 | 5: 44, 39, 35 |
| kv_*_bw_mhz | 1.062, 0.984, 0.910 | 0.988, 0.918, 0.851 | 1.200, 1.111, 1.029 | 1.217, 1.108, 1.026 |
| kv_*_pm_deg | 60.1, 61.3, 62.4 | 57.9, 59.2, 60.4 | 59.7, 60.8, 61.8 | 53.1, 55.2, 56.7 |

Every channel calibrates and locks at every corner. Two codes of trim (±4.4% in Icp) keep the phase margin at 56.7° or more at every corner, above the 55° that DR-3 aims at with ±12% of loop-gain error. Two Kv counts (8 to 10% of the span) move the trim by four codes, and at fast two counts low take the bandwidth at 1805.2 MHz to 1.200 MHz, the edge of the bandwidth rows. Note that the sweep's own trims already wander by up to two codes between neighbouring channels, which is the Kv count's quantization that DR-10 describes.

When these figures were made, each corner's bench took 29 to 31 CPU minutes (cpu_minutes) on a machine shared with other runs, most of it in the vco deck, which the vco bench runs as well. Its present run time is given under Model bench (Run time).

## What the model leaves out

The pumps switch instantly and carry no switch charge, charge sharing or equalizer dynamics, so the 0.8 to 0.85 gain and the lag that DR-14 measured on the pump's real load do not appear, and the static offset comes only from the table's up/dn mismatch. The divider has one fixed delay. The VCO has no amplitude, and its tuning is taken from settled frequencies with a small-signal lead-lag, not from a run under oscillation. At tt that lead-lag gives ratios of 0.86 (Ki) and 0.92 (Kp) with 40 and 18 ns, while DR-17 measured 0.76 to 0.8 under oscillation, so the model's phase margin is likely a little high. Kp is read at one band and scaled as f³, and the pump's down current is scaled from code 32. Noise enters the jitter estimate only, never the time-domain runs.

## Tests

`make model-test` runs tests/unit/model_*_test.cpp: parameter files (the nominal set, garbled and missing files, a file with one band or two, and bands left incomplete), margins (a loop whose fc and PM follow by hand, the architecture's values at 1.005 MHz and 59.5°, the state equation against the closed form, the integral pump's sign, extremes in both orders, a Ki bump at one channel that the sweep reports there), the loop (channel ratios, settling within 1 kHz on a known decay, the divider period with the loop held, the rail flag at presets on both sides of its set points at both ends of vint, a cold start that locks at 44.2 µs, tone and spectrum of a sampled phase), the comparison (an identical run scores 0, a shifted sequence is realigned, Kp × 1.5 scores above 20%, trace files that are missing or garbled fail, a one-band file scores 0 against the full one, and figures, logic and a missing --band refuse a one-band file) and the design review's sweeps (locked 1214 to 1220 cycles after closure at three channels, cal_fail at 1976 MHz and a failed lock with pumps a thousand times too weak both counted, the counts in both orders, the trim two codes either side giving 1.08 in fc for 1.09 in Icp and failing beyond codes 0 and 63, the Kv offset moving exactly the v_hi count and the trim by the logic's own formula, and an offset beyond ±8 or an unreachable channel failing).
