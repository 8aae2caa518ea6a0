# Rail flag

The rail flag tells the control logic that the integrator's output has run to either end of its range, so that the lock detector can hold locked low when the VCO sits a few MHz short of its channel at a rail (DR-31). It is a window comparator on vint with two comparators, one for each end, that share a resistor ladder and a small bias branch of their own. vint_rail is high while vint lies below about 0.26·vdd or above about 0.74·vdd, which is 0.31 V and vdd − 0.31 V at 1.2 V. The flag is asynchronous, and the logic passes it through its own two-flop synchroniser (doc/control.md).

| Port | Direction | Use |
|---|---|---|
| vint | in | integrator output, a gate input only |
| en | in | enable, active high |
| vint_rail | out | CMOS flag, high while vint is near either rail, low while en is low |
| vdd, vss | supply | |

The cell is placed in the analog top beside the VCO, on the same vint net that carries R4i, C4i and the Ki varactors, and vint_rail is a port of lifsynth_analog.

## Design

The thresholds are taps of a ladder of 50 units of rhigh (23.7 kΩ each, about 1 µA at 1.2 V) across the supply, so every threshold is a fixed share of vdd and tracks the supply as the logic's definition does. A vint below 13 units (0.26·vdd) or above 37 units (0.74·vdd) sets the flag. While a comparator's flag is set, a pair of pass devices moves its reference one unit inward, so vint must come back by about 24 mV at 1.2 V before the flag clears. We used rhigh because the 1.2 MΩ would take about 2.3 mm of rppd at 0.5 µm width. Only the ratios matter, so rhigh's spread and temperature coefficient do not move the thresholds.

The low comparator compares vint with a tap near 0.3 V, which no NMOS pair can take, so it has a PMOS pair with an NMOS mirror load. The high comparator has an NMOS pair with a PMOS mirror load. Each pair feeds a second gain stage whose device is twice the load device and whose current source is one tail, so at balance the first stage's output sits exactly where the second stage is at mid-swing. Without that stage the high comparator tripped about 75 mV below its tap (doc/failures.md). Two inverters follow each comparator, and two NOR gates give vint_rail as the OR of both decisions gated by en.

Both tails and both second-stage sources are copied 1:1 from one branch, a PMOS diode, 650 kΩ of rhigh and an NMOS diode in series, which carries about 0.5 µA. Its current moves with the diodes' thresholds and the supply, which changes only the comparators' speed. The cell draws 2.7 to 4.6 µA in all, and the bias cell is not touched.

The vint devices are 1 × 0.5 µm, so vint sees 2.7 fF at mid-range and at most 4.5 fF (the device on at a threshold), under 0.2% of the 3 pF on that node.

With en low the ladder and the bias branch are switched off, every comparator node is pulled to the rail that keeps its decision clear, and the NOR holds vint_rail low. The cell then draws leakage only.

## Testbench

benches/railflag.sp drives vint from a slow ramp through a copy of R4i and C4i (15 kΩ rppd, 1.61 pF cmim), from 0.6 V up to vdd − 0.15 V, down to 0.15 V and back to 0.6 V, at about 5 mV/µs. en comes through a kit buffer, and vint_rail drives the input of an sg13g2_buf_1 that stands for the logic's synchroniser. The four switching points are the values of vint where vint_rail crosses vdd/2. The bench fails unless exactly four flag edges come in sweep order, and unless the flag is low in power-down and with vint mid-range. It also prints the ladder taps, so that the comparators' own offset can be read apart from the ladder. The supply current is averaged over 5 µs in power-down and 5 µs after enable, and the capacitance on vint comes from an AC run at 1 MHz at seven levels of vint from 0.25 to 0.95 V.

## Results

Schematic, `signoff sim benches/lifsynth_benches.toml railflag --corner tt|slow|fast`, 9 to 11 CPU seconds a corner. Set is where the flag rises as vint moves toward a rail, and clear is where it falls as vint comes back.

| Corner | vdd | Low set | Low clear | High clear | High set | Hysteresis, low and high | On | Power-down |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 V | 0.310 V | 0.337 V | 0.861 V | 0.889 V | 27.3 and 27.2 mV | 3.48 µA | 1.3 nA |
| slow | 1.14 V | 0.294 V | 0.320 V | 0.818 V | 0.844 V | 26.3 and 26.2 mV | 2.73 µA | 1.9 nA |
| fast | 1.26 V | 0.325 V | 0.354 V | 0.905 V | 0.933 V | 28.3 and 28.5 mV | 4.63 µA | 1.8 nA |

Every switching point lies 1.1 to 2.0 mV past its ladder tap in the direction the ramp was moving, so the comparators' systematic offset and their delay at 5 mV/µs together stay within 2 mV. That lag, counted at both edges, is why the hysteresis is about 3 mV more than the tap spacing of 23.0 to 25.5 mV.

| Corner | Settled vint | Settled to low set | Settled to high set | Low set to 0.25 V | High set to vdd − 0.25 V |
|---|---|---|---|---|---|
| tt | 0.501 to 0.700 V | 191 mV | 189 mV | 60 mV | 61 mV |
| slow | 0.453 to 0.663 V | 159 mV | 181 mV | 44 mV | 46 mV |
| fast | 0.538 to 0.729 V | 213 mV | 204 mV | 75 mV | 77 mV |

The settled ranges are those of doc/control.md (vco bench tuning tables with the loop model). A settled vint stays at least 133 mV from the nearest clear point. The vint of 1842 MHz at the crossings reaches 0.757 V, 61 mV under the high clear point of the slow corner, whose 1.14 V the low-supply crossings share (the cell itself has not been run there). A vint pinned at 0.25 V or vdd − 0.25 V is flagged with at least 44 mV to spare.

Device mismatch is not simulated. From the kit's matching coefficients we estimate a 1σ offset of about 6 mV for the low comparator and 8 mV for the high one, which is dominated by the NMOS pair, so 3σ still leaves about 20 mV to the rail at slow. 
With the cell in the analog top, the powerdown row reads 1.0161 µA at tt against 1.0148 µA before (`signoff sim signoff/lifsynth.toml powerdown --corner tt`, schematic), and the divider start check on the whole top (benches/lib/mmd_start_check.sh at tt, loop open) gives the same delays, swing and ratios as before.
