# Closed loop

The whole analog top on transistors costs 25 to 30 minutes of CPU for each simulated microsecond at the 5 ps step that the tank needs on a lightly loaded machine, and up to four times that on a loaded one, so a run from a start near lock to 2 µs after lock would take hours a corner. The loop bench (`benches/loop.sh`, signoff bench `loop`) therefore makes two runs at each corner, as the specification allows. The settling run keeps the detector, both pumps, the loop filter, the preset selector and the bias cell on transistors (the level `lifsynth_control` of `ip/lifsynth_analog.spice`) and replaces the VCO and the divider with behavioural models fitted at the same corner. It gives lock_us. The ten-cycle run (`benches/cycles.sh`) runs the whole top on transistors for ten reference cycles, started in lock from the settled oscillator state that the fit's first short runs find. Both run at 1842.0 MHz in fractional mode (INT 17, FRAC 11937634), which crosses ratio 16, with the modulator acting through d_cosim and the 104 MHz reference through a 2 µm rppd and two sg13g2_buf_4.

`make loop` runs everything at tt into `build/loop/tt`. Under signoff the same script runs at every corner in `$SIGNOFF_DIR`. Some steps run side by side, and any step that fails stops the script with a non-zero status:

| Step | Deck | Starts after | Result |
|---|---|---|---|
| band search | benches/bands.sp | the bench's start | band |
| model's block decks, one at a time | benches/model.sh blocks | band search | blocks.params |
| oscillator fit | benches/vcofit.sp | band search | vcofit_start.txt from its first short runs, then fit.txt |
| ten cycles, run | benches/cycles.sh run | vcofit_start.txt | cycles/cycles_record.txt |
| divider delay | benches/divdelay.sp | vcofit_start.txt | div_delay_s in fit.txt |
| settling run, open | benches/settle.sp | fit and divider delay | div and reference edge times |
| divider sequence | benches/behav/sequence.sp | open settling run | ratio of every period, for the reference's place |
| settling run | benches/settle.sp | divider sequence | lock_us, settled.txt, lock_trace.txt |
| ten cycles, measurement | benches/cycles.sh measure | settling run, ten cycles and the block decks | cycle_count_errors, correction_sign_errors, tracking_errors, power_mw |
| comparison with the model | lifsynth_model compare | settling run | model_error_pct |

At most four ngspice processes run at once. The band search runs alone; it gives the band, from which the model's block decks start, one at a time, with the loop filter's deck reading its op-amp at this band and the fit's starting vint. The fit starts beside them, and as soon as its first short runs leave the settled start, the ten cycles start beside it and the divider delay runs; then the open and closed settling runs follow the fit. The ten cycles and the block decks end inside the critical path, which is the band search, the fit, the divider delay and the settling runs, and the bench waits for both only before the measurement of the ten cycles and the comparison. An earlier form waited for the block decks before starting the ten cycles and the divider delay, and ran the side decks at a lower priority, which under CI's load put them on the critical path (doc/failures.md).

## Oscillator and divider fits

The behavioural VCO and divider are fitted in the loop bench itself, at its corner, before the settling run. Every deck with the tank runs at the step of the ten-cycle run (trap, 5 ps maximum step), because trap runs the tank slow by (ωh)²/12 and a fit made at another step would carry another error (DR-16). At 5 ps that error is about 0.5 MHz, and the change when the loop's edges cut the step stays under 0.01 MHz (vco_step bench, tt).

### Band search

`benches/bands.sp` runs the VCO with its bias cell and an estimate of its loads (40 fF of MIM on each tank node) at vint = vprop = v_mid, at a 10 ps step, which is only used to choose the band. Each of the four trials of the successive approximation starts settled, as the vco bench's points do. The operating point of the trial's band gives the target of every slow node (the six varactor gates, both taps, the eight bank plates and the tail gate), and runs of 5 ns move each start value by the offset of its cycle average from its target until the gates and taps are within 0.7 mV and the plates within 5 mV. A trial takes three to six runs, and it starts from the corrections that the trial before it left. The frequency is counted over 7 periods of the trial's last run. The band nearer to the target of the two counted bands that bracket it is kept, as the logic will do.

### Fit transient

`benches/vcofit.sp` runs the VCO open loop with its real loads at the fit's step: the divider's CML input cell (dividing by 2, into an estimated 5 fF), the LO buffer into the receiver's polyphase network, the bias cell and the coil. vint and vprop come from ideal sources behind a short resistor, because the loop filter's R4-C4 would blur the steps.

Each control pin carries the loads that the top puts on it, the loop filter's C4 cap (C4i on vint, C4p on vprop) and the top's 10 fF of wire, and its source feeds it through two squares of rppd. The bench takes the cap sizes and the wire from `ip/loopfilter.spice` and `ip/lifsynth_analog.spice` and fails when it does not find exactly one of each. The varactors draw a current at twice the tank frequency from their channel side, and in the top it flows into C4, so vint carries a ripple of about 25 mV and vprop one of about 70 mV peak to peak (fast). The ripple raises the tank by about 1 MHz at fast, and an ideal source on the pin would short it and fit another oscillator. The rppd is far above the cap's 27 Ω at 3.7 GHz, so the pin sees the top's impedance, and it settles the pin within a few nanoseconds of each step. A 0 V meter at each pin gives the varactor current for the charge.

From an operating point the VCO takes microseconds to settle, because the gate-bias taps (10 pF each behind the ladder) take up the charge that the varactor gates shed when the oscillation starts, with a time constant of about 0.6 µs (vco_step bench). The fit therefore starts from a settled state. The control section first runs the VCO for 9 ns at a time and moves the start value (`.ic`) of every slow node (the six varactor gates, both taps, the eight bank plates and the tail gate) by the offset of its cycle average from its operating-point value, where no resistor carries a net current, until every offset is under 0.5 mV. It also starts the tank at its settled common mode and the tail node at its average, with a difference across the tank that starts the coil near its orbit current. This took 9 to 13 runs in the runs of the results below.

The deck then writes that start to `vcofit_start.txt` (band, step, vint0, vprop0, the start value of every slow node, of both tank nodes and of the tail, the tank difference at t = 0, and the tank's peak difference, common mode and frequency in the last short run) before the fit transient begins. The ten cycles and the divider delay start from it while the fit goes on.

The fit transient then holds (vint0, vprop0) for 50 ns and steps the controls one at a time, with 100 ps ramps, holding each plateau for 80 ns:

| Plateau | vint - vint0 | vprop - vprop0 |
|---|---|---|
| 0 | 0 | 0 |
| 1 | +50 mV | 0 |
| 2 | -50 mV | 0 |
| 3 | -50 mV | +0.1 V |
| 4 | -50 mV | -0.1 V |
| 5 | 0 | -0.1 V |
| 6 | 0 | +0.05 V |

vprop0 and vint0 are vdd/2. vint0 is the v_mid tap, which the sequencer presets before it closes the loop, so that the settling run and the ten cycles start at the fit's centre. The channel's vint lies within about half a band step of it, 14 to 60 mV over the corners, which the ±50 mV plateaus and the second-order terms cover (in a run of the bench at slow outside signoff, with the extracted pump, the fit put the channel 50 mV above v_mid).

### Fit

`lifsynth_measure vcofit` reads the fit record (tank difference, vint, vprop and the two source currents) from 30 ns before the first step. The frequency of each cycle is one over the time between rising zero crossings of v(outp) - v(outn). A cycle in which either control moves by more than 1 mV is left out, because no polynomial of the mean controls gives its mean frequency. The model is

```
f = f0 + ki di + kp dp + kii di^2 + kpp dp^2 + kip di dp + drift (t - t0)
di = ki_hf_ratio (vint - vint0) + (1 - ki_hf_ratio) lowpass(vint - vint0, ki_tau)
dp = kp_hf_ratio (vprop - vprop0) + (1 - kp_hf_ratio) lowpass(vprop - vprop0, kp_tau)
```

where the lowpass is first order and is applied to the recorded control waveforms. For given lead-lags the coefficients come from linear least squares over the cycle means. The two ratios (0.2 to 1) and time constants (2 ns to 100 ns) are searched on a grid, one path at a time, and then on a finer grid about the best. The lag is the gate-bias RC of the varactors (20 kΩ with 1 to 2 pF), and in a run of a few hundred nanoseconds anything much slower trades off against the static gain and the drift, so the search stops at 100 ns. The drift term takes up what is left of the start-up, and the fit file leaves it out.

The varactor capacitance is dQ/dV at vint0 and vprop0. The charge that each source has delivered is averaged over the last 10 ns of each plateau and fitted with a quadratic in that control plus a drift in time. Because the charge still relaxes with the gate RC, an 80 ns plateau reads it a few percent low.

The fit regresses on the pins' voltages (`--vint-pin`, `--vprop-pin`), averaged over each tank cycle as the ten cycles' measurement averages the top's vint and vprop. A cycle is left out when a source moves by more than 1 mV in it, because the ripple alone moves a pin by 25 to 70 mV in every cycle. The plateaus are found on the sources too. Both lags start at the first cycle's mean, because a pin's value in a single row is off by up to half its ripple. On the source voltages the pin's settling after each step (the rppd with C4 and the varactor, about 1.5 ns on vint) would go into the lead-lags.

A fit fails with an error, not a figure, when there are fewer than 200 cycles or five plateaus, when a control was not stepped, when ki or kp is not positive, when a lead-lag ratio sits at the bottom of its range, or when a capacitance is not positive.

### Divider delay

`benches/divdelay.sp` runs `ip/mmd.spice` at a static ratio 17 for 70 ns, driven from a sine with the tank's frequency, the peak difference and the common mode of the fit's last short run (vcofit_start.txt), through about 200 Ω a side as in the mmd bench. p comes from a register of five kit flip-flops clocked through an sg13g2_buf_4 on div, which stands for the logic's clock root, with D from kit tie cells, as in the loop, and the register starts holding 17. The divider starts in power-down, as in the mmd bench, and en rises through a kit buffer at 1 ns. div also carries 11 fF for the PFD's clock pin and the wire (estimated). The delay is read from the rising zero crossing of v(inp) - v(inn) to div at vdd/2 for two div edges, which must agree within 5 ps. It is known only modulo a VCO period, because a whole period moves the end of a count to the next tank cycle and changes nothing else, so the bench takes the value of at least 0.2 ns, a bound below any path through the CML cell, the retimer and the output stage.

The deck runs at a 10 ps step, not at the tank's 5 ps, because its source is an ideal sine and only the divider's edges set its step. The two steps were compared once on the same deck text at each corner, with the tank's swing and common mode from a short settled start of the fit deck at that corner (schematic, outside the bench, folders /tmp at the time). They agree within 1.2 ps, against the 2 ps allowed, and each step's two edges agree within 0.2 ps:

| Corner | 5 ps (ns) | 10 ps (ns) | CPU at 5 ps, 10 ps |
|---|---|---|---|
| tt | 0.43803 | 0.43895 | 42 s, 32 s |
| slow | 0.57743 | 0.57809 | 59 s, 35 s |
| fast | 0.34038 | 0.34154 | 43 s, 26 s |

At slow the deck's delay is under 0.2 ns and the bench adds a VCO period (0.543 ns).

### Fit file

The bench writes `fit.txt` in the run folder, one `name = value` a line in SI units, in this order. The ten-cycle run and its measurement read it.

| Name | Meaning |
|---|---|
| band | band of the band search |
| tstep_s | maximum time step of the fit, and of every deck with the tank |
| vint0_v, vprop0_v | operating point of the polynomial |
| f0_hz | frequency at vint0 and vprop0, settled |
| ki_hz_per_v, kp_hz_per_v | settled gains |
| kii_hz_per_v2, kpp_hz_per_v2, kip_hz_per_v2 | second-order terms |
| ki_hf_ratio, ki_tau_s | lead-lag of vint |
| kp_hf_ratio, kp_tau_s | lead-lag of vprop |
| cint_f, cprop_f | varactor capacitance seen from vint and vprop |
| div_delay_s | delay from the tank crossing to div |

## Behavioural oscillator and divider

The behavioural VCO (`benches/behav/vco.spice`) senses vint and vprop through B sources and loads them with the fitted capacitances, as plain capacitors because a kit MIM would add its corner spread a second time. Each control passes through its lead-lag (a 1 µA/V source into τ × 1 µF, so a lowpass of time constant τ, mixed with the direct value by the fitted ratio), and the polynomial gives the frequency. The node fctl carries half that frequency in GHz.

An XSPICE d_osc turns fctl into the digital node osc, which toggles once a VCO cycle. d_osc places each toggle from the frequency that it reads three quarters of the way into the cycle before, so the toggle falls at the interpolated crossing of the phase as an event. It needs no analog time point of its own, and it has no delay parameter that acts (the ngspice 45 model ignores rise_delay and fall_delay).

The divider (`benches/behav/lifsynth_divider_cosim.sv`) is a Verilator model in d_cosim that holds a counter and `rtl/lifsynth_mash.sv`, because ngspice takes one d_cosim library a process (see doc/failures.md). The counter is clocked by both edges of osc. A period ends on the toggle that completes its count, div rises there and stays high for two VCO cycles, and the count of the next period is the modulator's output loaded on that toggle, while the modulator itself is clocked by div. That is the transistor divider's latency of 0 with its p register (doc/mmd.md). The model's outputs (div and the ratio p of the current period) leave d_cosim after the digital delay and reach the analog side through dac bridges with 50 ps ramps. div goes through 0.6 kΩ of rppd and an sg13g2_buf_1, whose edge stands for the retimer's, into the divider's own output stage (mmd_output), which drives the PFD with the load it has in the product: the PFD's pin and the wire estimate inside lifsynth_control and an sg13g2_buf_4 for the logic's clock root. The p bits are only recorded.

The digital delay is the fitted divider delay less half the bridge ramp and less the rppd, the buffer and the output stage, which the open settling run measures (0.17 ns at tt). ngspice's dac bridge starts some of its ramps up to 2 ps late when the event comes from d_cosim's delay, so a few div edges carry up to 2 ps of extra delay. The settling run prints the largest such offset as div_wander_ps.

The bias outputs that fed the VCO, the divider and the LO buffer (ivco, idiv, ilo) end in diode-connected NMOS of the same sizes as the blocks' own input diodes.

### What the behavioural parts leave out

- the tank's amplitude and common-mode dynamics, its noise and the coupling of the tank into vint and vprop (the first closed loop showed vint pulled by about 60 mV at start-up),
- the varactor's charge beyond a constant capacitance at the operating point, and any lag slower than 100 ns,
- frequency terms above second order, which matter where vprop leaves the ±0.1 V of the fit,
- the divider's own jitter, its supply current and any dependence of its delay on ratio or swing (the delay is read at ratio 17), and the retiming of p,
- the LO buffer, which the fit includes only as a load.

## Settling run

`benches/settle.sp` is the settling run. It holds lifsynth_control on transistors (bias, reference buffer, PFD, both pumps, loop filter), the behavioural VCO and divider, the reference through rppd and two sg13g2_buf_4 into the reference buffer, and close and hold from PWL sources through rppd and an sg13g2_buf_1 each (DR-20). Both pumps run at trim code 32, since the trim logic does not exist yet, and en is high from the start. The PFD's flip-flops start from their reset state through `.ic` of their internal nodes, and the behavioural divider from its reset, so no latch depends on a free operating point (DR-19).

The start is the one the sequencer leaves after calibration. The band is the one of the band search, and vint is preset to the v_mid tap through the top's own preset path (vpre_sel held at 0 by a kit tie cell, the bias cell's preset string, the selector and the loop filter's preset switch). The operating point is solved with hold high, so vint starts at the tap, and the open run prints it as vint_preset_v. The loop therefore starts off frequency by the band's distance from the channel at v_mid, up to about half a band step, and the settling run includes pulling vint to the channel. A first run of 60 ns with the loop open gives the time and the index of a div edge near 50 ns and the time of the reference edge before it. Everything before closure is the same in both runs except the divider's delay, so the closed run knows where that div edge will be.

The phase error that the loop removes is the mean ref-to-div error, and the modulator's accumulated quantization phase moves each div edge by up to about a nanosecond from it. The bench therefore runs the behavioural divider alone from the same reset (`benches/behav/sequence.sp`, a few seconds), takes the ratio of every period of the run from it, and finds the mean quantization phase from that div edge on, T_vco times the mean of S in the notation of doc/measure.md. It was -469 ps for this channel and reset at every corner. The reference source is placed so that its edge at the PFD comes 250 ps before the mean div phase, which puts the first edge's raw error at 250 ps less that mean (about 720 ps), and close rises and hold falls 1 ns before the first of the two edges. The closed run stops 2 µs after lock. From 2.5 µs after closure the deck pauses every 0.5 µs, writes the record so far and runs the lock measurement on it (`judge.sh` in the work folder, which leaves its verdict in an ngspice script that the deck sources), and it ends at the first check at which the loop has locked and held for 2 µs. Without a lock it runs to 7 µs after closure, which shows a lock as late as the 5 µs of the lock rows.

`lifsynth_measure settle` measures the run as the lock measurement does (doc/measure.md), with the VCO edges taken from the toggle log of osc. It prints lock_us and writes `settled.txt` (vint_v and vprop_v as means over the last 64 reference cycles, lock_us, and the path of the per-cycle trace `lock_trace.txt`), from which the ten-cycle run starts.

### Time step

Without a tank the step follows the edges. The run has no 10 ps cap (DR-24), only a 0.5 ns maximum that keeps d_osc's frequency readings close together, and xtrtol is set to 7, ngspice's value for an analog deck, because the bridges would cut trtol to 1. The d_osc toggles and the modulator's events are digital and force no analog time point. The analog time points come from the PFD and pump pulses, the reference, div and p bridge edges and the 0.5 ns cap.

### Results

The table below comes from earlier runs of `benches/loop.sh` at each corner outside signoff (schematic), before the reference buffer, the settled band trials and the fit's control-pin loads, and before the top had its preset selector, when the bench preset vint to the channel's vint from a voltage source. The whole CI run of 8a10f3e gave lock_us 0.415, 1.309 and 0.424 µs at tt, slow and fast with the bench as it stands now (README, doc/run_time.md), and its fits and trials are in that run's folders.

| Figure | tt | slow | fast |
|---|---|---|---|
| band, band search at v_mid (MHz, bands tried) | 9 (8: 1828.7, 12: 1873.4, 10: 1850.6, 9: 1839.5) | 12 (8: 1789.9, 12: 1837.5, 14: 1862.4, 13: 1849.7) | 6 (8: 1859.0, 4: 1820.2, 6: 1839.2, 7: 1848.8) |
| vint0, vprop0 (V) | 0.6391, 0.60 | 0.6386, 0.57 | 0.6731, 0.63 |
| f0 (MHz) | 1842.565 | 1843.133 | 1842.822 |
| ki, kp (MHz/V) | 66.6, 31.8 | 78.4, 32.7 | 62.9, 30.6 |
| kii, kpp, kip (MHz/V²) | 33, -18, 6 | 52, -36, 3 | 3, -6, 6 |
| Ki lead-lag, ratio and τ | 0.88, 13.2 ns | 0.86, 13.5 ns | 0.89, 12.5 ns |
| Kp lead-lag, ratio and τ | 0.91, 4.9 ns | 0.92, 5.6 ns | 0.90, 4.2 ns |
| varactor load on vint, vprop (pF) | 1.16, 0.27 | 1.00, 0.24 | 1.27, 0.29 |
| fit residual, rms (kHz) | 16 | 14 | 23 |
| drift left out (kHz/µs) | 36 | 40 | 24 |
| tank peak difference (V) | 0.75 | 0.64 | 0.83 |
| divider delay (ns) | 0.438 | 0.577 | 0.340 |
| vint preset (V) | 0.6306 | 0.6240 | 0.6600 |
| lock_us | 0.434 | 1.251 | 0.665 |
| closed run, stopped at (µs after closure) | 2.5 | 3.5 | 3.0 |
| slips, ratio errors | 0, 0 in 259 cycles | 0, 0 in 363 cycles | 0, 0 in 311 cycles |
| spread of the 32-cycle mean after lock (ps) | 34.4 | 23.2 | 20.8 |
| settled vint, vprop (V) | 0.6321, 0.5960 | 0.6218, 0.5752 | 0.6611, 0.6270 |
| largest div edge offset against the toggles, div_wander_ps | 16.3 | 19.2 | 10.8 |

The band search of this table read each band after 250 ns and 120 ns of an unsettled start. The settled trials of the present bench read 8: 1829.9, 12: 1874.6, 10: 1851.7 and 9: 1840.6 MHz at tt, and 8: 1790.5, 12: 1838.3, 14: 1863.2 and 13: 1850.4 MHz at slow, about 1 MHz higher, and choose the same bands. With them the fit centres on vint0 0.6223 V at tt (f0 1841.46 MHz) and 0.6269 V at slow (f0 1842.23 MHz), and the settling run gave lock_us 0.434 at tt and 1.280 at slow.

Every corner locks well inside the 5 µs of the lock rows. The fit's kp now agrees with the vco bench's settled Kp within 5% (31.2, 31.8 and 30.3 MHz/V, doc/vco.md), since the fit steps vprop by ±0.1 V. The fit starts from settled values of the slow nodes, so its first plateau is flat and the lead-lags are short (the gate RC of the varactors).

With the start at the v_mid tap, runs of the bench outside signoff (`LIFSYNTH_CORNER=tt|slow bash benches/loop.sh` on the tree of 132ba84, schematic with the drawn pump's extracted netlist) gave the figures below, and the whole CI runs of f2ad980 and 529134f gave the same lock_us, ten-cycle figures, power and model_error_pct:

| Figure | tt | slow |
|---|---|---|
| band, channel's vint by the fit (V), vint preset (V) | 9, 0.6250, 0.6000 | 12, 0.6203, 0.5699 |
| lock_us | 1.049 | 2.415 |
| settled vint, vprop (V) | 0.6144, 0.6218 | 0.6044, 0.6096 |
| settling run, CPU (min) and simulated time after closure (µs) | 6.1, 4.0 | 7.1, 4.5 |
| ten cycles: count, sign and tracking errors | 0, 0, 0 | 0, 0, 0 |
| offset_change_ps, predicted_change_ps | −67.0, −69.0 | −55.3, −57.6 |
| channel after the reference trim (MHz) | 1840.567 | 1838.572 |
| power_mw | 13.32 | 10.48 |
| model_error_pct | 24.6 | 25.0 |

The first cycles now carry the pull-in from v_mid, 1.6 MHz at tt and 3.7 MHz at slow by the fit, as well as the reference's 250 ps, and the settling run's rms corrected error over its first 2 µs rose to 68 ps at tt and 146 ps at slow.

The corrected phase error below is the mean of the 32 cycles ending at each time after the first cycle (ps). It starts from the anchor of the first paired edge, so its final value is not the static phase error (doc/measure.md). The raw error of the first cycle was 719 ps at tt, which is 250 ps ahead of the mean div phase as intended.

| Time (µs) | tt | slow | fast |
|---|---|---|---|
| 0.35 | 542 | 552 | 540 |
| 0.5 | 446 | 437 | 452 |
| 0.75 | 421 | 394 | 429 |
| 1 | 425 | 413 | 431 |
| 1.5 | 430 | 424 | 437 |
| 2 | 430 | 424 | 442 |
| 2.5 | 437 | 436 | 447 |
| 3 | | 435 | 448 |
| final (last 64 cycles) | 434 | 438 | 448 |

The corrected error falls by about 300 ps in the first 0.6 µs, undershoots its final value by 13 ps at tt and 44 ps at slow, and comes back over a few microseconds with the integral path. The slow corner's deeper undershoot sets its later lock. The per-cycle traces are `build/loop/CORNER/lock_trace.txt` (time, raw and corrected error), and doc/lock_transient.png plots the one of tt from the whole CI run of 8a10f3e (doc/model_comparison.png plots that run against the model, doc/tuning_curves.png the vco bench of the same run).

The reference and div edges at the PFD carry about 10 ps of timing noise from the step: the div edges wander by up to 20 ps against the oscillator's toggles (div_wander_ps). The noise averages out in the 32-cycle mean, but it is there in every cycle of the run.

### Run time

DR-24 asked for the settling run's CPU on a 0.5 µs trial before the bench was built. The trial deck (the same detector, pumps, filter and bias, the behavioural parts with placeholder fit values, xtrtol 15, the loop closed at 20 ns without phase alignment) ran 0.52 µs in 62 s at tt and 61 s at slow, about 2.0 CPU minutes per simulated µs, with 73 accepted time points a reference cycle, on a lightly loaded machine. The same deck at tt with xtrtol 7 and with 15 needed 25 300 and 23 300 Newton iterations for 0.55 µs, so 15 saves only 8%, and the bench keeps 7.

The runs below were made with the bench as it stood before fac1a90 (the block decks two at a time beside the band search, the ten cycles and the divider delay after the block decks), on a machine that carried two to four other ngspice jobs of other work on its 8 cores (tt, and slow with the band search and fit of a first slow run that stopped in the divider delay, doc/failures.md). Their user CPU was:

| Step | ngspice processes at once | tt | slow |
|---|---|---|---|
| model's block decks (pfd, lfac, pumpdc, bias, pumpnoise, passives) | 2, beside the band search and the fit's start | about 2 min wall | about 2 min wall |
| band search (4 settled trials at 10 ps) | 3 | 0.60 min | 0.57 min |
| fit, settled start and 0.61 µs at 5 ps | 3, then 2 | 4.38 min | 4.03 min |
| ten cycles (136 ns at 5 ps) | 3 with the fit and the divider delay, then 2 | 3.3 min | 4.1 min |
| divider delay (70 ns at 10 ps) | 3 | 0.53 min | 0.67 min |
| settling run, open (60 ns) | 2 | 0.09 min | 0.13 min |
| settling run, to 2 µs after lock | 2, then 1 | 1.93 min (2.5 µs) | 3.05 min (3.5 µs) |
| settling run per simulated µs | | 0.77 min | 0.87 min |
| accepted time points a reference cycle | | 78.8 | 74.8 |
| loop bench, wall (loop_wall_min) | | 7.2 min | about 8.8 min (4.2 min for the rerun, plus the band search and fit) |
| loop bench, user CPU of every process | | 15.1 min | about 12.7 min |

A run at tt of the bench as committed in fac1a90 (`make loop`, schematic, with two other ngspice processes beside it in its first three minutes and nothing else after) took 20.5 minutes of wall time and 43.7 of user CPU: band search 0.69, fit 11.16, divider delay 1.97, open settling run 0.27, settling run 8.21 (2.5 µs, 3.28 per simulated µs, 85 accepted points a reference cycle, 4.6 Newton iterations a point, 14% of the points rejected), the ten cycles 15.2 (146 ns) and their 7 ns start run 1.36 minutes. Every deck there took two to four times the CPU of the runs above, which were made on a faster machine; the vco deck, for comparison, took 560 s at tt on that day against 333 s in the runs of doc/model.md. The critical path was then the fit and the settling run, about 20 CPU minutes, with the ten cycles (16.6 minutes from the fit's settled start) ending inside it. Its figures were those of the whole CI run of 8a10f3e at tt but for the last digit of model_error_pct (17.77 against 17.78).

A second tt run of the committed bench, on a machine a little more loaded, gave the same figures in 7.7 minutes of wall time and 16.3 of CPU (band search 0.61, fit 4.63, ten cycles 4.1, divider delay 0.45, settling run 0.12 and 2.14 minutes). The critical path is the band search, the fit, the open settling run and the settling run, 7.0 CPU minutes at tt, and the ten cycles end inside it. The same settling-run deck took 8.2 CPU minutes at tt in the runs of the results above, when eight to ten ngspice jobs shared the machine, four times its 1.93 minutes here. On a machine loaded as it was then, the bench's wall time at tt would be near 30 minutes, and most of it is the fit.

## Ten cycles on transistors

The settling run keeps the oscillator and the divider behavioural, so the loop bench follows it with ten reference cycles of the whole loop on transistors, started in lock. `benches/loop.sh` calls `benches/cycles.sh run` with the fit's settled start and its work folder as soon as both exist, and `benches/cycles.sh measure` with the finished fit and the model's parameters once the settling run is done. The script works in the subfolder `cycles/`. The deck holds the analog top (`ip/lifsynth_analog.spice`) with the coil and the polyphase load, the modulator through d_cosim, the p register of kit flip-flops clocked through an sg13g2_buf_4 on div (the logic's clock root), the reference through a 2 µm rppd and two sg13g2_buf_4, and close and hold each through an rppd and an sg13g2_buf_2. The band comes from the band search, both pump trims sit at code 32, and the channel is 1842.0 MHz (INT 17, FRAC 11937634). The time step is limited to the fit's own step (tstep_s, 5 ps), so that the tank and the fit carry the same integration error. `benches/lib/whole_loop.sh` holds the deck and its start, which `make loop-transistor` shares.

The script puts a 0 V meter between each pump output and the filter in a copy of the top. It finds the pump instance by its cell name and the two nets by the cell's port list, so the copy follows later edits of `ip/lifsynth_analog.spice`. Each meter reads the current from its pump into the filter.

| Meter | A reference that leads div must give |
|---|---|
| vmeter_prop, proportional pump into Rp-Cp | positive net charge, which raises vprop |
| vmeter_int, integral pump into the integrator's input | negative net charge, because the pump's up and dn are swapped inside the cell and the integrator inverts, which raises vint |

### Starting in lock

The loop starts open, with hold high and the detector disabled, and every node that settles slowly starts settled. The start comes from the oscillator fit's short runs (vcofit_start.txt, see Fit transient), which leave the VCO settled at the fit's vint0 and vprop0 with its real loads, mapped from the fit's instance `xvco` onto the top's `xtop.xvco`:

| Node | Start value |
|---|---|
| tank nodes xtop.outp, xtop.outn | the settled common mode plus and minus half the tank difference that drives the coil's orbit current (about 0.09 V) |
| tail xtop.xvco.tail, tail gate xtop.xvco.tg | their settled averages |
| six varactor gates, taps tap50 and tap75, eight bank plates | the fit's start values, whose cycle averages sit at their operating-point values |
| vint | below the preset (the v_mid tap through the top's own preset path, the fit's vint0) by the step that the tank's start puts on it |
| vprop | vcm, to which hold ties it |
| divider, p register, detector | the start of a ratio-17 cycle under the tank's starting difference and the p register holding 17 (`benches/lib/mmd_start.sh`), both detector flip-flops cleared |

When the tank starts on its orbit, the varactors' mean channel charge changes, and in the top that charge lands on C4i. vint then jumps by about 7 mV (fast) and leaks back to the preset through R4i with about 40 ns (R4i with C4i and the varactors), which moved the open tank by 0.5 MHz over the lead-in and on through the cycles. `cycles.sh` therefore runs the whole top open for 7 ns first (`whole_loop_vint_start`), takes the mean of vint over nine tank periods from 1 ns less the mean of the top's own vpre node over the same periods (printed as vint_preset_v and vint_kick_v) and starts vint that much lower (vint_start_v). vint's mean then stays within 0.6 mV of the preset through the lead-in, and from 8 ns on the open tank moves by under 0.02 MHz (fast and slow). vprop's jump decays within a few nanoseconds through the hold switches, so it needs no such start.

vprop starts at vcm where the fit settled at vdd/2 (7 mV away at tt), and the divider is the whole mmd where the fit has its input cell alone, which the start does not cover.

The open loop runs for a lead-in of 20 ns (LIFSYNTH_LEAD_NS) and stops 0.6 ns after the first div edge after it, which is the third div edge after the modulator's reset at 5 ns. The quantization phase below needs that edge, and the tank period is measured over the 20 tank cycles that end 0.6 ns before it. From the ratio in the p register (latency 0) and that period, the control section predicts the next div edge. A locked loop holds each div edge off its mean place by the modulator's accumulated quantization, T_vco (S - mean S) with S = Σ(y - FRAC/2^24), up to about a nanosecond, so the reference is placed 250 ps ahead of that mean place rather than of the edge itself. Otherwise the loop would see a step anywhere between about -0.9 and +1.3 ns. S comes from the p codes in the record since the modulator's reset, checked against the sequence recorded from the RTL (tests/cases/mash_y_1842.txt), and is printed as quantization_ps.

The reference period is trimmed at the same point to the ratio times the open tank's period, at the v_mid tap and vcm, with no allowance for any later move of vint or vprop (printed as channel_mhz, 1842.0 MHz untrimmed). The tank at v_mid lies up to about half a band step from the channel, so the trimmed reference can be up to about 0.3% from 104 MHz. So the loop starts on frequency, and nothing in the start hands it a frequency offset that would move the phase the way the loop corrects it (DR-29). An earlier start trimmed the reference for vprop's later move to its settled value, and that trim alone moved the offset by about 2 ps a cycle in the direction of the correction. The control section moves the reference pulse with `alter`, raises close and drops hold 1 ns before the edge, and resumes for ten reference periods and 2 ns. The record holds ref and div at the detector, lp and ln, the p register, vint, vprop and both meters.

### Measurement

`lifsynth_measure cycles` reads the record and the fit. Cycle k runs from the k-th reference edge after `--start` to the next one, and its offset is div edge k less reference edge k, positive when the reference leads.

| Figure | Meaning |
|---|---|
| cycle_count_errors | div periods, one a cycle, whose count of tank cycles differs from the p code sampled in that period (latency 0) |
| correction_sign_errors | cycles with an offset over 100 ps in magnitude in which either pump's net charge over the reference period around the edge has the wrong sign, plus one if the corrected offset has not moved at least half as far as the prediction, the same way |
| judged_cycles | cycles with an offset over 100 ps, which the sign check judges |
| tracking_errors | cycles in which the tank's frequency differs by more than 1 MHz from the fit |
| start_offset_ps | how far the reference leads the mean div phase at the first edge: the first offset less its quantization phase (`--quantization-ps`, the deck's quantization_ps) |
| end_offset_ps, offset_change_ps | the start plus the change, and the change of the corrected offset from the first cycle to the mean of the last three |
| predicted_change_ps | the model's change over the same ten cycles from the same start (`--predicted-change-ps`) |
| worst_tracking_mhz | tank less fit in the worst cycle, with its sign |

The command exits with status 1 after its figures when the start lies more than 20 ps from 250 ps or when fewer than five cycles were judged, because the ten cycles then test nothing.

The corrected offset removes the modulator's accumulated quantization phase from the first cycle on, as in the lock measurement (doc/measure.md), so the first cycle keeps its own quantization phase as a constant and only the change is compared. The review's linear loop predicts a fall from 250 to about 186 ps at tt (-64 ps).

The prediction comes from `lifsynth_model predict`, the C++ model (doc/model.md) with the parameters that the comparison step builds (`compare_params`, the block decks and this bench's fit). It starts as the ten cycles do: the same band, trim 32, vprop held at vcm, the modulator codes of the ten cycles from the closing edge (found in the model's first 64 modulator cycles) and the first div edge 250 ps plus the closing edge's quantization phase after the reference. The model's vint starts where its own oscillator gives the channel with vprop at vcm, because the transistor tank starts on its trimmed reference. The change is formed as in the measurement, from the first cycle to the mean of the last three. The settling run's own first ten cycles are not used, because a fault that both runs share (half the pump current, say) would then move the prediction with the run (DR-29).

The tank's frequency in a cycle is the count of whole tank periods between the first and the last tank edge inside it, over their span. The fit is averaged over the same span, with vint and vprop each passed through the fit's gate-bias lag (x·r + (1 - r)·lowpass(x, tau), r the high-frequency ratio), which starts settled at t = 0 (`--settled-from 0`), since the oscillator does. A `--table` file lists every cycle with its offset, corrected offset, both charges, mean vint and vprop, tank and fit frequency, ratio and count.

power_mw is the analog supply's power averaged over the ten cycles, printed by the deck.

### Results

All figures come from the schematic (nothing was drawn then), from one run of `benches/loop.sh` at each corner outside signoff (folders `build/loop/CORNER`, LIFSYNTH_REUSE=1 over the band search and the divider delay of an earlier run of the same bench), with the fit's pins loaded as in the top and vint's start step above, before the top had its preset selector, when the ten cycles started at the fit's vint0 near the channel from a voltage source on vpre. The fit and the prediction come from the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| cycle_count_errors | 0 | 0 | 0 |
| correction_sign_errors, judged_cycles | 0, 8 | 0, 8 | 0, 8 |
| start_offset_ps | 249.9 | 249.8 | 250.0 |
| offset_change_ps, predicted_change_ps (model) | -63.2, -68.5 | -45.2, -56.8 | -75.9, -80.6 |
| tracking_errors, worst_tracking_mhz | 0, -0.023 | 0, 0.011 | 0, -0.041 |
| power_mw | 12.61 | 9.91 | 15.74 |
| fit's f0 at vint0 and vdd/2 (MHz) | 1842.020 | 1842.577 | 1842.004 |
| open tank at vint0 and vcm, channel after the trim (MHz) | 1842.19 | 1842.77 | 1842.13 |
| vint preset (fit's vint0), vcm (V) | 0.6223, 0.6068 | 0.6269, 0.5781 | 0.6442, 0.6354 |
| vint's start step, vint_kick_v (mV) | 7.6 | 9.3 | 6.9 |
| model's vint on the channel (V) | 0.6189 | 0.6164 | 0.6416 |
| quantization at the closing edge (ps), first raw offset (ps) | 313.1, 563.0 | 313.1, 563.3 | 313.1, 563.1 |

Every div period counted its ratio, every pump charge had the sign of its offset, and the corrected offset fell by 92% (tt), 80% (slow) and 94% (fast) of the model's change from the same start, where half is needed. The closing edge is the start of modulator cycle 3, whose quantization phase puts the first raw offset near 560 ps, so the first cycles carry large offsets and eight of the ten are judged. The tank stayed within 0.05 MHz of the fit in every cycle at every corner.

Before the fit carried the pins' loads, the same bench gave worst_tracking_mhz 0.54 (tt), 0.34 (slow) and 0.996 (fast), with the tank above the fit in every cycle, and offset_change_ps -58.0, -36.9 and -68.5 against predictions of -69.5, -57.7 and -81.6 ps (fast read from its table).

### VCO's vprop pin on a dead net

The patch tests/faults/vco_vprop_dead.patch puts the VCO's vprop pin on a net of its own, fed from vprop through about 1 MΩ of rhigh and held by about 15 pF of MIM, so that the tank keeps vprop's start value over the ten cycles. It is applied by hand to a copy of the project and run outside CI. The run below is the whole loop bench at tt (`LIFSYNTH_CORNER=tt bash benches/loop.sh`) on a clone of the bench as described here, with the patch applied, and the first column of the earlier run is that of the bench before the fit carried the control pins' loads and before vint's start step (`bash benches/cycles.sh run` and `measure` on a copy).

| Figure | vprop pin on a dead net | vprop pin on a dead net, earlier start |
|---|---|---|
| cycle_count_errors | 0 | 0 |
| correction_sign_errors, judged_cycles | 1, 8 | 1, 8 |
| start_offset_ps | 249.9 | 250.3 |
| offset_change_ps, predicted_change_ps | -1.5, -68.4 | +7.3, -69.5 |
| tracking_errors, worst_tracking_mhz | 9, -2.87 | 9, -2.55 |

Both runs fail both rows, as they must. With its tank deaf to vprop the loop corrects only through vint, which moves the frequency too little in ten cycles, so the corrected offset moved by 1.5 ps where the model predicts a fall of 68 ps, and the tank stayed near 1842.1 MHz while the fit, which follows vprop's rise, asked for up to 2.87 MHz more. The start hands the loop no correction of its own. The same bench without the patch at tt gives offset_change_ps -63.2 against -68.5 and worst_tracking_mhz -0.02 (results above).

### Run time

The whole top with the p register and the reference, close and hold buffers holds 723 MOS devices (547 in the analog top, 160 in the p register, 16 in the kit buffers), 68 kit resistors and 56 MIM capacitors. The step is limited to 5 ps and ngspice's trtol is set back to 15, as in the loop bench.

The ten cycles now run 136 ns in all: the open run to the first div edge after the 20 ns lead-in (the third after the modulator's reset, at about 28 ns), 9 ns to the closing edge, the ten reference periods and 2 ns. They took 3.3 CPU minutes at tt (24.2 per simulated µs) and 4.1 at slow (30.3) in the runs before vint's start step, against 26 to 28 CPU minutes before (three open settle runs of 20 ns and a closed run of 203 ns with a 90 ns lead-in, on a machine shared with eight to twelve other ngspice jobs, which inflated every CPU figure of that time). In the runs of the results above they took 3.6 CPU minutes at tt (27.0 per simulated µs), 3.3 at slow (24.3) and 3.7 at fast (27.3), and the 7 ns run that finds vint's start step 0.27, 0.26 and 0.36 minutes more, on a machine shared with other work. About 88% of the time goes into loading the matrix, which is device evaluation in the PSP model, at about 3.1 Newton iterations a time point.

## Comparison with the model

The last step runs the C++ model from the settling run's start and compares the two corrected errors over the first 2 µs (`lifsynth_model compare`, doc/model.md). The model takes the other blocks from their own decks at the corner, which `benches/model.sh blocks` runs alongside the fit, and the oscillator and divider from this bench's fit, so that both sides share them. Its detector takes the input skew that benches/pfd_skew.sp measures at the corner (doc/pfd_pump.md). model_error_pct is the rms difference over the rms of the run's own corrected error about its final value.

| Figure | tt | slow | fast |
|---|---|---|---|
| model_error_pct | 17.1 | 27.4 | 14.3 |
| rms difference (ps) | 10.0 | 15.7 | 8.0 |
| rms of the run's corrected error (ps) | 58.3 | 57.2 | 56.3 |
| model less run, last 64 compared cycles (ps) | 4.5 | -8.1 | 4.2 |
| div less ref at the pins in lock, last 1 µs (ps) | -12.7 | 2.7 | -11.9 |
| detector skew given to the model (ps) | -0.19 | 0.31 | -0.67 |
| lock_us | 0.424 | 1.241 | 0.424 |
| divider delay (ns) | 0.428 | 0.564 | 0.332 |
| model_error_pct before equal detector edges | 32.4 | 43.7 | 24.9 |

The figures come from the schematic and the model, from runs of this bench's steps 1 to 4 and 6 outside signoff with the ten cycles left out (a copy of benches/loop.sh without step 5, and with the model's block decks run after the settling run rather than beside the fit). At tt the band search and the fit are those of the run before equal edges, reused because neither deck changed, and the divider delay was run again. The last row is the comparison of the results above, made before the reference buffer, when div reached the PFD through an sg13g2_buf_2 into 23 fF. The tables of the settling run and the ten cycles above also come from those earlier runs. With equal edges the divider delay at tt fell from 0.438 to 0.428 ns, because div no longer drives the p register's five clock pins directly, and lock_us at tt went from 0.434 to 0.424 µs. The slow run started from another anchor edge (mean quantization phase -313 ps against -469 ps), because the open run found a div edge 0.08 ns after probe_from, one period earlier than in the runs before equal edges.

Before equal edges the run ended below the model, by 27 ps at tt over the last 64 compared cycles. The reference reached the detector with 18 ps edges and div with 62 ps edges, dn fired 23.6 ps after up at tt, and the integral pump, which balances at the flip-flop outputs, held div that far further ahead of ref at the pins (doc/failures.md, Unequal edges into the detector). With equal edges the two end within 9 ps of each other at every corner, and tt meets the 20% row. At slow the model undershoots further than the run and stays 8 to 17 ps below it from 0.3 to 1.5 µs, a difference in the transient rather than an offset, and the row is missed there (doc/failures.md, Bridge edge taken from the next period, for a first slow run with a wrong divider delay). Fast meets the row at 14.3%.

## Whole transistor loop

`make loop-transistor` runs the whole loop on transistors at one corner (CORNER, tt by default) outside CI, from the settling run's start: the fit's band, vint preset to the v_mid tap through the top's own preset path, vprop at vcm, the reference at 104 MHz and 250 ps ahead of the mean place of a div edge, and the same explicit latch states, settled oscillator start and 20 ns open lead-in as the ten cycles. It takes the fit that `make loop` leaves in build/loop/CORNER/fit.txt (LOOP_FIT) and the settled start beside it (vcofit_start.txt), which the fit made at its vint0, the same tap. The deck judges lock every microsecond of simulated time (LIFSYNTH_CHECK_US) with `lifsynth_measure lock` on the record so far, and stops once the loop has locked and held for 2 µs, or after 8 µs (LIFSYNTH_RUN_US). It prints lock_us with the lock measurement's other figures, power_mw over the last 2 µs and its CPU time, and leaves the per-cycle trace in build/loop-transistor/CORNER/lock_trace.txt. When the record holds at least 32 reference cycles after closure, the script then compares the model with it (DR-25). The parameter file is built from the fit and the block decks that the loop bench left beside it, and the model starts from the run's vint preset with its first div edge 250 ps plus the closing edge's quantization phase after the reference, as the deck placed it. The figures are printed with the prefix recorded_, and `bash benches/loop_transistor.sh --compare FIT WORK` repeats this step on a finished run.

No run has yet reached lock and its 2 µs hold, which at 115 to 125 CPU minutes per simulated µs would take about five hours. The run below was made before the top had its preset selector (vint preset near the channel from a voltage source) and before the ten cycles' start changed, with three open runs that settled the varactor gates and a 90 ns lead-in. It ran at tt with LIFSYNTH_RUN_US=1 and LIFSYNTH_CHECK_US=1, from the loop bench's tt fit of the results above (band 9, vint preset 0.6306 V, Kp section of 36 µm), on a machine shared with eight to twelve other ngspice jobs. It ran 1.0 µs after closure, 103 reference cycles, in 125 CPU minutes with its 90 ns lead-in (open runs 3.8 minutes more). The lock measurement at its end gave no verdict, because the record is shorter than a lock and its hold. It found no slip and no ratio error, and the 32-cycle mean of the corrected error stayed within 20 ps of its final value from 0.49 µs after the first edge, where the settling run at tt locked at 0.43 µs. The analog supply took 12.65 mW over the last microsecond.

The corrected error (doc/measure.md, anchored at the first edge, the mean of 32 cycles from 0.5 µs and single cycles before) went as follows (ps), and doc/whole_loop_transient.png plots it:

| Time after the first edge (µs) | 0.1 | 0.2 | 0.3 | 0.35 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|---|---|---|
| corrected error, whole transistor loop | 0 | -14 | -144 | -191 | -222 | -173 | -227 | -247 | -248 | -245 |

This run started as the ten cycles did then, with its first offset 31 ps and the reference 250 ps ahead of the mean div phase, so its step of about 275 ps settles in the same direction and size as the settling run's and with no visible undershoot. The model was compared with this run as DR-25 asks, with `lifsynth_model compare`, the loop bench's tt parameter file (vprop referred to the bias cell's vcm) and the run's own start: band 9, trim 32, vint 0.63058 V, first paired div edge 30.7 ps after the reference. The search for the run's codes covers the modulator's first 64 cycles, because this channel's codes repeat every 104 cycles and the full search of 4096 finds a 1 µs record twice (at cycles 10 and 114). The run aligns on cycle 10. Over the record's 103 cycles the rms difference is 13.4 ps against the run's 99.8 ps about its final value, so the model's error is 13.5% (model against the whole transistor loop, schematic, 1.0 µs rather than the 2 µs of the model_agreement row):

| Time after the first edge (µs) | 0.08 | 0.15 | 0.23 | 0.31 | 0.38 | 0.46 | 0.62 | 0.77 | 0.92 |
|---|---|---|---|---|---|---|---|---|---|
| whole transistor loop (ps) | -3 | -100 | -185 | -231 | -252 | -253 | -243 | -244 | -241 |
| model (ps) | -19 | -124 | -206 | -247 | -265 | -265 | -255 | -250 | -241 |

The model settles 12 to 24 ps below the run until 0.6 µs and meets it at 0.9 µs (doc/whole_loop_model.png). It shows no static offset against this run, unlike against the settling run, which ends 30 to 40 ps below the model. Near 1 µs the whole loop holds vint at 0.635 V and vprop 6.6 mV under vcm, against 0.632 V and 10.5 mV in the settling run at lock.

A run to lock and its 2 µs hold needs about 2.5 µs after closure, five hours of CPU in one piece. We looked for a way to shorten it on copies of this deck (30 ns from the settled start, tt, development runs). The time goes mostly to the PSP model: a profile of 3 ns, set-up included, spent 40% of it in the model's compiled code, 12% in the maths library and 36% in ngspice itself. KLU in place of Sparse 1.3 took the same time (243 s against 237 s for 30 ns, identical time points). Raising the step limit from 5 ps to 10 ps saves under 20%, because the truncation error then holds the step near 5.5 ps (6334 against 7012 points). ngspice's snsave, which could split the run into pieces, ignores the command in any deck with an XSPICE device (tried on a small deck with one adc_bridge), and the modulator and its bridges are such devices.

An earlier run of the same deck with the previous Kp section was stopped at 0.59 µs after closure. Its corrected error fell by 298 ps in the first 0.35 µs and turned back by 15 ps after 0.44 µs.

## First closed loop on transistors

The first closed loop ran the whole top on transistors, in the form this bench had before the two runs (1.6 µs after closure at tt, schematic, with the p register of five kit flip-flops and the reference through kit buffers). It held frequency lock with no slip and no ratio error over 166 reference cycles, but it oscillated at about 3.1 MHz, with vprop swinging from 0.33 V to 0.8 V and the corrected phase error by about 500 ps peak to peak. The review traced the oscillation to the proportional pump's equalizing loop (DR-12) and the pump current's return through vcm (DR-13). While hold was high, the VCO's start-up pulled vint up by about 60 mV for the first 30 ns, so the tank couples into the control nodes more strongly than the loop filter's own bench shows.

That run took 62 minutes of CPU, 55 of them in the closed run, so the whole transistor loop costs about 34 minutes of CPU for each simulated microsecond (665 MOS devices, trtol set back to 15, steps limited to 20 ps). A 20 ns profile spent 86% of its time loading the matrix, which is device evaluation in the PSP model at about 9 µs a device and Newton iteration, with about four iterations a time step. The whole transistor loop from a start near lock at tt outside CI is not built in this form yet.
