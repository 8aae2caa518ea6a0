# LO buffer

The LO buffer takes the tank voltage, isolates the tank from the load and drives the receiver's polyphase network rail to rail. It has three parts: a CML stage, a pair of self-biased inverters that turn the CML swing into CMOS levels, and a chain of three inverters on each side that ends in the drivers of lo_p and lo_n.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | VCO tank nodes |
| en | in | enable, active high |
| ibias | in | 50 µA from ibias_lo into a diode-connected NMOS |
| lo_p, lo_n | out | CMOS LO into the polyphase network's coupling capacitors |
| vdd, vss | supply | |

## Design

The tank common mode is near vdd/2, which would leave the CML tail in triode at 1.14 V. The pair is therefore AC-coupled through 150 fF and biased at about three quarters of vdd from an rppd divider, which leaves the tail mirror 0.25 to 0.29 V at the slow corner. The tail carries 500 µA (ten times ibias) into 1 kΩ rppd loads, so each CML output swings about 0.5 V and the tank sees only the gate capacitance of two 16 µm devices.

Each CML output is coupled through 220 fF into an inverter that a 20 kΩ rppd from its output to its input holds at its own switching threshold. Its output is centred on the next inverter's threshold, so the duty cycle is set by the waveform's symmetry and not by an absolute level. The drivers are 20 µm NMOS and 50 µm PMOS. The PMOS width was set so that lo_p's duty cycle at its own mid-level stays within 1.4% of 50% at every corner at the low end of the input swing.

With en low, the tail mirror is pulled to vss, the gate-bias divider is switched off, and a footer below the self-biased inverters opens. Their outputs then float high, both drivers pull low, and the block draws leakage only.

## Testbench

benches/lobuf.sp drives inp and inn with a differential sine at 1842 MHz around vdd/2, through 100 Ω rppd on each side, twice: at 0.3 V differential peak (0.6 V peak-to-peak), below the VCO's lowest swing, and at 0.9 V, the high end of its swing. ibias comes from the bias cell, and en comes through a kit buffer. lo_p and lo_n drive 2 pF cmim coupling capacitors into a two-stage RC polyphase network of rppd and cmim (R1 = 400 Ω, C1 = 220 fF, R2 = 100 Ω, C2 = 880 fF), with I+ and Q+ on lo_p, I− and Q− on lo_n, and 50 fF on every output. The network has no DC path of its own, so the deck sets a 1 TΩ shunt on every node.

The swing is the peak-to-peak of v(I+) − v(I−) after the coupling capacitors. lo_p_duty_pct and lo_n_duty_pct are the single-ended duty cycles of lo_p and lo_n, each at the midpoint of its own swing. lo_cross_rise_frac and lo_cross_fall_frac give the level at which lo_p crosses lo_n, on lo_p's rising and falling edge, as a fraction of the mean swing above its low level, so 0.5 is the middle. Figures of the high-swing run carry "high" in their names. Power is the buffer's own supply current times vdd over the last 10 ns of each 25 ns run. Every measurement is checked before it is used.

The two halves are identical, so a differential duty cycle is 50% by construction and cannot show a fault. The bench therefore no longer prints it. The single-ended figures do move, and the crossing shows directly how far lo_p and lo_n overlap.

## Results

All figures come from the schematic, from `signoff sim` runs of the lobuf testbench at the corner named. The budget for the duty cycle is 50 ± 3%, and the crossing is judged against the same band (0.47 to 0.53).

| Figure | tt | slow | fast | Requirement |
|---|---|---|---|---|
| lo_swing_mvpp, 0.3 V input (mV) | 1804 | 1602 | 2032 | ≥ 1000 |
| lo_swing_high_mvpp, 0.9 V input (mV) | 1805 | 1602 | 2032 | ≥ 1000 |
| lo_p_duty_pct, lo_n_duty_pct, 0.3 V input (%) | 51.4, 51.4 | 50.7, 50.7 | 50.5, 50.5 | 50 ± 3 |
| lo_p_duty_high_pct, lo_n_duty_high_pct, 0.9 V input (%) | 49.2, 49.2 | 44.7 (unmet), 44.7 (unmet) | 50.7, 50.7 | 50 ± 3 |
| lo_cross_rise_frac, lo_cross_fall_frac, 0.3 V input | 0.548 (unmet), 0.547 (unmet) | 0.517, 0.516 | 0.526, 0.526 | 0.47 to 0.53 |
| lo_cross_rise_high_frac, lo_cross_fall_high_frac, 0.9 V input | 0.473, 0.472 | 0.380 (unmet), 0.377 (unmet) | 0.534 (unmet), 0.533 (unmet) | 0.47 to 0.53 |
| lobuf_power_mw, 0.3 V input (mW) | 5.13 | 4.08 | 6.20 | about 6 at tt |
| lobuf_power_high_mw, 0.9 V input (mW) | 5.17 | 4.16 | 6.20 | |
| lobuf_off_ua, en low (µA) | 0.012 | 0.013 | 0.013 | leakage |

The single-ended duty cycle falls as the input swing grows, most at the slow corner, where it reaches 44.7% at 0.9 V. The stage-by-stage duty cycles of a development copy of the deck (slow, 0.6 V input) show the cause. The CML outputs are flat at vdd on the side that is off and rounded on the side that carries the tail current, so they spend 54% of a period above their mid-level at 0.6 V input (52% at 0.3 V). Each later inverter switches at its own threshold and not at the mid-level of its input, and the error grows from stage to stage to 45.5% at lo_p. Both halves move together, so lo_p and lo_n overlap and the crossing moves away from the middle.

Changing the driver PMOS alone cannot centre the crossing over the whole swing. At 47 µm instead of 50 µm the crossings at 0.3 V input were 0.516, 0.484 and 0.496 (tt, slow, fast), but at 0.9 V input they fell to 0.441 at tt and 0.351 at slow. A wider or longer tail mirror, a lower load, a smaller input capacitor and a higher or lower gate bias for the pair each moved the slow duty cycle at 0.6 V input (45.5%) by 2.5% or less, and none brought it within the budget. The driver stays at 50 µm, and the duty cycle at the high end of the swing is open. No mismatch run has been made, and the crossings of the corners have not been run.
