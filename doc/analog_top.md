# Analog top and preset

`ip/lifsynth_analog.spice` connects the blocks. Its level `lifsynth_control` holds the bias cell, the reference buffer, the detector, both pumps, the preset selector and the loop filter, and `lifsynth_analog` adds the VCO, the divider, the LO buffer and the rail flag. Every control pin is a CMOS input driven by the control logic's output cells, and every output that the logic reads is a CMOS level.

| Port | Direction | Use |
|---|---|---|
| ref | in | 104 MHz reference, CMOS |
| p0 to p4 | in | divider ratio from the logic's p register, clocked by div (doc/mmd.md) |
| band0 to band3 | in | VCO band |
| trimp0 to trimp5, trimi0 to trimi5 | in | trim codes of the proportional and integral pumps |
| en | in | enable of every block, active high |
| close | in | detector enable, high while the loop is closed |
| hold | in | integrator preset while high |
| vpre_sel0, vpre_sel1 | in | preset tap: 0 v_mid, 1 v_lo, 2 v_hi, 3 v_mid (the logic's vpre_sel[1:0]) |
| lp, ln | in/out | coil pins, to the external coil |
| lo_p, lo_n | out | LO to the receiver's polyphase network |
| div | out | divider output, to the logic's div_clk and p register |
| vint_rail | out | rail flag (doc/railflag.md) |
| vdd, vss | supply | 1.2 V analog supply |

## Preset

While hold is high the loop is open and vint sits at a tap that the logic chooses: v_mid for the band trials and before the loop closes, v_lo and v_hi for the two Kv windows (doc/control.md). The preset selector (`ip/preset.spice`) switches one of the bias cell's taps onto the loop filter's vpre node, and the loop filter's preset switch drives the op-amp's output node from it, so that Ci charges to the tap less vref (doc/loopfilter.md).

The taps come from the bias cell's preset string, four 1 kΩ rppd segments beside its reference ladder, kept apart so that the preset's charge (9 to 17 pC for each change of tap) does not kick the node that sets vcm and every unit current (doc/pfd_pump.md, Bias). Both strings are shares of the same vdd made of the same rppd, so the span between v_lo and v_hi still tracks Icp·Rp, as the trim's arithmetic assumes.

| Part | Device | Why |
|---|---|---|
| tap switches | NMOS 10/0.13 µm and PMOS 20/0.13 µm for each tap | well under the loop filter's preset switch |
| decoder | two inverters, three NOR gates, three inverters | codes 0 and 3 both select v_mid |

The selector decodes vpre_sel without a clock. When the code moves from 1 to 2, both bits change and the decoder may pass through 0 or 3 for a few tens of picoseconds, which selects v_mid and does no harm.

Ci's charge comes through the string, the tap switch and the loop filter's preset switch, and returns through Ci's other plate and the loop filter's feedback switch into the op-amp, which holds iint at vref. The op-amp's output node then approaches the tap with a time constant of 30 to 47 ns over the corners (tau_ns of the preset bench), and vint follows it through R4i, C4i and the Ki varactor, about 45 ns more at tt. The sequencer waits 52 reference cycles (0.5 µs) after every change of tap before it counts, and the loop model takes the settling from the same bench at each corner (doc/model.md).

## Preset testbench

benches/preset.sp runs the analog top as the logic drives it during calibration: en and hold high, close low, ratio 8, band 8 and both trims at code 32 from kit tie cells, and vpre_sel from two sg13g2_buf_1 fed through rppd, with no source on any preset node. The coil is replaced by its DC path (about 10 Ω of rppd), which holds the tank at its common-mode bias without oscillating, so the run needs no small step. The varactors then load vint with their capacitance at that bias rather than their average under oscillation. The reference is parked low, because the detector is off. Without a clock the divider's CML and TSPC latches have no DC solution of their own, so ngspice finds the operating point only through its transient fallback, and signoff notes that for this bench. Starting the divider's latches and the detector's flip-flops from explicit states, as the loop decks do, did not converge either (tried at tt outside signoff). The divider loads none of the nodes that the bench reads, and the taps read before the first change sit within 0.3 mV of their shares of vdd at every corner.

vpre_sel steps as the sequencer does: v_mid, then v_lo from 0.2 µs, v_hi from 1.2 µs and v_mid again from 2.2 µs. vint is read 0.5 µs (52 reference cycles) after each change and compared with vdd/4, 3vdd/4 and vdd/2, the shares that the trim and the band search assume. The sequencer holds each Kv tap for 5.5 µs, so the 1 µs of the bench starts each step from a slightly less settled level than the product does.

| Figure | Meaning | Row |
|---|---|---|
| error_mv | largest of the three distances | preset_error, at most 5 mV |
| span_error_pct | vint at v_hi less vint at v_lo, against vdd/2 | preset_span, within ±0.5% |
| lo_error_mv, hi_error_mv, mid_error_mv | each distance, signed | |
| tap_lo_v, tap_mid_v, tap_hi_v | the three taps, settled before the first change | model parameters |
| tau_ns | time constant of the op-amp's output towards v_hi after the step from v_lo, from its last crossings of 90% and 99% of the step | model parameter |

The trim takes Kv from the span between the counts at v_lo and v_hi. One trim step is 2.2% and one count of span about 4%, so the span's error is held to a quarter of a step. A tap's own error moves the band trials by Ki times it, and 5 mV is under a fifth of a count of the band window.

## Results

The figures come from the preset bench in the whole CI runs of f2ad980 and 529134f, which gave the same values, with every block a schematic except the drawn pump, which is its extracted netlist.

| Figure | tt | slow | fast |
|---|---|---|---|
| vint at v_lo, v_hi, v_mid (V) | 0.30026, 0.90002, 0.60032 | 0.28532, 0.85466, 0.57209 | 0.31549, 0.94528, 0.63028 |
| lo_error_mv, hi_error_mv, mid_error_mv | 0.26, 0.02, 0.32 | 0.32, −0.34, 2.09 | 0.49, 0.28, 0.28 |
| error_mv (row: at most 5) | 0.32 | 2.09 | 0.49 |
| span_error_pct (row: within ±0.5) | −0.041 | −0.116 | −0.033 |
| tap_lo_v, tap_mid_v, tap_hi_v | 0.30002, 0.60005, 0.90005 | 0.28497, 0.56994, 0.85486 | 0.31510, 0.63020, 0.94529 |
| tau_ns | 37.7 | 46.7 | 30.4 |

The slow corner's v_mid error is the tail of the step down from v_hi, where the op-amp's output still moves towards the tap through the slower switches and vint lags it through R4i. Each run takes about a minute of CPU.

The preset path has not been run with mismatch samples or at the crossings, and the bench's tank does not oscillate, so the varactors' load on vint under oscillation is not in it.

