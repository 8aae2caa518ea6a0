# Closed loop on transistors

The loop bench (`benches/loop.sh`, signoff bench `loop`) runs the whole synthesizer on transistors at one corner: bias, PFD, both charge pumps, loop filter, VCO with its coil, divider and LO buffer, from `ip/lifsynth_analog.spice`. The modulator acts through d_cosim (Verilator, `rtl/lifsynth_mash.sv`) clocked by div, and p reaches the divider through a register of five kit flip-flops (sg13g2_dfrbpq_1) clocked by div. The reference is a 104 MHz pulse with 100 ps edges through a 2 µm rppd (about 0.6 kΩ) and two sg13g2_buf_4, and the LO drives the receiver's polyphase network through 2 pF (`benches/polyphase_load.spice`). The channel is 1842.0 MHz in fractional mode (INT 17, FRAC 11937634), which crosses ratio 16.

## Start near lock

The bench starts the loop the way the sequencer would leave it after calibration, in four steps.

1. Band search. The VCO alone, with its bias cell and an estimate of its loads, is run at v_mid for four trial bands by successive approximation. The band nearer to the target of the two counted bands that bracket it is kept.
2. vint preset. The whole top is run for 46 ns with the loop held open (hold high, PFD disabled) at vint = 0.42 vdd and 0.58 vdd, and the VCO frequency is counted over 40 cycles. The preset is interpolated between them.
3. A third open run at that preset gives the divider edge times. Because the circuit is the same up to the closing time, the closed run reproduces them.
4. The closed run places the first reference edge 250 ps ahead of a divider edge, raises the PFD enable and drops hold 1 ns before it, and runs for 2.2 µs after closure.

The operating point is solved with hold high, so vint starts exactly at the preset. ngspice needs a `.nodeset` of the p register at ratio 17 to find it, and it failed when the kit flip-flops of the p register were replaced by kit buffers driven straight from the modulator's bridges, so the register stays.

The closed run lasts 2.2 µs after closure so that a corner fits CI's 120 minutes (the bench has a 95-minute limit a corner). That is too short to show any lock, because the first 32-cycle window ends about 0.31 µs after closure and the measurement then needs 2 µs of record after the lock edge. The run length must grow once the loop is stable, and CI's time will need the two-run alternative or a faster deck.

## Lock measurement

`lifsynth_measure lock` reads the record of the closed run (ref and div at the PFD inputs, the tank, the p register). It checks every divider period against the logged ratio by counting tank cycles, removes the modulator's accumulated quantization phase from the per-cycle ref-to-div error, and reports lock_us as the time after closure from which the 32-cycle mean of the corrected error stays within 20 ps of its final value, with no slip and no ratio error, held for 2 µs. doc/measure.md defines it in full. power_mw is the analog supply power averaged over the last 2 µs.

## Results

The loop has not locked yet. The development run at tt (schematic, 1.6 µs after closure, the same deck with the p register of kit flip-flops) gave these figures:

| Figure | Value |
|---|---|
| band chosen, vint preset | 9, 0.630 V |
| VCO frequency at the preset, loop open | 1841.53 MHz |
| lock_us | not locked (printed as 1000) |
| slips, ratio errors | 0, 0 over 166 reference cycles |
| power_mw, averaged over the run | 12.2 |

The divider counted every period right (latency 0, the same as the mmd bench) and no cycle slipped, so the loop held frequency lock. But it oscillated at about 3.1 MHz: vprop swung from 0.33 V to 0.8 V, vint carried about 15 mV of the same tone and drifted down from 0.63 V to 0.57 V, and the corrected phase error swung by about 500 ps peak to peak around its mean. While hold was still high, the VCO's start-up pulled vint up by about 60 mV for the first 30 ns before it returned to the preset, so the tank couples into the control nodes more strongly than the loop filter's own bench shows.

The detector and pumps were checked on their own after that run, with the transfer deck now in benches/pdgain.sp (tt, schematic): the proportional pump delivers 341 µA × offset within ±100 ps of zero and 302 µA × offset at ±800 ps, with a static 9 fC a cycle, and the integral pump 38 µA × offset. That is the designed gain, so the oscillation does not come from a high detector-pump gain. Worked by hand with the designed Kp of 28 MHz/V, the proportional path's loop gain at 3 MHz is about 0.2, so a linear instability of the designed loop does not explain it either. One swap run was finished: the same loop with the bring-up model of the loop filter (ideal op-amp integrator, ideal Rp, Cp, R4 and C4 of the designed values, `LIFSYNTH_BEHAV=loopfilter`, 0.8 µs after closure, tt). It oscillated as well, at about 3.3 MHz with vprop swinging 0.35 to 0.75 V and no slip or ratio error, so the transistor loop filter is not the cause. The runs with the bring-up pumps alone and with bring-up pumps, filter and bias together did not reach their operating point, and the whole bring-up deck was run once, with a divider version since withdrawn, without reaching it either. The row lock_typical stays open with this figure.

## Run time

The development run took 62 minutes of CPU in all (band search, three preset runs of 62 ns, as the bench then had them, and 1.6 µs closed), 55 of them in the closed run, so the closed loop costs about 34 minutes of CPU for each microsecond simulated. That is on one core, with ngspice's trtol set back to 15 (XSPICE bridges otherwise cut it to 1 and triple the time points) and time steps limited to 20 ps. The loop deck holds 665 MOS devices (497 in the analog top, 160 in the p register, 8 in the reference buffers), 59 kit resistors and 48 MIM capacitors. At 2.2 µs after closure a corner therefore takes about 82 minutes of CPU, well over the 25 minutes a corner that the architecture allows, and the two-run alternative of the specification is not built. A 20 ns profile of the same deck spent 86% of its time loading the matrix, which is device evaluation in the PSP model at about 9 µs a device and Newton iteration, with about four iterations a time step.
