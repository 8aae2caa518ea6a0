# Bias, PFD and charge pumps

## Bias

The bias cell makes every reference from the supply and one kind of resistor. A ladder of four 50 kΩ rppd segments sets v_lo, v_mid and v_hi at a quarter, a half and three quarters of vdd and draws about 6 µA. A two-stage op-amp (NMOS pair, PMOS common-source output with a 50 µA sink, Miller capacitor with a nulling resistor) buffers v_mid onto vcm. It holds vcm within a few mV while Rp draws 30 µA either way, and with 5 pF on the pin it recovers from a 30 µA step within about 100 ns. Only that transient was run, with no open-loop phase-margin analysis.

The currents come from a single reference. A second op-amp forces v_mid across 60 kΩ of rppd (1 µm wide, the same width we suggest for Rp) through a PMOS, and every ibias pin is a PMOS copy of that 10 µA, in units of 5 µA. The pump currents therefore track Rp, as the loop needs. The other outputs track it as well, so they move with supply and resistor corner by about -15% to +20%. Both op-amp tails come from a seed current through an rhigh resistor, which needs no start-up circuit. With en low the mirror gates and the buffer's output gate are pulled to vdd, the seed and ladder are cut, and vcm is pulled to vss.

| Port | Function |
|---|---|
| en | enable, active high |
| vcm | buffered vdd/2 |
| v_lo, v_mid, v_hi | ladder taps at vdd/4, vdd/2, 3vdd/4 (unbuffered) |
| ibias_cpp, ibias_cpi | 40 µA and 5 µA, v_mid over rppd |
| ibias_lf | 10 µA |
| ibias_vco, ibias_div, ibias_lo | 50 µA each |

The figures below come from benches/bias.sp on the schematic. The loads on ibias_cpp and ibias_cpi copy the pump's input diode, and the other pins see generic diode-connected NMOS loads.

| Figure | tt | slow | fast |
|---|---|---|---|
| ibias_cpp (µA) | 40.7 | 34.6 | 48.2 |
| ibias_cpi (µA) | 5.11 | 4.34 | 6.05 |
| ibias_lf (µA) | 10.1 | 8.6 | 12.0 |
| ibias_vco, div, lo (µA) | 50.7 | 43.0 | 60.0 |
| vcm error against vdd/2 (mV) | -2.5 | -2.4 | -2.3 |
| v_lo, v_mid, v_hi over vdd | 0.249, 0.499, 0.748 | 0.249, 0.498, 0.748 | 0.250, 0.499, 0.748 |
| power (mW) | 0.353 | 0.281 | 0.450 |
| start-up to 1% of final (µs) | 0.16 | 0.20 | 0.11 |
| current with en low (µA) | 0.0015 | 0.0049 | 0.0006 |
| vcm shift, 30 µA sunk / sourced (mV) | +5.2 / -4.0 | +7.4 / -5.3 | +3.3 / -2.7 |
| vcm peak-to-peak over both 30 µA steps (mV) | 134 | 157 | 112 |

The load steps have 1 ns edges, far sharper than anything the loop filter produces, and vcm recovers from them within about 100 ns.

## PFD

Two kit flip-flops (sg13g2_dfrbpq_1) with D at en are clocked by ref and div. A kit sg13g2_a21oi_1 resets both when both are set or when en is low, and one sg13g2_buf_1 stretches the reset so that both outputs reach the rail before they fall. Each flop drives its true output through two inverters and its complement through a pass gate and one inverter, so the true and complement edges stay within 9 to 21 ps of each other (up against up_b, fast to slow). The up and dn paths are identical. In the loop every PFD output drives one pump's PMOS switch and the other pump's NMOS switch (the integral pump is wired inverted), so the loads match as well.

| Port | Function |
|---|---|
| ref, div | rising edges compared |
| en | low holds both flops reset |
| up, up_b | high while ref leads (up_b is the complement) |
| dn, dn_b | high while div leads (dn_b is the complement) |

The figures below come from benches/pfd.sp on the schematic. Both inputs run at 104 MHz from pulse sources through 1 kΩ into sg13g2_buf_1, and the outputs are loaded by both pumps, whose outputs are held at vdd/2.

| Figure | tt | slow | fast |
|---|---|---|---|
| up width, aligned (ps) | 396 | 561 | 289 |
| dn width, aligned (ps) | 391 | 553 | 285 |
| up to dn skew, rising (ps) | -3.6 | -4.7 | -2.6 |
| up_b to dn_b skew, falling (ps) | 6.0 | 9.0 | 4.1 |
| up width, div 200 ps late (ps) | 585 | 745 | 480 |
| dn width, div 200 ps late (ps) | 372 | 529 | 271 |

The reset is just under 0.3 ns at fast, and the outputs still reach the rail there.

## Charge pump

One cell serves both pumps. The input current is copied by two trimmed mirrors into a unit current, and eight times that unit flows in the up (PMOS) and down (NMOS) sources, which are always on. PMOS and NMOS switches steer each source either to out or to a dummy node. A follower (NMOS pair, 4 pF on its output) holds the dummy node at out, so a source sees little step when it is switched. A replica at one eighth of the output stage, with the same switches held on, sits between the pump's own sources. An amplifier compares the replica node with out and sets the PMOS gate, so the up current equals the down current at whatever voltage out is. Mirror devices are 1 µm long, and the output devices are 8 µm fingers, 384 µm (PMOS) and 256 µm (NMOS) wide.

The trim gain is close to 2^((code-32)/32). Bits 5 and 4 set the first mirror's ratio to (1 + trim5)(1 + 0.414·trim4)/2, where the product term is one leg behind two switches in series. Bit 3 removes 7 of the 44 units of the second mirror's diode, which raises its ratio by 2^(1/4). Bits 2 to 0 add 1, 2 and 4 units to the 44 output units of the second mirror, which interpolates linearly in steps of 2.3%. By construction every code step is an increase, and the step between quarter-octave points is about 2.6%. Only codes 0, 16, 32, 48 and 63 have been simulated.

| Port | Function |
|---|---|
| up, up_b | up source to out while up is high |
| dn, dn_b | down source to out while dn is high |
| ibias | diode-connected NMOS behind an enable switch, 40 µA (proportional) or 5 µA (integral) |
| trim5..trim0 | gain code, 32 is nominal |
| en | low turns every source off |
| out | pump output |

The figures below come from benches/pumpdc.sp on the schematic, with ibias from the bias cell. For the DC readings out is held by an ideal source. Mismatch is (up - dn) over their mean.

| Figure | tt | slow | fast |
|---|---|---|---|
| proportional up/dn at 0.5 V (µA) | 323.3 / 324.0 | 258.7 / 259.2 | 405.8 / 406.9 |
| proportional up/dn at 0.6 V (µA) | 333.1 / 333.2 | 263.6 / 263.6 | 422.3 / 422.7 |
| proportional up/dn at 0.7 V (µA) | 337.2 / 337.0 | 265.7 / 265.5 | 431.2 / 431.1 |
| proportional mismatch, 0.5 to 0.7 V (%) | -0.22 to 0.05 | -0.16 to 0.08 | -0.26 to 0.02 |
| integral up/dn at 0.6 V (µA) | 62.3 / 62.4 | 50.3 / 50.4 | 77.1 / 77.3 |
| integral mismatch, 0.5 to 0.7 V (%) | -0.41 to -0.02 | -0.39 to 0.03 | -0.39 to -0.10 |
| proportional up current at codes 0, 16, 32, 48, 63 (µA) | 181, 246, 333, 452, 600 | 144, 195, 264, 358, 475 | 229, 311, 422, 573, 762 |
| ratio to code 32 at codes 0 and 63 | 0.544, 1.802 | 0.546, 1.801 | 0.542, 1.805 |
| net charge per reference cycle in lock, proportional (fC) | 11.5 | 10.8 | 11.3 |
| net charge per reference cycle in lock, integral, inverted (fC) | 3.6 | 3.0 | 3.5 |
| supply power at code 32, proportional / integral (mW) | 0.62 / 0.11 | 0.47 / 0.09 | 0.82 / 0.15 |
| supply current with en low, each pump (nA) | 58 | 178 | not run |

The net charge comes from the PFD driving a second pair of pumps with ref and div from the same source. 11.5 fC at 333 µA is a static offset of about 35 ps.

## Open items

The integral pump gives about 62 µA rather than 40 µA at tt, so the ratio of the two pumps is 5.3 rather than 8. The output mirror runs in weak inversion at 5 µA in, and its diode sits near 0.2 V while the sources sit near 0.5 V, which adds close to 40% in this kit. A cascoded output mirror (or a follower that lifts the diode's drain to the sources' voltage) should fix it. A self-cascode was tried and left the lower devices in triode.

The trim spans 0.54 to 1.80 of code 32 rather than 0.5 to 1.96, because the same drain-voltage gain falls as the current rises. The code is monotonic at the five codes measured, and the full 64 codes were not run.

The reset pulse at fast is 285 to 289 ps, just under the 0.3 ns end of the budget.

The net charge per cycle in lock is positive at every corner measured. Its causes have not been separated, though switch charge and the few ps by which up_b lags dn are the likely ones. The loop removes it with a static phase offset of about 35 ps.

The mismatch figures are systematic only. Nothing here has been simulated with layout parasitics or mismatch samples, so the 3σ mismatch is still open.
