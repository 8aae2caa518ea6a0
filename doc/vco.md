# VCO

The VCO is a complementary cross-coupled LC oscillator. An NMOS pair (2 × 128 µm / 0.26 µm) and a PMOS pair (2 × 320 µm / 0.26 µm) share one NMOS tail, which mirrors the 50 µA from the bias cell 66 times to about 3.3 mA. The tank nodes outp and outn run to the coil pins lp and ln through an estimated 0.3 Ω of route each. The tank capacitance is a fixed MIM capacitor between outp and outn, the four-bit band bank, the two varactor halves and the device and wire parasitics. The coil (ip/coil.spice) is an ideal 2 nH with 2.31 Ω in series (Q 10 at 1.84 GHz) and 100 fF from each pin to ground. It sits outside every drawn cell and has no corner spread.

Both varactor halves are built from sections of sg13_lv_nmos with rfmode=1, which selects the kit's non-quasi-static PSP model with the RF charge offsets. In a section the source and drain of a pair of varactors sit on the control voltage, and their gates are coupled to outp and outn through MIM capacitors of about three times their inversion capacitance. Each gate gets its DC level from a 20 kΩ rppd to a tap of a small ladder (10 µA from vdd, opened by en). The capacitance falls as the control voltage rises, so the frequency rises with both vint and vprop.

| Half | Sections | Varactor per side | Coupling MIM per side | Gate bias |
|---|---|---|---|---|
| Ki (vint) | 2 | 80 µm / 0.5 µm | 33 × 33 µm | vdd/2 and vdd |
| Kp (vprop) | 1 | 44 µm / 0.5 µm | 24.5 × 24.5 µm | 3vdd/4 |

The tank swing widens the C-V step of each section to about 0.5 V of control voltage. Two equal sections half a supply apart put their steps near the two ends of the vint range, so their sum has only a shallow dip at v_mid and the local Ki stays within the specification's factor of 1.5. Intermediate sections made it worse, because they stacked up at v_mid (see doc/failures.md).

The band bank has four binary-weighted branches. Each branch is a MIM capacitor from each tank node to an NMOS switch (8 µm square and 4.8 µm wide for the LSB, scaled by the weight). A high band bit opens the switch and removes the branch, so band 15 is the highest. The two plates of a branch are pulled through 40 kΩ to the band bit itself, so they sit at 0 V when the switch is on and at vdd when it is off, which keeps the open switch and its junctions reverse biased.

With en low the mirror input is shorted, the tail is off and the ladder opens, so the block draws leakage only and the tank nodes rest near vdd.

## Ports

| Port | Direction | Function |
|---|---|---|
| vint | in | integral tuning, 0.25 V to vdd-0.25 V |
| vprop | in | proportional tuning, around vcm = vdd/2 |
| band0..band3 | in | band code, CMOS levels, band0 the LSB |
| en | in | enable, active high |
| ibias | in | 50 µA sourced by the bias cell into a diode-connected NMOS |
| outp, outn | out | tank nodes, to the divider's CML input and the LO buffer |
| lp, ln | inout | coil pins |
| vdd, vss | supply | |

## Testbench

benches/vco.sp (signoff bench vco) runs all 16 bands at 8 vint points from 0.25 V to vdd-0.25 V with vprop at vdd/2, in one ngspice run. Each point is a transient of 10.8 ns with a 10 ps step, started from a kick of 0.5 V across the tank (.ic), and the frequency is taken from ten periods of v(outp)-v(outn) after 4 ns. vint and vprop are fed through the loop filter's last sections (15 kΩ with 2.2 pF, 40 kΩ with 0.3 pF), the band bits and en come from kit inverters, ibias comes from the bias cell, and each tank node carries a 30 fF MIM capacitor in place of the divider and LO buffer inputs. Ki is measured at v_mid ± 50 mV and Kp at vdd/2 ± 0.1 V in the band nearest 1842 MHz. Swing and power are read in band 8 at v_mid. A failed measurement stops the run with an error and no figures. The bench also prints the full table as tune_b<band>_v<k> in MHz with the vint points as tune_v<k>.

benches/vco_cap.sp (signoff bench vco_cap) reads the varactor load seen from vint and vprop by an AC analysis at 1 MHz around the DC operating point, with the tank not oscillating.

## Results

All figures are from the schematic (signoff sim with kit corners tt, slow and fast), bench vco. The tt column comes from a run of the same netlist made before the power-down point was added to the bench and before the start-up kick was reduced from 0.5 V to 0.1 V. The slow and fast columns come from the final bench.

| Figure | tt | slow | fast | Limit or target |
|---|---|---|---|---|
| fmin_mhz (band 0, vint 0.25 V) | 1736.9 | 1695.2 | 1766.6 | at most 1805 |
| fmax_mhz (band 15, vint vdd-0.25 V) | 1940.1 | 1913.4 | 1961.4 | at least 1880 |
| overlap_pct | 73.6 | 72.2 | 76.6 | at least 30 (target 40) |
| reach_margin_mhz | 15.8 | 16.3 | 17.1 | at least 2 |
| ki_mhz_per_v at v_mid | 69.2 (band 8) | 67.7 (band 11) | 60.2 (band 6) | about 65 |
| ki_spread | 1.44 | 1.47 | 1.48 | at most 1.5 |
| kp_mhz_per_v at vdd/2 | 27.9 | 33.7 | 30.3 | about 30 |
| swing_v, band 8 at v_mid | 0.75 | 0.58 (not met) | 0.88 | at least 0.6 |
| swing_min_v, all 128 points | 0.67 | 0.47 (not met) | 0.81 | at least 0.6 |
| power_mw, band 8 at v_mid | 4.04 | 3.02 | 5.18 | about 4 at tt |
| off_current_ua, en low | not run | 16.8 | 23.3 | leakage |
| off_swing_v, en low | not run | 0.0005 | 0.0005 | no oscillation |

The off-state current is the average from 8 ns to 10 ns after the kick with en low. The tank nodes are still charging towards vdd in that window, so the figure is an upper bound on the leakage rather than a settled value.

The swing is short at slow. At 1.14 V, ss and 85 °C the tail current falls and the tank loses more, so band 8 peaks at 0.58 V and band 0 at 0.47 V. A larger tail current at that corner (a bias that rises with temperature, or more headroom for the mirror) is needed and has not been tried.

The varactor load that the loop filter sees was read with bench vco_cap at tt, from the schematic, at the DC operating point with the tank not oscillating. Under oscillation the load is the average over the cycle and will differ.

| Node | Control voltage | Capacitance |
|---|---|---|
| vint | 0.25 V | 2.05 pF |
| vint | 0.6 V (v_mid) | 1.39 pF |
| vint | 0.95 V | 0.44 pF |
| vprop | 0.6 V (vcm) | 0.20 pF |

The Ki half is well above the 0.8 pF that the loop filter's R4i-C4i section was sized for, because reaching 65 MHz/V through coupling capacitors needs about 160 µm of varactor a side. The loop values must be checked with this load. The Kp half is inside its 0.4 pF.

## Tuning curves

At tt the band step is 9 to 11 MHz and a band spans 40 MHz at band 0 and 46 MHz at band 15, since the gain rises with frequency. Adjacent bands therefore overlap by about three quarters. In every band the frequency rises monotonically with vint. The local slope is about 55 MHz/V at the bottom of the vint range, peaks near 69 MHz/V at v_mid and falls to about 47 MHz/V over the last 0.1 V, which gives the spread of 1.44. Band 8 at tt, for example, runs from 1816.5 MHz at vint 0.25 V through 1835.0 and 1841.9 MHz at 0.55 and 0.65 V to 1859.3 MHz at 0.95 V.

Between the corners the whole table moves by about 2% (slow lower, fast higher), mostly because the MIM capacitors move by 10%. The tt range of 1737 to 1940 MHz was placed so that the slow corner still reaches 1880 MHz and the fast corner still reaches 1805 MHz with more than 10 MHz to spare. At fast the slope peaks near 0.74 V rather than at v_mid, and the spread is 1.48, close to the limit.

The full tables are printed by the bench as tune_b<band>_v<k>.
