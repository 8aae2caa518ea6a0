# Multi-modulus divider

The divider counts the VCO down by a ratio N = p[4:0] from 8 to 31. It is a chain of four 2/3 cells in the usual modulus-extension arrangement. Each cell divides its clock by 2, or by 3 once per output cycle when its modin is active and its p bit is 1. The first cell (div23_cml) is CML and runs from the tank. The other three (div23) are CMOS and each is clocked by the fo of the cell before it. p4 brings in the last cell, so ratios 16 to 31 use all four cells and ratios 8 to 15 use the first three.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | VCO tank nodes, 0.6 to 1.2 V differential around 0.6 V |
| p0 to p4 | in | ratio, CMOS levels, p0 the LSB, from a register clocked by div |
| en | in | enable, active high |
| ibias | in | 50 µA from ibias_div into a diode-connected NMOS |
| div | out | CMOS output, one rising edge per cycle, to the PFD and the p register |
| vdd, vss | supply | |

## Cells

Both cell types implement the same two registers, loaded on the rising edge of their clock: q_next = not (q or (modout and p)) and modout_next = q and modin, with fo = not q. A cell therefore raises modout for one of its own clock periods once per cycle, and when p is 1 it holds q low for one extra clock period right after that pulse.

The tank's common mode of 0.6 V leaves no room for a tail source below a CML clock pair at 1.14 V, so div23_cml couples the tank in through 150 fF MIM capacitors and lets the clock devices act as the tails. Their gates are biased through 40 kΩ rppd from the ibias diode, which sets 90 µA per clock device at rest. The loads are 2.6 kΩ rppd for a swing of about 0.47 V. The OR and AND of the two registers sit beside the data pair and are compared with a reference half a swing below vdd, because there is no headroom for a second level. p and modin are CMOS levels, so they switch their branch through a series NMOS. p reaches its switch through about 31 kΩ of rppd, because a fast p edge kicks the q master and at the slow corner cost it a toggle. The first cell reads p0 seven input cycles after the cycle boundary, so the slower edge costs no margin. A converter that mirrors both branch currents onto one node turns q into CMOS levels, and an inverter makes fo. The first cell's modout stays at CML level, because nothing reads it.

div23 uses single-phase (TSPC) registers with the logic in the first stage, 28 transistors a cell. The outputs are arranged so that neither ever holds a 1 across a clock edge, which keeps the TSPC output dip off fo and modout.

## Range extension and parking

With p4 low an OR gate forces the third cell's modin high, so the chain ends there. The last cell still holds whatever state it had, and a cycle that brings it back in is only right if that state is the one it has at the end of a normal cycle (q low, modout high). While p4 is low a gate therefore stops the last cell's clock once it sits in that state, and clocks it on from any other state (power-up, a leaked dynamic node) until it gets there, which takes two cycles at most. Two inverters delay the last cell's clock, which adds margin for p3 and p4.

## Output and load window

Each cycle ends on the input edge E at which q0, q1 and q2 all fall. The cells read their p bits at fixed input edges after E: the last cell reads p3 on its clock at E, and the park gate reads p4 there, then the third cell reads p2 at E + 4, the second p1 at E + 6 and the first p0 at E + 7. In cycles with p4 high the third cell also samples its modin (and so p4) eight input cycles before the next E. At ratio 8 these reads fill the whole cycle, so the only place where p can change between two sets of reads is between the first cell's read at E − 1 and the last cell's clock just after E.

div is taken there. A TSPC retimer clocked on the rising edge of q0 loads q1 and q2 and modin2, which are high together only across the last q0 pulse of a cycle. div therefore leaves the retimer on the q0 edge one input cycle before E at every ratio, and it falls two input cycles later. Other taps were rejected in an edge-level model of the chain. A tap on the rise of q2 moves with the ratio at 9 to 11, and a tap after E would give p3 one more cycle of latency than the other bits.

Through the CML latch, the converter, the retimer and the output stage, div rises 0.33 ns (fast) to 0.59 ns (slow) after that input edge, which at slow is just after E. The p register (kit flip-flops clocked by div) settles p another 0.12 ns (fast) to 0.24 ns (slow) later. The window closes at the last cell's clock, which comes through the chain 0.45 ns (fast) to 0.78 ns (slow) after E, and p had settled at least 0.44 ns (fast) and 0.37 ns (slow) before it. The window opens at the first cell's read at E − 1 for ratio 8, which p follows by more than 0.8 ns. These delays come from the 30-period runs in the results below.

With p sampled in the middle of div period j, the number of input cycles in div period j equals that sample, so the latency is L = 0.

## Enable

With en low the bias node is pulled to vss, which turns off every CML latch and the converter, and the converter output is pulled low so that fo stays high. The CMOS cells then stop with their clocks static, and div is held low by a NAND with en. The CMOS cells keep their state on dynamic nodes, which leak away over microseconds. The parking gate clocks the last cell back into its end state after the next enable. A restart from leaked nodes has not been simulated.

## Testbench

benches/mmd.sp drives inp and inn with a differential sine at 2.256 GHz (1.2 times 1880 MHz), 0.6 V peak-to-peak differential around 0.6 V, through about 200 Ω of rppd on each side. This is the low end of the tank swing. ibias comes from the bias cell. div drives an estimated 5 fF for the PFD's flip-flop clock pin and the clocks of five sg13g2_dfrbpq_1, which hold p[4:0]. Their D inputs come from benches/mmd_sequence.v through d_cosim (Icarus), also clocked by div, through dac bridges with 80 ps edges. The sequence holds every ratio 8 to 31 for three periods and then walks through all 81 ordered changes among 14 to 22. The deck writes mmd_record.txt, which `lifsynth_measure ratios` checks with latency 0, and prints mmd_power_mw (the mmd's own supply) and the 20 to 80% edge times of div.

The full sequence is 154 periods after two start-up periods at ratio 8, which the check skips. The deck runs it for 1.36 µs with time steps of at most 20 ps and `xtrtol` set back to 15, because the bridges would otherwise cut ngspice's trtol to 1 and triple the time points. That takes about 26 minutes of CPU a corner. The first full run at tt, with the sequence before the two start-up periods were added, gave ratio_errors = 0 over the 156 periods it checked and all 81 changes, but ratio 8 was held for only one checked period, so the coverage check failed. The two start-up periods were added for that reason.

Until then the corners were checked with a copy of the deck whose sequence is a 30-period excerpt: 18, 18, 18, 15, 16, 15, 22, 14, 22, 23, 24, 23, 8, 9, 8, 31, 8, 11, 12, 10, 20, 14, 14, 21, 15, 17, 16, 19, 18, 18. It crosses 16 both ways, changes p3 both ways, enters and leaves 8 to 12, and jumps between 8 and 31. Its record was judged by `lifsynth_measure ratios` with latency 0, without the coverage options.

## Results

All figures come from the schematic, in the 30-period excerpt of the mmd testbench described above, at the corner named.

| Figure | tt | slow | fast |
|---|---|---|---|
| ratio_errors, 30 periods, latency 0 | 0 | 0 | 0 |
| mmd_power_mw | 1.50 | 1.17 | 1.91 |
| div rise and fall, 20 to 80 % (ps) | 44, 42 | 58, 56 | 34, 32 |
| div after the retimer's input edge (ns) | 0.43 | 0.59 | 0.33 |
| p settled after div (ns) | 0.17 | 0.24 | 0.12 |
| last cell's clock after E (ns) | 0.59 | 0.78 | 0.45 |
| least time p settled before that clock (ns) | 0.43 | 0.37 | 0.44 |

The power is the mmd's own supply over the run, with the 50 µA reference counted in the bias cell. The full 154-period bench has not completed at any corner, and en low (leakage) has not been simulated.
