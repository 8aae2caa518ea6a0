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

Each CML output is coupled through 220 fF into an inverter that a 20 kΩ rppd from its output to its input holds at its own switching threshold. Its output is centred on the next inverter's threshold, so the duty cycle is set by the waveform's symmetry and not by an absolute level. The drivers are 20 µm NMOS and 50 µm PMOS. The PMOS width was set so that lo_p's duty cycle at its own mid-level stays within 1.4% of 50% at every corner.

With en low, the tail mirror is pulled to vss, the gate-bias divider is switched off, and a footer below the self-biased inverters opens. Their outputs then float high, both drivers pull low, and the block draws leakage only.

## Testbench

benches/lobuf.sp drives inp and inn with a differential sine at 1842 MHz, 0.6 V peak-to-peak differential around vdd/2, through 100 Ω rppd on each side. This is the lower end of the VCO's swing. ibias comes from the bias cell. lo_p and lo_n drive 2 pF cmim coupling capacitors into a two-stage RC polyphase network of rppd and cmim (R1 = 400 Ω, C1 = 220 fF, R2 = 100 Ω, C2 = 880 fF), with I+ and Q+ on lo_p, I− and Q− on lo_n, and 50 fF on every output. The network has no DC path, so the deck sets a 1 TΩ shunt on every node.

The swing is the peak-to-peak of v(I+) − v(I−) after the coupling capacitors, and duty_pct is the duty cycle of that difference. lo_p_duty_pct is lo_p's own duty cycle at the midpoint of its swing. Power is the buffer's own supply current times vdd over the last 10 ns of a 25 ns run.

## Results

All figures come from the schematic in the lobuf testbench at the corner named.

| Figure | tt | slow | fast | Requirement |
|---|---|---|---|---|
| lo_swing_mvpp (mV) | 1804 | 1602 | 2032 | ≥ 1000 |
| duty_pct, differential (%) | 50.0 | 50.0 | 50.0 | 50 ± 3 |
| lo_p_duty_pct (%) | 51.4 | 50.7 | 50.5 | |
| lobuf_power_mw (mW) | 5.13 | 4.08 | 6.20 | about 6 at tt |
| Supply current with en low (µA) | 0.012 | 0.013 | 0.013 | leakage |

At tt with twice the input swing (1.2 V peak-to-peak differential, a run of the same deck with only the amplitude changed), the swing was 1805 mV, the differential duty 50.0%, lo_p's duty 50.1% and the power 5.16 mW.

The differential duty cycle is 50% by symmetry, because both halves are identical in the schematic. Mismatch between the halves would move it, and no mismatch run has been made. The crossings of the corners have not been run.
