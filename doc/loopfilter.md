# Loop filter

The loop filter has two paths that meet only at the VCO's split varactor. The integral pump drives iint, the inverting input of an op-amp integrator with Ci = 29 pF to the op-amp output, and R4i = 15 kΩ with C4i = 1.61 pF smooths the output into vint. The proportional pump drives iprop, which sees Rp = 11.4 kΩ in parallel with Cp = 2.0 pF to a node of its own, vcmp, and R4p = 40 kΩ with C4p = 0.5 pF carries iprop to vprop. vcmp has 25 pF of MIM to vss and is fed from vcm through Rv = 500 Ω. The op-amp's + input (vref) takes vcm through 100 kΩ and 20 pF. Every resistor is rppd, except the 100 kΩ, which is rhigh, and every capacitor is cmim. Note that charge into iint lowers vint, and the integral pump is wired inverted in the analog top to suit.

| Port | Direction | Use |
|---|---|---|
| iint | in | integral pump output, held at vref by the op-amp |
| iprop | in | proportional pump output |
| vcm | in | vdd/2 from the bias cell |
| vpre | in | preset level for vint, a tap of the bias cell (v_lo, v_mid or v_hi) from the preset selector |
| hold | in | preset while high |
| en | in | enable, active high |
| ibias | in | 10 µA from ibias_lf into a diode-connected NMOS stack |
| vint | out | Ki varactor control |
| vprop | out | Kp varactor control |
| vdd, vss | supply | |

| Part | Value | Device | Why |
|---|---|---|---|
| Ci | 29 pF | cmim 139 × 139 µm | integral gain |
| R4i, C4i | 15 kΩ, 1.61 pF | rppd 1 × 58.1 µm, cmim 32.7 µm | with the Ki varactor's 1.39 pF, the 3.0 pF of the loop values (pole at 3.5 MHz) |
| Rp, Cp | 11.4 kΩ, 2.0 pF | rppd 1 × 44.1 µm, cmim 36.5 µm | with Rv and the buffer, the 12 kΩ of the loop values |
| R4p, C4p | 40 kΩ, 0.5 pF | rppd 0.5 × 78.5 µm, cmim 18.2 µm | with the Kp varactor's 0.2 pF, the 0.7 pF of the loop values |
| Rv | 500 Ω | rppd 2 × 3.6 µm | isolates vcm from vcmp |
| vcmp capacitor | 25 pF | cmim 129 µm | takes the pump pulses |
| vcm capacitor | 10 pF | cmim 81.6 µm | holds vcm above the buffer's bandwidth |
| vref resistor, capacitor | 100 kΩ, 20 pF | rhigh 0.5 × 30.8 µm, cmim 115.5 µm | 80 kHz low-pass into the op-amp's + input |

## vcm, vcmp and vref

Each proportional pump pulse (320 µA for about 1 ns, 320 fC) returns through Cp and Rp. When they returned to vcm, which was also the op-amp's + input, every pulse kicked vcm by about 0.3 V and the op-amp copied the kick onto vint (DR-13). The pulses now land on the 25 pF of vcmp, which moves by about 12 mV. Rv and the 10 pF on vcm form a 32 MHz low-pass, so vcm moves by about 4 mV, and the op-amp sees vcm only through vref's 80 kHz low-pass, which leaves about 0.02 mV.

Above a few tens of MHz the ratio of vcmp to iprop is close to Cp/(Cp + 25 pF), about 0.08, and Rv against the 10 pF takes vcm well below that. Between 10 and 50 MHz the buffer's output impedance rises with frequency like an inductance. A plain capacitor on vcm would resonate with it, but Rv in series with the vcmp capacitor loads that resonance with about the buffer's characteristic impedance, so the vcm node peaks at only 0.21 to 0.33 kΩ (bias bench).

The pump's low-frequency current still flows through Rv and the buffer, so the loop sees Rv plus the buffer's output impedance (about 90 Ω at tt) in series with Rp. Rp is 11.4 kΩ so that the sum stays at the 12 kΩ of the loop values, and Rv tracks Rp because it is the same rppd. vref keeps that current off vint above 80 kHz (vint follows vcm by 0.076 at 1 MHz at tt).

vref settles with a time constant of 2 µs, so it needs about 13 µs after enable to come within 1 mV. The start-up sequence (the architecture, Control logic section) closes the loop about 40 µs after enable, and a preset taken before vref has settled only shifts the charge on Ci by what vref has still to move.

## Loop values

The vco_cap bench (tt, schematic) gives 1.39 pF on vint at v_mid and 0.20 pF on vprop at vcm, against the 0.8 pF and 0.4 pF that the loop values first assumed. C4i and C4p were re-placed so that the totals stay at C4i' = 3.0 pF and C4p' = 0.7 pF. Across the vint range the Ki varactor runs from 2.05 pF (0.25 V) to 0.44 pF (0.95 V), so C4i' spans 3.66 to 2.05 pF. Evaluated with the architecture's loop-gain formula at tt, that moves fc from 1.001 to 1.018 MHz and PM from 60.0° to 59.7°, which is why we kept R4i and did not enlarge C4i further.

With Kp 30 MHz/V, Ki 65 MHz/V, Icp_p 320 µA, B = 8, N = 17.71, half a reference period of delay and Zp including Rv and the buffer, lfac gives at tt fc = 1.008 MHz and PM = 60.9° from the simulated impedances, and 1.007 MHz and 60.5° from the formulas. The architecture's 12 kΩ with the buffer left out gives 1.008 MHz and 59.8°.

## Op-amp

We chose a two-stage Miller op-amp with an NMOS input pair. The inputs sit at vcm, about 0.57 V at the slow corner, so a PMOS pair would leave its tail source with about 0.1 V. A folded cascode has the same problem and needs more current for the same noise. The first stage runs at 100 µA and the second at 150 µA, both mirrored from ibias. Compensation is 1.5 pF with a 2.1 kΩ nulling resistor.

The kit's thin-oxide NMOS keeps a high output conductance even at 3 µm length, so lengthening devices gave only 56 to 58 dB. Every NMOS current source and the input devices are therefore built as two stacked devices on one gate (a self-cascode). The lower device runs near triode and shields the upper one, and the gain rose to 61 to 66 dB without a cascode bias line. The PMOS load mirror and the output device are plain 1 to 1.5 µm devices, whose output conductance is low enough.

In the loop the op-amp sees Ci back to its own input, so its unity-gain frequency in this use is the crossover of the loop gain with Ci, R4i, C4i and the Ki varactor attached. The bench measures it on a replica with the loop broken at the inverting gate and a second VCO as its load.

## Preset

While hold is high, a switch ties the op-amp output to its inverting input, so the op-amp follows vref and holds iint there. A second switch cuts the op-amp output from Ci and R4i, and a third drives that node to vpre, so Ci charges to vpre minus vref and the op-amp never fights the preset. iprop and vprop are tied to vcmp, so Rp and Cp carry no charge when hold falls. When hold falls, the output switch closes two inverter delays after the others open, so that Ci cannot discharge through both switches at once. The charge on Ci then carries vint on from vpre.

vpre is driven by the preset selector from the bias cell's taps (doc/analog_top.md, Preset). Ci's charging current flows from the tap through the selector and the preset switch and returns through the feedback switch into the op-amp, so all of them sit in series with the 29 pF. The feedback switch is therefore 8/16 µm and the preset switch 16/32 µm (NMOS/PMOS width, minimum length), which let the op-amp's output node follow a change of tap within the 52 reference cycles that the sequencer waits before a count.

With en low, the ibias stack is pulled to vss and the first-stage output is pulled to vdd, so the op-amp draws leakage only and its output floats on Ci.

## Testbenches

benches/lfac.sp loads the filter with the VCO (ip/vco.spice with its coil, bias and 30 fF on each tank node) and takes vcm from the bias cell. It first finds the band nearest 1842 MHz at v_mid and the vint of 1842 MHz in it, from transients of 10.8 ns at a 10 ps step read as in the vco bench, and then runs the AC analyses at that vint with the tank not oscillating. The integrator has no DC path of its own, so two 1 GΩ resistors into iint set vint (pole near 10 Hz). Zp and Zi are compared with the architecture's formulas, evaluated with this corner's sheet resistance and MIM capacitance (measured on reference devices in the same run) and the varactors' tt values from vco_cap. The Zp formula has Rv plus the buffer's output impedance (measured in the same run, with the 10 pF on vcm) in series with Rp, and the vcmp capacitor across them. ωu in Zi is the replica's measured crossover. The loop figures use the loop values of tt with Icp scaled by the resistor corner, because the pump current is vdd/2 over rppd. vpre comes from the preset selector, fed by the filter's own bias cell, with vpre_sel from kit buffers. It selects v_mid for the search and the AC runs, where hold is low. The preset runs select v_lo and then v_hi, the taps nearest the ends of the op-amp's output range, with hold high from 2 to 4 µs, and they disable the VCOs, so that the tanks do not run for 6 µs.

benches/vcmkick.sp loads the bias cell with the filter as the loop does (Rv, vcmp, the 10 pF and vref's RC, with vpre at v_mid through the selector and hold low) and the varactors as MIM capacitors of their vco_cap values, because the VCO would oscillate in the transient. The AC run drives iprop with a test current. The pulse run steers an ideal 320 µA source into iprop for 1 ns through kit switches (20 µm PMOS, 10 µm NMOS), which kit buffers and inverters drive from a 1 kΩ source, once up and once down, and reads the charge through a 0 V meter.

## Results

All figures come from the schematic, from `signoff sim benches/lifsynth_benches.toml lfac|vcmkick|bias --corner tt|slow|fast` on the decks and cells as committed in 132ba84 (slow = ss, 1.14 V, 85 °C, resistors and capacitors worst case, fast = ff, 1.26 V, -40 °C, best case).

| Figure (lfac) | tt | slow | fast | Requirement |
|---|---|---|---|---|
| band, vint of 1842 MHz (V) | 9, 0.623 | 12, 0.595 | 6, 0.669 | |
| op-amp DC gain (dB) | 63.3 | 61.3 | 65.4 | ≥ 60 |
| op-amp unity-gain frequency with Ci and load (MHz) | 67.6 | 44.9 | 106.1 | ≥ 30 |
| phase margin of that loop (°) | 77.6 | 80.7 | 71.2 | |
| op-amp input noise at 1 MHz, own devices (nV/√Hz) | 9.0 | 11.5 | 6.7 | ≤ 15 |
| op-amp supply current (µA) | 256 | 213 | 307 | |
| supply current with en low (µA) | 0.008 | 0.026 | 0.001 | leakage |
| buffer output impedance at 1 MHz, 10 MHz (Ω) | 88, 183 | 141, 323 | 50, 91 | under about 500 to 10 MHz |
| fc (MHz), PM (°) from the simulated impedances | 1.008, 60.9 | 0.995, 58.7 | 1.021, 62.3 | |
| fc (MHz), PM (°) from the formulas | 1.007, 60.5 | 0.992, 58.0 | 1.021, 62.3 | |

| Path | Frequency | tt \|Z\| (kΩ), error | slow \|Z\| (kΩ), error | fast \|Z\| (kΩ), error |
|---|---|---|---|---|
| Zi | 125 kHz | 43.85, −0.1%, 0.0° | 39.85, −0.1%, 0.0° | 48.74, −0.1%, −0.1° |
| Zi | 1 MHz | 5.29, +0.1%, −0.2° | 4.78, +1.0%, +0.3° | 5.92, −0.2%, −0.5° |
| Zi | 3.5 MHz | 1.15, +3.7%, −0.1° | 1.04, +12.0%, +0.5° | 1.33, −0.3%, −0.7° |
| Zi | 10 MHz | 0.250, +38%, +1.1° | 0.273, +94%, +1.0° | 0.267, +14%, +1.2° |
| Zp | 125 kHz | 11.97, 0.0%, +0.1° | 13.33, 0.0%, +0.1° | 10.67, +0.1%, 0.0° |
| Zp | 1 MHz | 11.52, +0.2%, +0.5° | 12.64, +0.4%, +0.8° | 10.38, +0.1%, 0.0° |
| Zp | 3.5 MHz | 8.29, +1.5%, +0.9° | 8.31, +2.5%, +1.3° | 8.06, +0.2%, 0.0° |
| Zp | 10 MHz | 3.12, +2.6%, +0.5° | 2.74, +4.2%, +0.9° | 3.46, −0.1%, −0.2° |

At 10 MHz the integral path's excess is the op-amp's closed-loop output impedance, which the formula does not hold. It does not matter to the loop, because there the integral path carries about 3% of the proportional path's gain. Zp follows its formula within 0.4% and 0.8° up to 1 MHz at every corner, and within 4.2% and 1.3° up to 10 MHz. The formulas take the varactors' tt values from vco_cap (Ki at v_mid, Kp at vcm), and their capacitance at the other corners and at the channel's vint has not been measured.

| Figure (vcmkick) | tt | slow | fast | Requirement |
|---|---|---|---|---|
| peak \|v(vcm)/v(iprop)\|, 1 kHz to 1 GHz | 0.037 at 36 MHz | 0.040 at 20 MHz | 0.034 at 67 MHz | < 0.05 |
| \|v(vcm)/v(iprop)\| at 1 kHz, 10 MHz, 1 GHz | 0.0065, 0.022, 0.0023 | 0.0088, 0.034, 0.0019 | 0.0043, 0.011, 0.0029 | |
| peak \|v(vcmp)/v(iprop)\| | 0.079 | 0.080 | 0.078 | |
| charge of the up and dn pulses (fC) | 319, −323 | 320, −325 | 320, −322 | |
| vcm kick, largest of up and dn (mV) | 4.27 | 4.23 | 4.21 | |
| vcmp kick, up and dn (mV) | 11.7, 11.9 | 10.7, 10.9 | 12.8, 12.9 | |
| movement of vref, the op-amp's + input (mV) | 0.019 | 0.024 | 0.015 | < 5 |

The preset runs hold vint at v_lo and then at v_hi, each through the selector, with hold high from 2 to 4 µs. vint settles to within 0.7 mV of vpre during hold. After release it moves by up to 24 mV while the op-amp takes over, and 2 µs later it sits within 0.5 mV of the held value. iint is then within 1 mV of vref, so the op-amp holds its loop at both taps.

| Preset figure (lfac) | tt | slow | fast |
|---|---|---|---|
| v_lo, v_hi on vpre (V) | 0.300, 0.900 | 0.285, 0.855 | 0.315, 0.945 |
| vint less vpre at the end of hold, v_lo and v_hi (mV) | +0.19, −0.02 | +0.02, −0.02 | +0.61, −0.01 |
| step 2 µs after release at v_lo (mV) | +0.13 | +0.22 | −0.17 |
| step 2 µs after release at v_hi (mV) | −0.34 | −0.35 | −0.45 |
| largest excursion after release (mV) | 21.6 | 23.7 | 19.5 |
| iint less vref 2 µs after release, v_lo and v_hi (mV) | 0.82, 0.37 | 0.97, 0.43 | 0.63, 0.27 |
| vprop minus vcmp during hold (mV) | 0.00 | 0.00 | 0.00 |

## Noise

lfac reads the noise at vint and vprop with the filter open (no loop), from .noise at the AC operating point. These densities feed the jitter estimate, which is an estimate from simulated device noise and not a measured jitter. The buffer line holds the vcm buffer's devices and the seed, the ladder line the four segments of the reference ladder that the buffer copies through its mid node, and R4 both R4i and R4p.

| Density at 1 MHz (nV/√Hz) | vint tt | vint slow | vint fast | vprop tt | vprop slow | vprop fast |
|---|---|---|---|---|---|---|
| Rv | 0.003 | 0.005 | 0.002 | 2.79 | 3.16 | 2.36 |
| vref RC (100 kΩ) | 3.10 | 2.92 | 3.27 | 0.03 | 0.06 | 0.02 |
| vcm buffer | 0.85 | 0.91 | 0.79 | 10.8 | 13.8 | 7.9 |
| ladder | 0.75 | 0.62 | 0.92 | 9.3 | 9.0 | 9.2 |
| op-amp | 8.8 | 11.1 | 6.6 | 0.001 | 0.001 | 0.001 |
| Rp | 0.000 | 0.000 | 0.000 | 13.2 | 15.0 | 11.1 |
| R4 | 15.2 | 17.3 | 12.7 | 25.0 | 28.5 | 21.0 |
| total | 17.8 | 20.8 | 14.8 | 31.8 | 36.3 | 26.7 |

| Density at tt (nV/√Hz) | vint 100 kHz | vint 10 MHz | vprop 100 kHz | vprop 10 MHz |
|---|---|---|---|---|
| Rv | 0.002 | 0.002 | 2.88 | 0.99 |
| vref RC | 25.4 | 0.11 | 0.02 | 0.03 |
| vcm buffer | 12.1 | 0.03 | 19.3 | 3.6 |
| ladder | 12.7 | 0.005 | 20.2 | 0.39 |
| op-amp | 14.3 | 2.9 | 0.000 | 0.000 |
| Rp | 0.000 | 0.000 | 13.7 | 3.5 |
| R4 | 15.8 | 5.3 | 25.7 | 11.7 |
| total | 37.5 | 6.3 | 40.6 | 12.8 |

vcm reaches vprop almost whole below 10 MHz (0.97 at 1 MHz), because vcmp follows vcm there, so the buffer and the ladder add about as much at vprop as Rp does. At vint the vref RC removes most of it above 100 kHz.

## Not yet run

The crossings of the corners, mismatch samples and layout parasitics have not been run. The preset runs stop at v_lo and v_hi, 35 to 65 mV inside the 0.25 V and vdd − 0.25 V that bound the op-amp's output range, because the selector can reach only the three taps. No run therefore shows the op-amp holding its loop at the ends of that range. The varactor load is the one at the DC operating point with the tank not oscillating; under oscillation it is the average over the cycle and will differ. The pulse bench uses one pulse each way and no train, so a slow drift of vcm's mean under many pulses has not been looked for.
