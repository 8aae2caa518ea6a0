# Loop filter

The loop filter has two paths that meet only at the VCO's split varactor. The integral pump drives iint, the inverting input of an op-amp integrator with Ci = 29 pF to the op-amp output, and R4i = 15 kΩ with C4i = 2.2 pF smooths the output into vint. The proportional pump drives iprop, which sees Rp = 12 kΩ in parallel with Cp = 2.0 pF to vcm, and R4p = 40 kΩ with C4p = 0.3 pF carries that node to vprop. Every resistor is rppd and every capacitor is cmim. Note that charge into iint lowers vint, and the integral pump is wired inverted in the analog top to suit.

| Port | Direction | Use |
|---|---|---|
| iint | in | integral pump output, held at vcm by the op-amp |
| iprop | in | proportional pump output |
| vcm | in | vdd/2 from the bias cell |
| vpre | in | preset level for vint |
| hold | in | preset while high |
| en | in | enable, active high |
| ibias | in | 10 µA from ibias_lf into a diode-connected NMOS stack |
| vint | out | Ki varactor control |
| vprop | out | Kp varactor control |
| vdd, vss | supply | |

## Op-amp

We chose a two-stage Miller op-amp with an NMOS input pair. The inputs sit at vcm, about 0.57 V at the slow corner, so a PMOS pair would leave its tail source with about 0.1 V. A folded cascode has the same problem and needs more current for the same noise. The first stage runs at 100 µA and the second at 150 µA, both mirrored from ibias. Compensation is 1.5 pF with a 2.1 kΩ nulling resistor.

The kit's thin-oxide NMOS keeps a high output conductance even at 3 µm length, so lengthening devices gave only 56 to 58 dB. Every NMOS current source and the input devices are therefore built as two stacked devices on one gate (a self-cascode). The lower device runs near triode and shields the upper one, and the gain rose to 61 to 66 dB without a cascode bias line. The PMOS load mirror and the output device are plain 1 to 1.5 µm devices, whose output conductance is low enough.

In the loop the op-amp sees Ci back to its own input, so its "unity-gain frequency in this use" is the crossover of the loop gain with Ci, R4i, C4i and the 0.8 pF varactor attached. The bench measures it on a replica with the loop broken at the inverting gate.

## Preset

While hold is high, a switch ties the op-amp output to its inverting input, so the op-amp follows vcm and holds iint there. A second switch cuts the op-amp output from Ci and R4i, and a third drives that node to vpre, so Ci charges to vpre minus vcm and the op-amp never fights the preset. iprop and vprop are tied to vcm. When hold falls, the output switch closes two inverter delays after the others open, so that Ci cannot discharge through both switches at once. The charge on Ci then carries vint on from vpre.

With en low, the ibias stack is pulled to vss and the first-stage output is pulled to vdd, so the op-amp draws leakage only and its output floats on Ci.

## Results

All figures come from the schematic, in the lfac testbench (benches/lfac.sp) at the corner named. vcm and the bias current come from the bias cell. The varactors are stood in for by cmim capacitors of 0.8 pF at vint and 0.4 pF at vprop, and a 50 fF capacitor at each pump node stands for the pump's output and wiring. The integrator has no DC path of its own, so a 1 GΩ resistor from vint to iint sets the operating point. Its pole is near 5 Hz.

| Figure | tt | slow | fast | Requirement |
|---|---|---|---|---|
| DC gain (dB) | 63.4 | 61.4 | 65.5 | ≥ 60 |
| Unity-gain frequency with Ci and load (MHz) | 62.8 | 42.7 | 95.9 | ≥ 30 |
| Phase margin of that loop (°) | 69 | 74 | 61 | |
| Input noise at 1 MHz, op-amp devices (nV/√Hz) | 9.0 | 11.5 | 6.7 | ≤ 15 |
| Op-amp supply current (µA) | 255 | 213 | 306 | |
| Supply current with en low (µA) | 0.006 | 0.020 | 0.002 | leakage |
| ibias pin voltage (V) | 0.42 | 0.43 | 0.40 | |

The noise figure sums the op-amp's own devices. The replica's vcm comes from a second bias cell, and with the first bias cell's own noise included the input noise was 38 nV/√Hz at tt and 46 nV/√Hz at slow. That noise comes from the vcm ladder and buffer and is not part of the op-amp; the redesigned bias cell brings vcm's own noise to 14.5 nV/√Hz at 1 MHz (bias bench, tt).

The impedances are compared with Zp and Zi from the architecture, evaluated with the corner's own sheet resistance and MIM capacitance (measured on reference devices in the same run, 1.11 and 1.10 at slow, 0.89 and 0.90 at fast) and with ωu set to the measured crossover. Zi is given with the integrator's sign removed.

| Path | Frequency | tt |Z| (kΩ), error | slow |Z| (kΩ), error | fast |Z| (kΩ), error |
|---|---|---|---|---|
| Zi | 125 kHz | 43.86, −0.1%, 0.0° | 39.85, −0.1%, 0.0° | 48.75, −0.1%, 0.0° |
| Zi | 1 MHz | 5.30, +0.3%, −0.1° | 4.75, +0.8%, −0.2° | 5.95, +0.1%, −0.1° |
| Zi | 3.5 MHz | 1.16, +4.5%, −0.4° | 1.00, +10.5%, −0.8° | 1.39, +1.9%, −0.2° |
| Zi | 10 MHz | 0.247, +37%, −0.2° | 0.251, +86%, +0.1° | 0.284, +16%, −0.2° |
| Zp | 125 kHz | 12.14, +1.2%, +0.1° | 13.54, +1.7%, +0.1° | 10.79, +0.9%, 0.0° |
| Zp | 1 MHz | 11.60, +1.0%, +0.5° | 12.67, +1.4%, +1.0° | 10.48, +0.7%, +0.1° |
| Zp | 3.5 MHz | 7.98, −0.9%, +2.2° | 7.74, −1.1%, +4.4° | 8.01, −0.7%, +0.7° |
| Zp | 10 MHz | 2.66, −8.4%, +11.8° | 2.31, −4.6%, +21.1° | 3.18, −7.0%, +4.8° |

At 10 MHz the integral path's excess is the op-amp's closed-loop output impedance, which the formula does not hold. It does not matter to the loop, because there the integral path carries about 3% of the proportional path's gain. The proportional path's phase error above 3 MHz in the table came from vcm, whose source impedance from the first bias cell was 0.24 kΩ at 1 MHz and 1.5 kΩ at 10 MHz (tt), and 0.40 and 2.4 kΩ at slow. The current through Cp flows into vcm and moves it. At 1 MHz the error was under 1.1° at every corner. The bias cell's vcm buffer was then redesigned (0.083 kΩ at 1 MHz, 0.28 kΩ at 10 MHz at tt, doc/pfd_pump.md), and lfac was run again at tt only: Zp is now within 0.8% and 0.5° up to 3.5 MHz and within 4.2% and 0.8° at 10 MHz, and Zi is unchanged. Slow and fast were not run again.

The preset was run with vpre at 0.25 V and 0.89 V (vdd − 0.25 V at slow), hold high from 2 to 4 µs. vint settles to within 6 µV of vpre during hold. After release it moves by up to 24 mV while the op-amp takes over, and 2 µs later it sits within 0.35 mV of vpre. iint is then within 1 mV of vcm, which shows that the op-amp holds its loop at both ends of the output range.

| Preset figure | tt | slow | fast |
|---|---|---|---|
| Step 2 µs after release at 0.25 V (mV) | +0.27 | +0.31 | +0.23 |
| Step 2 µs after release at 0.89 V (mV) | −0.25 | −0.35 | −0.18 |
| Largest excursion after release (mV) | 22.8 | 22.8 | 24.0 |
| vprop minus vcm during hold (mV) | 0.0 | 0.0 | 0.0 |

Not yet run: the testbench with the VCO cell as the varactor load, the crossings of the corners, and mismatch.
