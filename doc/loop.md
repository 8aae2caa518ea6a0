# Closed loop on transistors

The loop bench (`benches/loop.sh`, signoff bench `loop`) runs the whole synthesizer on transistors at one corner: bias, PFD, both charge pumps, loop filter, VCO with its coil, divider and LO buffer, from `ip/lifsynth_analog.spice`. The modulator acts through d_cosim (Verilator, `rtl/lifsynth_mash.sv`) clocked by div, and p reaches the divider through a register of five kit flip-flops (sg13g2_dfrbpq_1) clocked by div. The reference is a 104 MHz pulse through a 520 Ω rppd and two sg13g2_buf_4, and the LO drives the receiver's polyphase network through 2 pF (`benches/polyphase_load.spice`). The channel is 1842.0 MHz in fractional mode (INT 17, FRAC 11937634), which crosses ratio 16.

## Start near lock

The bench starts the loop the way the sequencer would leave it after calibration, in four steps.

1. Band search. The VCO alone, with its bias cell and an estimate of its loads, is run at v_mid for four trial bands by successive approximation. The band nearer to the target of the two counted bands that bracket it is kept.
2. vint preset. The whole top is run for 62 ns with the loop held open (hold high, PFD disabled) at vint = 0.42 vdd and 0.58 vdd, and the VCO frequency is counted over 60 cycles. The preset is interpolated between them.
3. A third open run at that preset gives the divider edge times. Because the circuit is the same up to the closing time, the closed run reproduces them.
4. The closed run places the first reference edge 250 ps ahead of a divider edge, raises the PFD enable and drops hold 1 ns before it, and runs for 3 µs after closure.

The operating point is solved with hold high, so vint starts exactly at the preset. ngspice needs a `.nodeset` of the p register at ratio 17 to find it.

## Lock measurement

`lifsynth_measure lock` reads the record of the closed run (ref and div at the PFD inputs, the tank, the p register). It checks every divider period against the logged ratio by counting tank cycles, removes the modulator's accumulated quantization phase from the per-cycle ref-to-div error, and reports lock_us as the time after closure from which the 32-cycle mean of the corrected error stays within 20 ps of its final value, with no slip and no ratio error, held for 2 µs. doc/measure.md defines it in full. power_mw is the analog supply power averaged over the last 2 µs.

## Results

LOOP_RESULTS

## Run time

LOOP_CPU
