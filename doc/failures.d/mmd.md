### CML clock pair starved by a tail source

The first div23_cml had a mirrored tail source below a DC-coupled clock pair. With the tank at 0.6 V the lv NMOS needs about 0.62 V of Vgs for 150 µA at 4 µm, so the tail drain sat at 0.11 V, the latch swung 0.1 V and nothing divided. The clock is now coupled in through MIM capacitors and the clock devices act as the tails, biased from the ibias diode through rppd.

### Last cell out of step after range extension

With p4 low the last cell kept running (or held) some state of its own, and the first cycle after p4 rose ended at the third cell's mid-cycle sample. In an edge-level model 14 and 15 to 16 and above failed. A gate now parks the last cell in its end-of-cycle state (q low, modout high) while p4 is low, and clocks it on from any other state until it gets there.

### div tap that moved with the ratio

In an edge-level model of the chain, div was first the retimed rise of q2 (gated with modin2). At ratios 9 to 11 the swallows of the first two cells fall in the last q2 pulse, so the div edge sat two or three input cycles earlier than at other ratios, and every change into or out of those ratios gave one period wrong by that amount. div now comes from a retimer that loads q1, q2 and modin2 on the rise of q0, which is one input cycle before the cycle boundary at every ratio.

### p0 edge kicked the CML q master at slow

In a 30-period excerpt of the bench sequence at the slow corner, every change from an odd to an even ratio gave one period one cycle long (9 of 30 periods). p0 fell from the kit flip-flop in about 50 ps while the q master was tracking, and the charge through the switch's gate held q low for one extra input cycle. The CML swing at slow was only about 0.3 V, which left little margin. p now reaches the switch through about 31 kΩ of rppd (about 150 ps), and the bias diode was narrowed from 2.7 µm to 2.2 µm, which raises each clock device from 74 µA to 90 µA.

### Sequencer stepped twice per div edge

The adc_bridge in front of d_cosim had in_low below in_high, so div passed through an unknown state and Icarus saw two posedge events per edge. in_low and in_high are now both vdd/2.

### Operating point failed at ratio 8

The transient operating point did not converge at some p codes, because TSPC nodes float while the clock is static. The deck sets rshunt = 1e10, which only matters for the operating point.

### Bench run time

The full sequence (72 static and 82 walk periods, 1.31 µs at 8.8 ps steps) runs at about 2.5 s per simulated ns with the five kit flip-flops and the bias cell, which is about an hour a corner. The flip-flops take more than half of that. The PFD's flip-flop clock pin was replaced by an estimated 5 fF, which saves about a fifth. The first full run at tt was stopped by signoff's 30-minute time-out, so the bench needs a longer time-out (minutes in its [[bench]] entry) or a split into a static deck and a walk deck.
