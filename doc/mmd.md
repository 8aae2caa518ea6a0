# Multi-modulus divider

The divider counts the VCO down by a ratio N = p[4:0] from 8 to 31. It is a chain of four 2/3 cells in the usual modulus-extension arrangement. Each cell divides its clock by 2, or by 3 once per output cycle when its modin is active and its p bit is 1. The first cell (div23_cml) is CML and runs from the tank. The other three (div23) are CMOS and each is clocked by the fo of the cell before it. p4 brings in the last cell, so ratios 16 to 31 use all four cells and ratios 8 to 15 use the first three.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | VCO tank nodes, 0.6 to 1.2 V differential around 0.6 V |
| p0 to p4 | in | ratio, CMOS levels, p0 the LSB, from a register clocked by div. p must settle at the divider's pins no later than 0.55 ns after div rises at the analog top's pin, at every corner; the p register's clock tree and wiring must keep within it (Output and load window) |
| en | in | enable, active high |
| ibias | in | 50 µA from ibias_div into a diode-connected NMOS |
| div | out | CMOS output, one rising edge per cycle, to the PFD and the p register |
| vdd, vss | supply | |

## Cells

Both cell types implement the same two registers, loaded on the rising edge of their clock: q_next = not (q or (modout and p)) and modout_next = q and modin, with fo = not q. A cell therefore raises modout for one of its own clock periods once per cycle, and when p is 1 it holds q low for one extra clock period right after that pulse.

The tank's common mode of 0.6 V leaves no room for a tail source below a CML clock pair at 1.14 V, so div23_cml couples the tank in through 150 fF MIM capacitors and lets the clock devices act as the tails. Their gates are biased through 40 kΩ rppd from the ibias diode, which sets 90 µA per clock device at rest. The loads are 2.6 kΩ rppd for a swing of about 0.47 V. The OR and AND of the two registers sit beside the data pair and are compared with a reference half a swing below vdd, because there is no headroom for a second level. p and modin are CMOS levels, so they switch their branch through a series NMOS. p reaches its switch through about 31 kΩ of rppd, because a fast p edge kicks the q master and at the slow corner cost it a toggle. The first cell reads p0 seven input cycles after the cycle boundary, so the slower edge costs no margin. A converter that mirrors both branch currents onto one node turns q into CMOS levels, and an inverter makes fo. The first cell's modout stays at CML level, because nothing reads it.

div23 uses single-phase (TSPC) registers with the logic in the first stage, 31 transistors a cell. The outputs are arranged so that neither ever holds a 1 across a clock edge, which keeps the TSPC output dip off fo and modout. Its ports are clk, p, modin, fo and modout, and en and enb (the mmd's enable and its complement) for power-down.

## Range extension and parking

With p4 low an OR gate forces the third cell's modin high, so the chain ends there. The last cell still holds whatever state it had, and a cycle that brings it back in is only right if that state is the one it has at the end of a normal cycle (q low, modout high). While p4 is low a gate therefore stops the last cell's clock once it sits in that state, and clocks it on from any other state (power-up, a leaked dynamic node) until it gets there, which takes two cycles at most. Two inverters delay the last cell's clock, which adds margin for p3 and p4.

## Output and load window

Each cycle ends on the input edge E at which q0, q1 and q2 all fall. The cells read their p bits at fixed input edges after E: the last cell reads p3 on its clock at E, and the park gate reads p4 there, then the third cell reads p2 at E + 4, the second p1 at E + 6 and the first p0 at E + 7. In cycles with p4 high the third cell also samples its modin (and so p4) eight input cycles before the next E. At ratio 8 these reads fill the whole cycle, so the only place where p can change between two sets of reads is between the first cell's read at E − 1 and the last cell's clock just after E.

div is taken there. A TSPC retimer clocked on the rising edge of q0 loads q1 and q2 and modin2, which are high together only across the last q0 pulse of a cycle. div therefore leaves the retimer on the q0 edge one input cycle before E at every ratio, and it falls two input cycles later. Other taps were rejected in an edge-level model of the chain. A tap on the rise of q2 moves with the ratio at 9 to 11, and a tap after E would give p3 one more cycle of latency than the other bits.

Through the CML latch, the converter, the retimer and the output stage, div rises 0.33 ns (fast) to 0.59 ns (slow) after that input edge, which at slow is just after E. The p register (kit flip-flops clocked by div) settles p another 0.12 ns (fast) to 0.24 ns (slow) later. The window closes at the last cell's clock, which comes through the chain 0.45 ns (fast) to 0.78 ns (slow) after E, and p had settled at least 0.44 ns (fast) and 0.37 ns (slow) before it. The window thus closes no earlier than 0.56 ns (fast) and 0.61 ns (slow) after div, and the fast corner sets the requirement on p in the port table, 0.55 ns after div at every corner. The window opens at the first cell's read at E − 1 for ratio 8, which p follows by more than 0.8 ns. These margins were read from 30-period runs of the version before the power-down devices, which added only the junctions of three minimum-size devices to each CMOS cell and one to the retimer's output. The full mmd bench (below) checks every ratio and change with the present cells.

With p sampled in the middle of div period j, the number of input cycles in div period j equals that sample, so the latency is L = 0.

## Divider delay

The loop's behavioural divider is fitted to the delay from the tank's rising differential zero crossing at E − 1 to div at vdd/2. It was measured in the whole analog top at ratio 17 with the loop open (band 9, vint and vprop at vdd/2), so the tank runs at its own swing, and div carries the PFD's flip-flop clock pin, the clock pins of the five kit flip-flops of the p register and the top's 8 fF wire estimate (`benches/lib/mmd_start_check.sh`, schematic).

| Corner | tt | slow | fast |
|---|---|---|---|
| delay at the third div edge (ps) | 439 | 576 | 342 |
| delay at the first div edge (ps) | 433 | 569 | 337 |
| tank differential peak over the last cycle (V) | 0.76 | 0.64 | 0.87 |

The tank was started with a 0.2 V kick and is still growing, so the first edge, about 9 ns after the start, sees a smaller swing. The third edge, about 28 ns after the start, gives the figure for the fit. With the mmd alone, driven from an ideal 0.8 V differential peak sine at 1842 MHz through 200 Ω a side with an estimated 5 fF for the PFD's clock pin, the delay of the first edge at tt was 425 to 432 ps over all 24 ratios.

## Enable and power-down

With en low the bias node is pulled to vss, which turns off every CML latch and the converter, and the converter output is pulled low so that fo0 stays high. Three small devices in each CMOS cell then set its dynamic nodes: the first stage of the q register is pulled low and the second stages of both registers are pulled high. Each cell so rests with its clock high, q low, modout low and fo high, which holds the next cell's clock high. modout of the last cell is low as well, so the park gate stays high and the last cell's clock follows fo2, which is high. Every stage is then driven to a rail, and no stage rests near mid-rail. The retimer's output is pulled low, so div gives no edge when en rises.

The three devices meet only off stacks while en is low and are off while en is high, so they leave the running divider alone. An edge-level model of the chain shows that, from this state and any state of the first cell, every div period from the first one is right at every ratio.

After en rises, the clock gates of the CML cell charge through their 40 kΩ resistors, and the first div edge comes 19 ns (tt), 27 ns (slow) and 12 ns (fast) later. In the mmd bench every period from that first edge is right.

An earlier power-down ran the CMOS cells from a rail switched by a PMOS header with an NMOS clamp. It converged in this bench but broke the operating point of the closed-loop deck, and was withdrawn.

## Start state

The whole transistor loop starts every latch from an explicit state with `.ic` instead of searching for an operating point. `benches/lib/mmd_start.sh` provides two shell functions for that:

    . benches/lib/mmd_start.sh
    mmd_start xtop.xmmd 17 0.2 >> deck.sp
    mmd_register_start 17 xp0 xp1 xp2 xp3 xp4 >> deck.sp

`mmd_start PREFIX RATIO [VDIFF]` prints `.ic` lines that put the mmd instance PREFIX into the state it has just after the input edge E that starts a cycle of RATIO, with the ripple through the CMOS cells complete. It works out that state from a logic model of the chain (the same equations as above), run for twenty cycles at the ratio. t = 0 must fall in the high half of that input cycle, with v(inp) above v(inn), which is what the usual kick (lp above ln) gives. VDIFF is v(inp) − v(inn) at t = 0. When it is given, the CML clock gates are set to 0.6 V ± VDIFF/2 (their rest bias is 0.60 to 0.62 V over the corners), so that their coupling capacitors start charged to the tank's difference. Without it those gates start equal, and the clock is offset by the kick for about 6 ns. The values are written in terms of the deck's parameter vdd. `mmd_register_start RATIO FLOP0 ... FLOP4` sets both latches of the five kit flip-flops (sg13g2_dfrbpq_1) of the p register to the ratio, p0 first, since div is high at E.

| Nodes under PREFIX | State |
|---|---|
| x0.qm, x0.qmb, x0.qs, x0.qsb | q of the first cell, master and slave equal (CML low is vdd − 0.4 V) |
| x0.mm, x0.mmb, mod0, x0.msb | modout of the first cell, master and slave equal |
| x0.ckp, x0.ckn | CML clock gates, only when VDIFF is given |
| x1.qx, x1.qy, x1.q, x1.mx, x1.my, mod1 | both registers of the second cell, all three stages |
| x2.qx, x2.qy, x2.q, x2.mx, x2.my, mod2 | the same for the third cell |
| x3.qx, x3.qy, x3.q, x3.mx, x3.my, mod3 | the same for the last cell, with its clock low (parked) at ratios 8 to 15 |
| rq, ry | retimer, div high since E − 1 |

At ratio 17 the chain is at q = 0, 0, 0, 1 and modout = 0, 0, 1, 0 (first cell first). From this state the first div rising edge follows the (N − 1)-th rising zero crossing of the tank after t = 0 by the delay above, and every later one N crossings further on.

`benches/lib/mmd_start_check.sh CORNER [RATIO]` tests the functions on the whole analog top with the loop open (close low, hold high, vint held at the v_mid tap through the top's preset selector, band 9, mid trims, en, close and hold through kit buffers). It starts from an operating point with the tank kick (0.2 V), the mmd's state and the register's state as `.ic`, with p from the five kit flip-flops clocked by div and their D inputs tied to kit tie cells. It runs three div edges (about 32 ns at ratio 17), counts the tank cycles in every div period from the first edge, and prints the delays, the tank's peak, and how the operating point was reached.

| Corner (ratio 17) | tt | slow | fast |
|---|---|---|---|
| operating point: Newton iterations | 1210 | 1409 | 1035 |
| ratio errors, periods checked from the first edge | 0 in 2 | 0 in 2 | 0 in 2 |
| analysis time (s) | 311 | 300 | 275 |

ngspice reached each of these operating points with its dynamic gmin stepping, in well under a minute. Without the `.ic` lines, with only a `.nodeset` of p as the old loop deck had it, the same deck's operating point at tt failed (gmin and source stepping, then the transient start) with the present cells, and it had passed with the cells before the power-down devices, which is the same fragility that the review found in the loop deck.

The functions were also checked on the mmd alone, at tt at all 24 ratios and at slow and fast at ratios 8, 15, 16, 17 and 31 (ideal 0.8 V differential peak sine at 1842 MHz from its peak at t = 0, VDIFF = 0.8, p from the kit flip-flops clocked by div, two periods after the first edge). Every period from the first div edge had its ratio, and the first edge came 425 to 432 ps (tt), 561 to 565 ps (slow) and 330 to 337 ps (fast) after crossing N − 1. That is the divider's delay, so the state is the cycle start and not a neighbouring one, which would move the first edge by a whole tank period (543 ps).

## Testbench

benches/mmd.sp drives inp and inn with a differential sine at 2.256 GHz (1.2 times 1880 MHz), 0.6 V peak-to-peak differential around 0.6 V, through about 200 Ω of rppd on each side. This is the low end of the tank swing. ibias comes from the bias cell, which is on from the start. div drives an estimated 5 fF for the PFD's flip-flop clock pin and the clocks of five sg13g2_dfrbpq_1, which hold p[4:0] and start at ratio 8 (`.ic` on their slaves). Their D inputs come from benches/mmd_sequence.v through d_cosim (Icarus), also clocked by div, through dac bridges with 80 ps edges.

The divider starts in power-down. Its initial operating point gives mmd_off_ua, the mmd's own supply current with en low, and en rises at 1 ns through a kit buffer. The sequence then runs two periods at ratio 8, holds ratios 8 to 22 for two periods each, walks through the 64 ordered changes among 14 to 22 that the holds do not already make (a → a and a → a + 1 are made by the holds), and holds 23 to 31 for two periods each. That is 114 periods, 2100 input cycles, with all 24 static ratios held for two checked periods and all 81 ordered changes among 14 to 22. The walk is an Euler path from 22 to 14, which makes each change exactly once.

The deck writes mmd_record.txt, and `benches/mmd_post.sh` checks it with `lifsynth_measure ratios` at latency 0, with the threshold at vdd/2 of the corner (from SIGNOFF_VDD) and every period from the first div edge checked (`--skip 0`), so the periods right after en rises are checked too. The input cycles are counted on the falling zero crossings of the tank, because at tt the rising crossings lie within about 8 ps of the div edge at 2.256 GHz, where the count would depend on interpolation. It also drops a repeated final time point, which ngspice sometimes writes at the end of this mixed-mode run. The deck prints mmd_power_mw (the mmd's own supply from 40 ns to the end) and the 20 to 80% edge times of div, and every measurement is checked before it is printed.

The run is 980 ns with time steps of at most 20 ps and `xtrtol` set back to 15, because the bridges would otherwise cut ngspice's trtol to 1 and triple the time points. The previous sequence held each static ratio for three periods and walked all 81 changes after them, 1.36 µs in all. The present one checks the same ratios and changes and cuts the CPU time from about 26 to about 15 minutes a corner.

The run's time points are set by the 20 ps limit itself: a 60 ns copy of the deck at tt took 3030 time points (development runs, schematic), and at a 40 ps limit 1531, so the truncation error allows more. But at 40 ps the first ten div edges came 430 ps earlier than at 20 ps, almost one input period, so the divider counted differently from its start on, while at 10 ps they came within 4 ps of 20 ps. The limit therefore stays at 20 ps. About nine tenths of the run's CPU goes into loading the matrix (3.7 Newton iterations a time point, 1509 equations), and the five kit flip-flops of the p register hold about a third of its transistors. ngspice's bypass option changed nothing (the same iterations and time).

## Results

All figures come from the schematic. The mmd bench figures are from runs of benches/mmd.sp and benches/mmd_post.sh outside signoff with the present cells. A `signoff sim` run of the mmd bench at tt gave the same figures and met the divider_ratios row.

| Figure | tt | slow | fast |
|---|---|---|---|
| ratio_errors, periods checked from the first div edge | 0 in 117 | 0 in 116 | 0 in 118 |
| static_missing, changes_missing | 0, 0 | 0, 0 | 0, 0 |
| mmd_power_mw | 1.50 | 1.17 | 1.92 |
| div rise and fall, 20 to 80 % (ps) | 48, 44 | 59, 57 | 39, 35 |
| mmd_off_ua, en low (µA) | 0.0086 | 0.0095 | 0.0063 |
| CPU time of the run (s) | 896 | 863 | 917 |

The power is the mmd's own supply while dividing, with the 50 µA reference counted in the bias cell.

The powerdown bench holds every enable of the whole analog top low and reads the supply current at its operating point (`signoff sim`, schematic). The share of each block comes from a copy of the same top with a 0 V meter in each block's supply, which gives the same total.

| Supply current with every enable low (µA) | tt | slow | fast |
|---|---|---|---|
| current_ua, powerdown bench | 1.03 | 2.79 | 0.24 |
| VCO | 0.95 | 2.59 | 0.21 |
| charge pumps | 0.037 | 0.12 | 0.007 |
| loop filter | 0.008 | 0.027 | 0.001 |
| LO buffer | 0.012 | 0.013 | 0.013 |
| bias | 0.003 | 0.009 | 0.001 |
| PFD | 0.002 | 0.002 | 0.004 |
| mmd | 0.005 | 0.005 | 0.006 |

The shares were read before the bias cell had its preset string, whose header now adds 0.015, 0.022 and 0.006 µA to the bias line, which the total above includes.

Before the power-down devices the same bench gave 48.97 µA (tt), 19.28 µA (slow) and 109.7 µA (fast), almost all of it in the three CMOS cells.
