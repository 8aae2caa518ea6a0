# Corner crossings

CI judges every row at three corners. Each pairs a process corner with one end of the supply and temperature ranges and with the passives that move the same way: tt is mos_tt with typical passives at 27 °C and 1.2 V, slow is mos_ss with wcs passives at 85 °C and 1.14 V, and fast is mos_ff with bcs passives at −40 °C and 1.26 V. The specification allows 1.2 V ± 5 % and −40 to 85 °C, and the kit's resistor and capacitor corners are separate from its transistor corners, so four combinations are never reached by CI. The specification asks that each block's shortest bench runs once at these crossings before the corners count as closed, and that a block which stops working or misses a row there is mended and kept as a row, or listed. Every figure here comes from the schematic (nothing is drawn yet).

## The crossings

| Crossing | MOS | Passives (rppd, MIM, rhigh) | Temperature | Supply |
|---|---|---|---|---|
| slow_cold | mos_ss | wcs (+10 %, +10 %, +25 %) | −40 °C | 1.14 V |
| fast_hot_low | mos_ff | bcs (−10 %, −10 %, −25 %) | 85 °C | 1.14 V |
| slow_bcs | mos_ss | bcs (−10 %, −10 %, −25 %) | 85 °C | 1.14 V |
| fast_wcs | mos_ff | wcs (+10 %, +10 %, +25 %) | −40 °C | 1.26 V |

slow_cold is a crossing because slow devices are only run hot in CI, while at −40 °C their thresholds are highest, which is what limits the headroom of tails, CML stages and self-biased inverters at 1.14 V. fast_hot_low is a crossing because fast devices are only run cold and at 1.26 V in CI, while hot they leak most and at 1.14 V they lose the headroom that the fast corner gives them. slow_bcs is a crossing because the passives come from process steps of their own, and here low rppd raises every bias current (the references are v_mid over rppd) and low MIM raises the tank frequency while the devices are slow. fast_wcs is the opposite pairing, with high rppd lowering the bias currents and high MIM lowering the tank frequency while the devices are fast.

benches/lib/spice_env.sh knows the four labels, so corner_header writes their model header like that of tt, slow and fast.

## Running them

`make crossings` runs benches/crossings.sh on the four crossings, two ngspice processes at a time. It is not part of CI or of any signoff configuration. The script also takes corner names as arguments (for example `bash benches/crossings.sh tt slow`), LIFSYNTH_BENCHES picks benches, and LIFSYNTH_REUSE=1 keeps every deck that already finished from the same text.

For each crossing it writes build/crossings/CROSSING/ with the model header, the cells of ip/ in one file, and the kit standard cells that each deck uses. Each deck is assembled as benches/model.sh does it: the bench's title, the header, the cells and its own body without its includes of cells. The script then prints every figure with the crossing's name, judged against the row of the specification or the block budget of the architecture that it stands for, and writes the same lines to build/crossings/figures.txt. It exits non-zero when a simulation fails or a figure is missing. A MISS is a result and does not change the exit status.

| Bench | Deck | What it shows | CPU per crossing |
|---|---|---|---|
| bias | benches/bias.sp | currents, start-up, vcm impedance and noise | 13 to 14 s |
| pfd | benches/pfd.sp | reset pulse and skew into both pumps | 374 to 390 s |
| pumpdc | benches/pumpdc.sp | pump currents, up/dn mismatch window, trim | 32 to 34 s |
| lfac | benches/lfac.sp | op-amp, Zp and Zi, loop gain, preset | 194 to 245 s |
| vco | benches/vco.sp | tuning table of 16 bands, swing, Ki, Kp | 401 to 703 s |
| vco_start | benches/crossings/vco_start.sp | start-up from rest | 31 to 45 s |
| mmd | benches/mmd.sp, cut at 320 ns | divider counts at 2.256 GHz | 243 to 295 s |
| lobuf | benches/lobuf.sp | swing, duty and crossing into the polyphase load | 21 to 24 s |
| powerdown | benches/powerdown.sp | supply current of the analog top with every enable low | 4 to 5 s |

The vco bench starts every point from a settled orbit, so it shows the band edges and the swing but not that the tank starts. vco_start runs the bias cell and the VCO from their operating point with 50 fC put into the tank at 0.2 ns (about 13 mV), once in band 0 at vint 0.25 V and once in band 15 at vdd − 0.25 V, for 60 ns at a 10 ps step. It prints the time from the kick to 90 % of the swing reached between 50 and 60 ns, which is judged against the 3 µs that the start-up sequence gives bias and VCO (the architecture, Control logic section).

The mmd bench's whole sequence takes about 15 CPU minutes a corner, so the run cuts it at 320 ns. That covers the start from power-down, ratios 8 to 22 held for two periods each (16 after 15 crosses the range extension), and the first ten to twelve changes of the walk among 14 to 22, which begin with 22 to 14, 14 to 22, 22 to 15 and 15 to 22. The input is the bench's own, 2.256 GHz at 0.3 V differential peak. The record is checked as benches/mmd_post.sh does it, but the check asks only for static ratios 8 to 22, since 23 to 31 and most of the 81 changes lie past the cut. The div edge times are read at the 30th edge instead of the 100th.

The architecture gives the block powers as budgets at tt (the architecture, Verification section), so the run prints them without a verdict.

## Results

The crossings columns come from the crossings run of 21 December 2026, made before the top had its preset selector and the bias cell its preset string, so its bias power and powerdown current lack the string's 0.3 mA and its header's leakage, and its lfac preset ran from a voltage source at 0.25 V and vdd − 0.25 V. The tt, slow and fast columns come from the block notes (doc/vco.md, doc/mmd.md, doc/pfd_pump.md, doc/loopfilter.md, doc/lobuf.md), except for vco_start and the short mmd run, which the same script ran at tt, slow and fast (`LIFSYNTH_BENCHES="mmd vco_start" bash benches/crossings.sh tt slow fast`). A figure in bold misses its row or budget. Every VCO column is with the Kp section of 36 µm (doc/vco.md).

### VCO

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| fmin_mhz (MHz), row band_low_edge | ≤ 1805 | 1729.3 | 1686.6 | 1765.6 | 1700.6 | 1766.4 | **1806.3** | 1659.5 |
| fmax_mhz (MHz), row band_high_edge | ≥ 1880 | 1937.1 | 1902.1 | 1963.4 | 1917.5 | 1966.2 | 2015.8 | **1864.4** |
| overlap_pct, row band_overlap | ≥ 30 | 74.8 | 71.8 | 77.3 | 71.1 | 75.9 | 74.3 | 75.4 |
| reach_margin_mhz (MHz) | ≥ 2 | 17.4 | 16.6 | 18.0 | 16.1 | 17.1 | **−1.3** | **−15.6** |
| ki_spread | ≤ 1.5 | 1.23 | 1.37 | 1.11 | 1.39 | 1.21 | 1.18 | 1.36 |
| swing_v, band 8 at v_mid (V) | ≥ 0.6 | 0.745 | 0.616 | 0.845 | 0.666 | 0.721 | 0.769 | 0.720 |
| swing_min_v, all 128 points (V) | ≥ 0.6 | 0.680 | **0.529** | 0.795 | **0.581** | 0.666 | 0.700 | 0.661 |
| ki_mhz_per_v at v_mid (band) | | 64.2 (9) | 68.4 (12) | 61.5 (6) | 78.9 (11) | 64.1 (6) | 69.0 (2) | 56.5 (15) |
| kp_mhz_per_v | | 31.2 | 31.8 | 30.3 | 27.4 | 33.6 | 28.6 | 34.1 |
| power_mw, band 8 at v_mid | 4 at tt | 3.99 | 3.10 | 5.05 | 3.04 | 4.00 | 3.69 | 4.28 |
| off_current_ua, en low | | 0.92 | 2.57 | 0.14 | 0.004 | 24.8 | 2.57 | 0.14 |
| vco_start: start in band 0, band 15 (ns) | ≤ 3000 | 4.7, 3.2 | 10.2, 5.1 | 2.9, 2.1 | 7.2, 4.0 | 4.9, 3.1 | 6.5, 3.8 | 4.3, 2.8 |
| vco_start: swing at 50 to 60 ns, band 0, band 15 (V) | | 0.682, 0.816 | 0.525, 0.707 | 0.800, 0.902 | 0.582, 0.760 | 0.666, 0.780 | 0.706, 0.844 | 0.663, 0.789 |

### Divider

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| ratio_errors, periods checked (short run), row divider_ratios | 0 | 0 in 43 | 0 in 42 | 0 in 44 | no operating point | **8 in 8** | **no div edge** | 0 in 44 |
| ratio_errors, periods checked (whole sequence) | 0 | 0 in 117 | 0 in 116 | 0 in 118 | | | | |
| div_rise_ps, div_fall_ps (short run) | ≤ 100 | 47.6, 44.4 | 60.8, 57.7 | 38.5, 34.6 | | | | 38.0, 36.7 |
| mmd_power_mw | 3.6 at tt | 1.50 | 1.17 | 1.92 | | 1.48 | 1.22 | 1.68 |
| mmd_off_ua, en low | | 0.0086 | 0.0095 | 0.0063 | | 0.44 | 0.011 | 0.006 |

### Detector, pumps, filter and bias

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| pfd up_width_ps, dn_width_ps (DR-11) | 300 to 800 | 412, 403 | 580, 566 | **299, 293** | 565, 551 | 377, 371 | 581, 567 | **298, 293** |
| pfd skew_ps, skew_b_ps | ≤ 10 | 0.3, 0.0 | −0.2, 2.0 | 0.8, −1.4 | −0.6, 3.6 | 1.4, −1.7 | 0.0, 2.2 | 0.9, −1.7 |
| pumpdc proportional up at vdd/2 (µA) | | 317.1 | 264.2 | 382.4 | 253.0 | 340.8 | 319.2 | 314.8 |
| pumpdc cpp_mismatch_abs_pct over vdd/2 ± 0.25 V (DR-14) | ≤ 1.5 | 0.28 | 0.57 | 0.16 | 0.32 | 0.45 | 0.90 | 0.13 |
| pumpdc cpi_mismatch_abs_pct over vdd/2 ± 0.25 V | ≤ 5 | 1.66 | 2.13 | 1.00 | 3.18 | 1.04 | 2.47 | 0.63 |
| pumpdc proportional window of 1.5 % (V) | | 0.20 to 0.94 | 0.20 to 0.87 | 0.20 to 1.00 | 0.20 to 0.92 | 0.20 to 0.87 | 0.20 to 0.84 | 0.20 to 1.00 |
| pumpdc trim ratio at codes 0 and 63 | | 0.507, 1.877 | 0.509, 1.851 | 0.508, 1.888 | 0.521, 1.827 | 0.508, 1.881 | 0.512, 1.831 | 0.507, 1.896 |
| pumpdc both pumps with en low (nA) | | 78 | 229 | 12 | 0.3 | 2920 | 229 | 12 |
| lfac op-amp DC gain (dB) | ≥ 60 | 63.3 | 61.3 | 65.4 | 63.8 | 61.4 | 60.8 | 66.1 |
| lfac op-amp unity gain with Ci and load (MHz) | ≥ 30 | 67.6 | 44.9 | 106.1 | 79.8 | 57.5 | 53.7 | 99.8 |
| lfac op-amp input noise at 1 MHz (nV/√Hz) | ≤ 15 | 9.0 | 11.5 | 6.7 | 7.7 | 10.5 | 11.0 | 7.1 |
| lfac fc (MHz), tt loop values, rows bandwidth_low and bandwidth_high | 0.8 to 1.2 | 1.007 | 0.993 | 1.019 | 0.996 | 1.020 | 1.027 | 0.990 |
| lfac PM (°), tt loop values, row phase_margin | ≥ 50 | 60.4 | 58.2 | 61.8 | 59.6 | 60.4 | 62.8 | 58.3 |
| lfac band, vint of 1842 MHz (V) | | 9, 0.617 | 12, 0.513 | 7, 0.624 | 11, 0.563 | 6, 0.531 | 1, 0.625 | 15, 0.757 |
| lfac step 2 µs after release at 0.25 V, at the upper end (mV) | | +0.28, −0.29 | +0.34, −0.33 | +0.22, −0.26 | +0.24, −0.25 | +0.30, −0.31 | +0.36, −0.36 | +0.22, −0.23 |
| bias start-up to 1 % (µs) | ≤ 2 | 1.39 | 1.68 | 1.12 | 1.65 | 1.16 | 1.16 | 1.64 |
| bias vcm impedance, highest up to 10 MHz (kΩ) | ≤ 0.5 | 0.182 | 0.322 | 0.091 | 0.251 | 0.177 | 0.200 | 0.157 |
| bias ibias_cpp (µA) | | 39.9 | 33.8 | 47.3 | 33.4 | 42.2 | 41.2 | 38.7 |
| bias vcm error against vdd/2 (mV) | | +6.4 | +7.1 | +5.2 | +0.9 | +14.3 | +10.7 | +2.9 |
| bias power (mW) | 0.4 at tt | 0.385 | 0.308 | 0.486 | 0.281 | 0.427 | 0.402 | 0.370 |

lfac's loop figures take the loop values of tt (Kp 30 MHz/V, Ki 65 MHz/V) with the pump current scaled by the resistor corner, so they show the filter and pump at the crossing and not the VCO's gain there. The loop rows themselves are model rows and were not run at the crossings.

### LO buffer and power-down

| Figure | Limit | tt | slow | fast | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| lo_swing_mvpp, 0.3 V input (mV), row lo_swing | ≥ 1000 | 1804 | 1602 | 2032 | 1643 | 1719 | 1575 | 1996 |
| lo_swing_high_mvpp, 0.9 V input (mV), row lo_swing | ≥ 1000 | 1805 | 1602 | 2032 | 1649 | 1720 | 1576 | 1996 |
| lo_p_duty_pct, lo_n_duty_pct, 0.3 V input | 47 to 53 | 51.4, 51.4 | 50.7, 50.7 | 50.5, 50.5 | **42.1, 41.9** | 50.7, 50.7 | 50.3, 50.2 | 50.4, 50.4 |
| lo_p_duty_high_pct, lo_n_duty_high_pct, 0.9 V input | 47 to 53 | 49.2, 49.2 | **44.7, 44.7** | 50.7, 50.7 | **40.8, 40.7** | 50.2, 50.1 | **45.6, 45.5** | 49.9, 49.9 |
| lo_cross_rise_frac, lo_cross_fall_frac, 0.3 V input | 0.47 to 0.53 | **0.548, 0.547** | 0.517, 0.516 | 0.526, 0.526 | **0.288, 0.289** | 0.528, 0.528 | 0.506, 0.506 | 0.518, 0.516 |
| lo_cross_rise_high_frac, lo_cross_fall_high_frac, 0.9 V input | 0.47 to 0.53 | 0.473, 0.472 | **0.380, 0.377** | **0.534, 0.533** | **0.262, 0.261** | 0.506, 0.506 | **0.390, 0.390** | 0.498, 0.495 |
| lobuf_power_mw, 0.3 V input | 6 at tt | 5.13 | 4.08 | 6.20 | 3.95 | 4.90 | 4.10 | 6.13 |
| lobuf_off_ua, en low | | 0.012 | 0.013 | 0.013 | 0.0004 | 0.61 | 0.013 | 0.013 |
| powerdown current_ua, row powerdown_current | ≤ 10 | 1.02 | 2.77 | 0.24 | 0.008 | **27.5** | 2.76 | 0.22 |

## Misses

Every miss of the run is listed here with its figure, and with the cause as far as the run and the development runs after it show. Each development run is a copy of the crossing's deck with one change, run once and not kept as a bench (build/crossings/diag). No circuit was changed.

1. VCO band edges at slow_bcs and fast_wcs. fmin_mhz is 1806.3 MHz at slow_bcs against at most 1805 MHz (band_low_edge), and fmax_mhz is 1864.4 MHz at fast_wcs against at least 1880 MHz (band_high_edge). The reach from v_mid is −1.3 MHz and −15.6 MHz against the 2 MHz budget. The bench reads about 2 MHz low at its 10 ps step (doc/vco.md, Time step), so the true fmin at slow_bcs misses by about 3 MHz. The MIM corner moves the whole table by about 5.5 % (fmax 1903.2 MHz at slow against 2015.8 MHz at slow_bcs, 1963.5 MHz at fast against 1864.4 MHz at fast_wcs), and the devices, temperature and supply move it the other way by 2 to 2.6 % (fast_wcs against slow with wcs MIM, fast against slow_bcs with bcs MIM). CI's corners pair the two so that they partly cancel. At the crossings they add, so the table, which spans about 205 MHz at each of them, sits too high at slow_bcs and too low at fast_wcs. Because the misses lie at opposite ends, moving the table cannot fix both. Scaled by the ratio of each crossing's edges to those of tt, the table at tt would have to run from about 1725 to 1958 MHz instead of 1729.7 to 1937.6 MHz, which is about 12 % more span, most of it at the top. The bands overlap by 71 to 77 %, so a wider band step (more capacitance in each bank bit) has room for that.
2. VCO swing at slow_cold. swing_min_v is 0.581 V against the 0.6 V budget, at band 0 and vint 0.25 V, as at slow (0.528 V, signoff/pending vco_swing_slow). Band 8 at v_mid reaches 0.666 V. The cause and the fix (an amplitude loop) are those of slow.
3. Divider at slow_bcs. With the bench's 0.3 V differential peak at 2.256 GHz the divider gives no div edge in 320 ns, so no period can be checked (divider_ratios). A copy of the deck that saves the first cell's nodes shows why. After en rises, the CML cell at slow also spends about 12 ns in a state in which its latches swing only about 0.3 V differential and fo0 does not toggle, before it snaps into division with 0.7 to 0.9 V. At slow_bcs it stays in that state (0.32 V from 20 to 100 ns), and the same happens at 1.88 GHz, so it is not a speed limit. Our reading is that the latch's cross-coupled gain falls at bcs, because the bias current rises as rppd falls and keeps I·R fixed while gm grows only with the root of the current. With 0.7 V differential peak, the VCO's least swing at this crossing, the same short run gave 0 ratio errors in 44 periods.
4. Divider at fast_hot_low. With the bench's input, the first cell divides only in bursts, and 8 periods came out in 320 ns, each with the wrong count (7, 7, 9, 7, 159, 115, 12 and 9 input cycles for ratios 8 to 10). Its latches swing about 0.43 V differential against 0.9 V at slow. With 0.67 V differential peak, the VCO's least swing here, the short run gave 0 errors in 44 periods. The cause looks the same as at slow_bcs. Both crossings where the divider fails put bcs passives together with 85 °C and 1.14 V, which no corner of CI does.
5. Divider at slow_cold. The mmd deck's operating point fails (dynamic and true gmin stepping and source stepping all fail, then the transient start stops with a time step too small), so the bench gives no figure. With `.option rshunt=1e12` added to a copy of the deck, the operating point converges and the short run gives 0 errors in 43 periods, with div edges of 54 and 52 ps. The TSPC nodes float at −40 °C on the slow devices' tiny leakage. benches/mmd.sp set rshunt = 1e10 until the divider got its power-down levels (doc/failures.md, Operating point failed at ratio 8), and the present deck no longer does.
6. Power-down current at fast_hot_low. current_ua is 27.5 µA against at most 10 µA (powerdown_current). The VCO's own off current is 24.8 µA (vco bench), and an operating point of the VCO alone with en low at this crossing puts 24.8 µA in its tail. The tail (66 × 16 µm by 1 µm) is off with its gate at vss, but its drain sits at 0.74 V behind the cross-coupled pairs (the tank nodes rest at 0.95 V), and at ff and 85 °C its subthreshold leakage is about 23 nA/µm. The pumps add 2.9 µA. A switch in series with the core, or a tail that is cut from the tank in power-down, is the likely fix, and it costs headroom.
7. PFD reset pulse at fast_wcs. up_width_ps and dn_width_ps are 298 and 293 ps against 0.3 ns, as at fast (299 and 293 ps, signoff/pending pfd_reset_fast). The pulse depends on the kit cells and hardly on the passives.
8. LO buffer duty and crossing at slow_cold, and at slow_bcs with the 0.9 V input. At slow_cold the duty is 42.1 % and 40.8 % at 0.3 V and 0.9 V input, and the crossing of lo_p and lo_n is at 0.29 and 0.26 of the swing, against 47 to 53 % and 0.47 to 0.53. At slow_bcs the duty at 0.9 V input is 45.6 % and the crossing 0.39, close to slow's 44.7 % and 0.38. This is the asymmetry of the limiting stages described in doc/lobuf.md, made much worse at −40 °C, where the slow devices' thresholds are highest at 1.14 V. The buffer's stages were not probed at slow_cold.

The tt miss of the crossing at 0.3 V input (0.548) and the misses at slow and fast are those of signoff/pending lobuf_duty_crossing.

## Not run

The crossings run holds no mismatch sample and no layout parasitics. It does not run the benches vcmkick, pdgain, pumptf, vco_cap, vco_step and vco_noise, nor the model and loop benches, so bandwidth, phase margin, jitter, cold start, hop and lock have not been judged at the crossings, and the model's sweep of all channels at the crossings (DR-8) is not run. The mmd run covers ratios 8 to 22 and the first changes of the walk only. The whole run took 1.66 CPU hours and 56 minutes on two cores.
