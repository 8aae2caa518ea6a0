# VCO

The VCO is a complementary cross-coupled LC oscillator. An NMOS pair (2 × 128 µm / 0.26 µm) and a PMOS pair (2 × 320 µm / 0.26 µm) share one NMOS tail, which mirrors the 50 µA from the bias cell 66 times to about 3.3 mA. The mirror uses 16 µm / 1 µm units, so that its ratio holds at the slow corner, where the tail drain sits near 0.2 V. A 10 pF MIM capacitor on the tail node shunts the tail's own noise near f0 and 2f0. The tank nodes outp and outn run to the coil pins lp and ln through an estimated 0.3 Ω of route each. The tank capacitance is a fixed MIM capacitor between outp and outn, the four-bit band bank, the two varactor halves and the device and wire parasitics. The coil (ip/coil.spice) is an ideal 2 nH with 2.31 Ω in series (Q 10 at 1.84 GHz) and 100 fF from each pin to ground. It sits outside every drawn cell and has no corner spread.

Both varactor halves are built from sections of sg13_lv_nmos with rfmode=1, which selects the kit's non-quasi-static PSP model with the RF charge offsets. In a section the source and drain of a pair of varactors sit on the control voltage, and their gates are coupled to outp and outn through MIM capacitors of about three times their inversion capacitance. Each gate gets its DC level from an rppd resistor to a bias source. The capacitance falls as the control voltage rises, so the frequency rises with both vint and vprop.

| Section | Varactor per side | Coupling MIM per side | Gate bias | Gate resistor |
|---|---|---|---|---|
| Ki, lower | 80 µm / 0.5 µm | 33 × 33 µm | tap50 (vdd/2) | 10 kΩ |
| Ki, upper | 80 µm / 0.5 µm | 33 × 33 µm | vdd | 5 kΩ |
| Kp | 36 µm / 0.5 µm | 22.2 × 22.2 µm | tap75 (3vdd/4) | 5 kΩ |

The gate resistors are a noise trade. Their thermal noise moves the gates and so the frequency, which favours low values, while their loss on the tank favours high ones. The two sections with the largest frequency sensitivity to their gates got 5 kΩ.

The tank swing widens the C-V step of each section to about 0.5 V of control voltage. Two equal sections half a supply apart put their steps near the two ends of the vint range, so their sum has only a shallow dip at v_mid and the local Ki stays within the specification's factor of 1.5. Intermediate sections made it worse, because they stacked up at v_mid (see doc/failures.md).

The band bank has four binary-weighted branches. Each branch is a MIM capacitor from each tank node to an NMOS switch (8 µm square and 9.6 µm wide for the LSB, scaled by the weight). A high band bit opens the switch and removes the branch, so band 15 is the highest. The two plates of a branch are pulled through 40 kΩ to the band bit itself, so they sit at 0 V when the switch is on and at vdd when it is off, which keeps the open switch and its junctions reverse biased.

The tail gate sits behind a 0.5 MΩ rhigh resistor with 100 pF of MIM (3.2 kHz), because the frequency moves by about 0.7 MHz per mV of tail gate (tt), and the bias cell's current noise at 1 MHz would otherwise dominate the phase noise (-100 dBc/Hz at tt without the filter, about -150 dBc/Hz behind it). The resistor was 1 MΩ until the restart case below showed the leakage offset across it at fast. For about 9 µs after en rises, an NMOS switch bypasses the resistor, so that the tail gate follows the diode while the bias cell starts (about 3 µs). The switch is driven by a NOR of en_b and en delayed through 1 MΩ and 10 pF. While en is low, a minimum NMOS on en_b empties the 10 pF within about 0.1 µs, so every enable gets the whole bypass however short the power-down before it was. Without it the timer discharged only back through its 1 MΩ, and after a power-down shorter than about 8 µs the next enable had no bypass and the tail gate climbed through 1 MΩ and 100 pF (see Restart after power-down). The NMOS is off while en is high and has both ends at vss while en is low. A start-up run with the tank held still (tt, schematic, 6 CPU seconds, coil replaced by 10 Ω) showed the tail gate within 0.1 mV of the diode from 3 µs on, and a step of 40 µV when the bypass opened at about 9 µs, which moves the frequency by about 0.03 MHz. After that the tail gate drifts to the offset that the tail's gate leakage sets across the 0.5 MΩ (below), over about 50 µs, which moves the frequency by up to about 0.35 MHz slowly enough for the loop to follow. The start-up run was made with the 1 MΩ filter.

With en low the mirror input and the tail gate are shorted, the tail is off and the ladder opens, so the block draws leakage only and the tank nodes rest near vdd.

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

## Gate bias and settling

The gate-bias taps come from a 120 kΩ rppd ladder (10 µA), and each tap carries 20 pF of MIM to vss (115.5 µm square). Without these capacitors the taps are a 30 kΩ source shared by both gates of a section, and their noise moves both gates together.

The bias network is slow, and every bench and every deck with the tank has to respect that. When the oscillation starts, or when its amplitude or the varactor bias changes, the gates shed charge through the varactors' non-linear capacitance. The gates return to their bias through 5 or 10 kΩ with about 2.3 pF (12 to 23 ns), and the taps then return the charge to the ladder through about 30 kΩ with their 20 pF and the gates (about 0.9 µs). vint and vprop behind R4i-C4i and R4p-C4p, the bank plates, the tail node and the amplitude settle within about 50 ns. In a 3 µs run from an operating point and a kick (tt, band 8, vint = vprop = vdd/2, 10 ps step), the frequency read 1831.47 MHz at 20 ns, fell to 1831.19 MHz at 200 ns and climbed back through 1831.38 MHz at 1 µs and 1831.49 MHz at 2 µs to 1831.52 MHz at 2.9 µs, with tap50 still 0.5 mV above its target. A 250 ns settle is therefore not enough. The tail gate behind its 0.5 MΩ filter settles in about 50 µs (below).

The same network makes Ki and Kp depend on frequency. A vint step first moves the gates through the varactors (about 30% of the step), the gates hand that charge to their tap within about 20 ns, and the tap releases it over about 0.9 µs. So the Ki section on tap50 loses about a tenth of its gain between roughly 0.2 MHz and the gate RC corner (7 MHz), and the sections lag above their gate corners (7 and 14 MHz). The loop model must take Ki(s) and Kp(s) from the settled oscillator, not from the static tuning table.

The tail gate is the exception to the rule below. The tail devices leak 0.3 to 1 nA into their gates (PSP gate tunnelling at the operating point), which the 0.5 MΩ filter turns into an offset of about 0.14 mV (slow), 0.28 mV (tt) and 0.5 mV (fast) below the diode (half the 0.28, 0.56 and 1.0 mV measured with 1 MΩ), and the leakage under oscillation differs from the operating point's. No transient can settle it (about 50 µs), so the benches take its operating-point value. The true steady state can differ by up to about 0.5 mV, which moves the whole table by up to about 0.35 MHz at tt and leaves Ki and Kp alone. For example, the 3 µs run above started its tail gate 0.93 mV higher (its own operating point, with the kick held on the tank) and read 0.6 MHz below the settled start of the vco bench (1832.14 MHz), while its taps and gates agreed within 0.5 mV.

### Settled start

Rather than settle for microseconds, the benches start each point from a settled state. Once the oscillation has settled, no resistor carries a net current, so the cycle average of every slow node equals its value at the DC operating point (with the tank not oscillating). A few short transients find the starting values (.ic) that give those averages: each run starts every slow node at its target plus an offset, reads its average over six periods, and corrects the offset by the error. The slow nodes are the six varactor gates, the two taps, the eight bank plates, vint, vprop and the tail gate. The tail node and the tank's common mode start at the averages of the previous run. The kick across the tank is the peak swing times 2.91 Ω (the coil's DC path) divided by ωL, so the coil starts near the current of its orbit. A point counts as settled when every gate, tap and tuning node is within 0.7 mV of its target and every bank plate within 5 mV. Starting from the last point's offsets, plus the change that the band below showed between the same two vint steps, takes 1.5 runs of 5 ns a point on average at tt. Once settled, the frequency stays within 0.01 MHz over a further 400 ns (tt, band 8). With the circuit before the tail filter, the settled start also matched the end of a 2 µs run from an operating point within 0.02 MHz.

The deck of the loop's ten cycles can use the same method (benches/vco_step.sp has it in its simplest form).

## Time step

Trap integrates an LC tank slow by (ωh)²/12. Bench vco_step (tt, band 9, vint = vprop = vdd/2, 1844.9 MHz at zero step, schematic, run with `signoff sim`) runs the settled tank for 40 periods at four maximum steps, each once plain and twice with a train of breakpoints on a dummy node (0.5 ns pulses every 9.6 ns, and every 2.4 ns), which cut the step as the loop's reference, divider and pump edges do. The reference is the zero-step frequency extrapolated from 2.5 ps and 5 ps.

| tmax | Error | Change with an edge every 9.6 ns | Change with an edge every 2.4 ns |
|---|---|---|---|
| 10 ps | -2.05 MHz | +0.010 MHz | +0.050 MHz |
| 5 ps | -0.52 MHz | +0.001 MHz | +0.006 MHz |
| 4 ps | -0.33 MHz | +0.001 MHz | +0.004 MHz |
| 2.5 ps | -0.13 MHz | 0.000 MHz | +0.001 MHz |

The errors follow (ωh)²/12 to within 1%. Every deck with the tank (the loop's ten cycles and the fits that the settling run takes from the oscillator) must use `.option method=trap` and `.tran 4p <tstop> <tstart> 4p`. The fits and the run then share the -0.33 MHz error, and the cut edges move it by less than 0.01 MHz. 5 ps keeps the cut effect under 0.01 MHz too, if CPU binds.

The vco bench itself runs at 10 ps to keep its run time down, so its frequencies read about 2.1 MHz low (1.8 MHz at band 0, 2.3 MHz at band 15). Ki, Kp and the overlap are differences and move by less than 0.2%.

## Testbenches

benches/vco.sp (signoff bench vco) runs all 16 bands at 8 vint points from 0.25 V to vdd-0.25 V with vprop at vdd/2, then Ki at v_mid ± 50 mV and Kp at vdd/2 ± 0.1 V in the band nearest 1842 MHz, then swing and power in band 8 at v_mid. Every point starts settled (above) and is read over six periods. vint and vprop are fed through the loop filter's last sections (15 kΩ with 2.2 pF, 40 kΩ with 0.3 pF), the band bits and en come from kit inverters, ibias comes from the bias cell, and each tank node carries a 30 fF MIM capacitor in place of the divider and LO buffer inputs. The off-state current is the supply current at the operating point with en low. A failed measurement or a point that does not settle in 8 runs stops the run with an error and no figures. The bench prints the full table as tune_b<band>_v<k> in MHz with the vint points as tune_v<k>. Each run stops just past the seventh rise after 0.5 ns, the last one it reads. The previous run's seventh rise plus 1% and 20 ps bounds it for every step of band or vint, so only the first runs of points 0, 128 and 132 go to 5 ns, and so would a run whose last rise falls short of six periods.

The bench takes about 5.5 to 6 CPU minutes at tt (ngspice on the deck that `signoff sim` writes, schematic, shared machine). Stopping at the seventh rise instead of at 5 ns cut the transient time points of the whole deck by 15% (105147 to 89345) and its Newton iterations by 11%, and left every printed figure unchanged to the last digit. The CPU time did not fall measurably. Two whole runs with the stop at 5 ns took 5.5 CPU minutes and three with the shorter stop 5.8 to 5.9, on a machine whose load changed between them, and runs of the first 12 points of both decks in turn spread by about ±7% with no difference between their means. About 40% of every run goes into the operating point that ngspice solves before the transient with the slow nodes held (some 600 iterations of gmin stepping), and the shorter stop does not touch it. Newton from zero volts does not find the bias cell's on state (its reference gate and its vcm amplifier output start at zero), so ngspice fell back on dynamic gmin stepping in every one of these operating points. The deck now keeps the first operating point's reference gate (xbias.pgate) and vcm amplifier output (xbias.bo1) as a `.nodeset` for every later one, with en at its level; the solution is the same, the operating point takes about 20 iterations instead of about 590, and only the first one, and at tt the off-state one, still step gmin. In a test on a copy of the deck that `signoff sim` wrote at tt with the same `.nodeset` (schematic), run side by side with the deck before the change (development runs, schematic, two ngspice processes on the machine), the deck took 366 s of CPU against 560 s, and every figure agreed but for 0.01 MHz in five table points and in fmax_mhz and the fourth digit of ki_spread and kp_mhz_per_v. At slow the committed deck took 435 s (`signoff sim`, schematic) and gave fmin_mhz 1686.55, fmax_mhz 1902.01 and overlap_pct 71.75, as in the whole CI run of 8a10f3e.

benches/vco_cap.sp (design bench vco_cap in benches/lifsynth_benches.toml) reads the varactor load seen from vint and vprop by an AC analysis at 1 MHz around the DC operating point, with the tank not oscillating.

benches/vco_step.sp (design bench vco_step in benches/lifsynth_benches.toml) is the time-step study above. It takes about 8 CPU minutes.

benches/vco_noise.sp (design bench vco_noise in benches/lifsynth_benches.toml) is the phase-noise estimate below.

## Results

All figures come from the schematic and the deck of bench vco at a 10 ps step, at the kit corners tt, slow (1.14 V, ss, 85 °C, resistors and capacitors wcs) and fast (1.26 V, ff, -40 °C, bcs). The tt column is a `signoff sim` run of the bench, and the slow and fast columns are the same deck in runs of the model bench (`benches/model.sh` outside signoff), all with the Kp section as committed.

| Figure | tt | slow | fast | Limit or target |
|---|---|---|---|---|
| fmin_mhz (band 0, vint 0.25 V) | 1729.3 | 1686.6 | 1765.6 | at most 1805 |
| fmax_mhz (band 15, vint vdd-0.25 V) | 1937.1 | 1902.1 | 1963.4 | at least 1880 |
| overlap_pct | 74.8 | 71.8 | 77.3 | at least 30 (target 40) |
| reach_margin_mhz | 17.4 | 16.6 | 18.0 | at least 2 |
| ki_mhz_per_v at v_mid, settled | 64.2 (band 9) | 68.4 (band 12) | 61.5 (band 6) | about 65 |
| ki_spread | 1.23 | 1.37 | 1.11 | at most 1.5 |
| kp_mhz_per_v at vdd/2, settled | 31.2 | 31.8 | 30.3 | about 30 |
| swing_v, band 8 at v_mid | 0.745 | 0.616 | 0.845 | at least 0.6 |
| swing_min_v, all 128 points | 0.680 | 0.529 (not met) | 0.795 | at least 0.6 |
| power_mw, band 8 at v_mid | 3.99 | 3.10 | 5.05 | 4 at tt |
| off_current_ua, en low | 0.92 | 2.57 | 0.14 | leakage |
| off_swing_v, en low | 0.0003 | 0.0005 | 0.0003 | no oscillation |
| settle_runs_mean | 1.49 | 1.70 | 1.54 | |

Read from a settled state, Kp was higher than the first bench gave (27.9 MHz/V at tt, read 4 to 9 ns after the kick), because vprop behind R4p-C4p was still moving then. The section of 44 µm with 24.5 µm couplers then gave 38.0, 38.8 and 36.5 MHz/V, which put the loop's bandwidth above 1.2 MHz at tt and fast. Under the tank's swing its differential capacitance fell 157 fF/V at vdd/2, so the section was scaled to 36 µm with 22.2 µm couplers (127 fF/V), and the fixed MIM took the 10.6 fF that the section gave up, so the band table moved by under 0.6 MHz. The local Ki at tt now peaks at the low end of the vint range (about 74 MHz/V in band 9) and dips to about 60 MHz/V near 0.5 V.

## Swing at slow

At 1.14 V, ss and 85 °C the tail current falls with the bias cell's vdd/R reference (about 14%) and the bank switches lose more, so the swing is lowest there. Settled, the first circuit gave 0.545 V in band 8 at v_mid and 0.43 V in band 0 at vint 0.25 V. Two changes recovered 11% at band 8: the 1 µm mirror (the 0.5 µm one lost 7% of the swing at slow) and bank switches of twice the width (4% more at band 8, and 4 MHz less at the top of the range). The tail capacitor added about 2% and the lower gate resistors took about 1% back. Band 8 at v_mid now reaches 0.615 V at slow. The low bands still fall short, with 0.528 V at band 0 and vint 0.25 V. Their tank resistance scales with the square of the frequency, so even with ideal switches band 0 would reach only about 0.54 V. Meeting 0.6 V there needs about 15% more tail current at slow without more at tt, where the power is already 3.99 mW against 4 mW. A bias that rises with temperature cannot do it alone, because the fast corner is cold and its own low bands would then fall short. An amplitude control loop (peak detector, reference, and a tail that it trims) is the fix, and it is not built.

## Restart after power-down

The powerdown bench (benches/powerdown.sp) also holds a restart case. The VCO and its own bias cell run on supplies of their own, in band 8 with vint and vprop at vdd/2 behind R4i-C4i and R4p-C4p, and the coil is replaced by 10 Ω of rppd, which holds the tank still. The operating point with en high is then the settled state, and the transient needs no small step. en comes through an rppd and a kit buffer, falls at 1 µs and rises again at 4 µs. The tail current is read from the tail device itself, because the VCO's supply also carries the gate-bias ladder and the timer's NOR, which draws up to about 10 µA while its slow input crosses the threshold at the end of the bypass. The settled current is the mean over 0.2 to 0.9 µs. restart_tail_error_pct is the largest deviation from it between 10 and 14 µs after en rises, and restart_ready_us is the time from the rise until the tail current first comes within 1% of it. The deck stops with an error when restart_tail_error_pct is above 1, because a goal can only bound the figures of rows and not those of a bench.

The figures below come from `signoff sim` runs of the bench (schematic), with the timer reset and on a copy of the VCO without it. The case takes about 10 CPU seconds a corner on top of the bench's operating point.

| Figure | tt | slow | fast |
|---|---|---|---|
| restart_tail_ma, settled | 3.019 | 2.273 | 3.737 |
| restart_tail_error_pct | 0.27 | 0.08 | 0.59 |
| restart_ready_us | 1.96 | 2.60 | 1.39 |
| restart_tail_error_pct with 1 MΩ in the tail gate filter | 0.58 | 0.17 | 1.27 (not met) |
| restart_tail_error_pct without the reset, 1 MΩ | 99.93 | 99.80 | 99.99 |

Without the reset no bypass fires, and 14 µs after the rise the tail is still almost off. With it the tail current is back within 1% once the bias cell has started. What is left is the tail's gate leakage across the filter resistor (Gate bias and settling). While the bypass is closed the tail gate sits on the diode, whereas the settled gate sits below it by the leakage times the resistor, and the difference decays over the filter's time constant after every enable. With 1 MΩ the settled gate sat 0.56 mV (tt) and 1.00 mV (fast) below the diode, which with the tail's gm/Id of 12.6 /V at tt and 14.8 /V at fast is about 0.6% and 1.3% more current than settled, so the case missed at fast. The resistor was halved to 0.5 MΩ, which halves the offset and keeps the bias cell's noise about 50 dB down at 1 MHz. The first two rows come from `signoff sim signoff/lifsynth.toml powerdown` at each corner with the 0.5 MΩ filter (schematic), the others from the same bench with 1 MΩ. The vco_noise bench has not been run again with the 0.5 MΩ filter.

## Phase noise

The phase noise at 1 MHz is an estimate from simulated sensitivities and the devices' own noise (ngspice has no periodic noise analysis, and its devices are silent in a transient). Bench vco_noise builds it in three parts, at v_mid in a band near 1842 MHz (estimated from band 8 at 10.5 MHz a band), and its post step (lifsynth_measure vco-noise, model/measure/vco_noise.cpp) does the arithmetic.

1. Impulse sensitivity. From a settled start, 24 charge kicks of ±4 fC (alternating, so that the slow nodes see no net charge) go into outp at 14 periods and 1/24 of a period apart, in one transient at a 2.5 ps step, next to a reference run with the same breakpoints. Each kick's phase step is read from the zero crossings of outp - outn: lines fitted to the phase difference over the six crossings before the kick and the six before the next kick are both read at the kick, which removes any slow drift. This gives h(φ), the phase step per charge, at 24 phases. Charge into outn sees h(φ + π).
2. Tank-node noise. The tank nodes are held at 16 points of the settled cycle (sources through noiseless milliohms), and .noise gives the noise current that the circuit drives into outp, into outn and into their difference, source by source, at f0 and at 1 MHz. The three give the correlation of the two currents. The rate of phase noise is the cycle mean of h_p² S_p + h_n² S_n + 2 h_p h_n C_pn with every source at f0 (white), plus, for the flicker of the core and tail devices at 1 MHz, the square of the cycle mean of h times the flicker amplitude.
3. Slow nodes. Settled runs with small DC currents into tap50, tap75, the upper Ki section's gates and the mirror input give the frequency sensitivity to each node. A .noise run at 1 MHz of the sum of sensitivity times node voltage, at the free-running operating point, gives the FM noise of the gate resistors, the ladder with its taps, and the tail gate filter with the bias cell behind it.

L(fm) is 10 log10 of half the sum of the rate over (2π fm)² and the FM PSD over fm². The figures below are from the schematic, bench vco_noise, corner as given, with the final circuit.

| Figure | tt | slow |
|---|---|---|
| band, f0 | 9, 1843.9 MHz | 13, 1854.4 MHz |
| swing_v | 0.748 | 0.654 |
| L(1 MHz), total | -123.0 dBc/Hz | -122.1 dBc/Hz |
| white (tank nodes) | -124.2 dBc/Hz | -123.5 dBc/Hz |
| flicker (core and tail) | -135.2 dBc/Hz | -137.5 dBc/Hz |
| FM (slow nodes) | -130.2 dBc/Hz | -128.3 dBc/Hz |
| h rms, h mean (rad/pC) | 0.139, 0.045 | 0.156, 0.041 |
| sensitivity to tap50, upper Ki gates, tap75 (MHz/V) | -18.0, -42.8, -34.9 | -11.0, -56.5, -37.0 |
| sensitivity to the tail gate (MHz/mV) | -0.70 | -0.45 |

The specification's budget is -122 dBc/Hz. At slow the margin is small. The white part comes from the four core devices (about two thirds) and the coil's series resistance (a sixth to a fifth), and the FM part from the gate resistors of the upper Ki and the Kp sections and the ladder. The first version of the circuit, with 20 kΩ gate resistors, 10 pF taps and the tail mirrored straight from the diode, gave -100.0 dBc/Hz at tt, with the FM part at -100.0 dBc/Hz from the bias cell's reference devices through the mirror (sensitivity 0.85 MHz per mV of tail gate). The tail gate filter (200 kΩ first, 1 MΩ now) took the FM part to -125.5 dBc/Hz, and a tail capacitor, 10 kΩ and then 5 kΩ gate resistors and 20 pF taps brought the total to the figures above.

The estimate has known limits. The bias points hold only the tank nodes, so the varactor gates sit at their DC level rather than at their value in the cycle. The white part takes every source at f0, so the tail's noise near 2f0 enters at its f0 value. The flicker part assumes that each device's noise reaches the node that carries most of it with the same sign over the whole cycle. The slow-node sensitivities come from DC offsets of 3 to 30 mV and are taken as linear. The loop filter's resistors (R4i, R4p in the bench) are in the circuit but not in the FM sum, since the loop model owns them, and the divider and LO buffer are 30 fF capacitors. The bias cell enters through the mirror input only. The bench takes 8 CPU minutes at tt and 8 at slow.

## Varactor load

The varactor load that the loop filter sees was read with bench vco_cap (band 8, a few seconds a corner), from the schematic, at the DC operating point with the tank not oscillating. Under oscillation the load is the average over the cycle and will differ.

| Node | Control voltage | tt | slow | fast |
|---|---|---|---|---|
| vint | 0.25 V | 2.10 pF | 1.84 pF | 2.38 pF |
| vint | v_mid | 1.41 pF | 1.32 pF | 1.51 pF |
| vint | vdd-0.25 V | 0.44 pF | 0.44 pF | 0.44 pF |
| vprop | vcm | 0.20 pF | 0.17 pF | 0.23 pF |

The Ki half is well above the 0.8 pF that the loop filter's R4i-C4i section was sized for, because reaching 65 MHz/V through coupling capacitors needs about 160 µm of varactor a side. The loop values must be checked with this load.

## Tuning curves

At tt the band step is 9 to 12 MHz and a band spans 42 MHz at band 0 and 51 MHz at band 15, since the gain rises with frequency. Adjacent bands therefore overlap by about three quarters. In every band the frequency rises monotonically with vint. Band 9 at tt, for example, runs from 1819.5 MHz at vint 0.25 V to 1866.7 MHz at 0.95 V, and reads 1842.9 MHz at v_mid (vprop at vdd/2), interpolated between 1839.7 and 1846.1 MHz at v_mid ± 50 mV.

Between the corners the whole table moves by about 2% (slow lower, fast higher), mostly because the MIM capacitors move by 10%. The tt range was placed so that the slow corner still reaches 1880 MHz and the fast corner still reaches 1805 MHz with more than 10 MHz to spare.

The full tables are printed by the bench as tune_b<band>_v<k>.
