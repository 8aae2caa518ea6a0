lifsynth vint preset through the analog top's selector, at v_lo, v_hi and v_mid
.include ip/lifsynth_analog.spice
.include ip/preset.spice
.include ip/vco.spice
.include ip/bias.spice
.include benches/polyphase_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* logic levels from kit tie cells: enabled, loop open and held, band 8, ratio 8,
* both pump trims at code 32
xhigh high vddd 0 sg13g2_tiehi
xlow low vddd 0 sg13g2_tielo

* vpre_sel from the logic's output cells, as the sequencer steps it: v_mid, then
* v_lo from 0.2 us, v_hi from 1.2 us and v_mid again from 2.2 us
vsel0 sel0src 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.2u {vdd} 1.2001u 0)
vsel1 sel1src 0 pwl(0 0 1.2u 0 1.2001u {vdd} 2.2u {vdd} 2.2001u 0)
xrsel0 sel0src sel0r 0 rppd w=1u l=2u
xrsel1 sel1src sel1r 0 rppd w=1u l=2u
xbsel0 sel0 sel0r vddd 0 sg13g2_buf_1
xbsel1 sel1 sel1r vddd 0 sg13g2_buf_1

* The reference input is parked low: the detector is off while the loop is open.
xtop low low low low high low band0 band1 band2 band3
+ low low low low low high low low low low low high
+ high low high sel0 sel1 lp ln lo_p lo_n div vint_rail vdda 0 lifsynth_analog
xb0 band0 vddd 0 sg13g2_tielo
xb1 band1 vddd 0 sg13g2_tielo
xb2 band2 vddd 0 sg13g2_tielo
xb3 band3 vddd 0 sg13g2_tiehi

* The coil is replaced by its DC path, about 10 ohm, which holds the tank at its
* common-mode bias without oscillating, so the run needs no small step. The
* varactors then load vint with their capacitance at that bias. With no clock the
* divider's CML and TSPC latches have no DC solution of their own, so ngspice
* reaches the operating point only through its transient fallback, which signoff
* notes. Explicit latch states did not help (doc/analog_top.md). The divider
* does not load any node that the preset reads.
xrcoil lp ln 0 rppd w=13u l=0.5u
xrailload rail_sync vint_rail vddd 0 sg13g2_buf_1
xload lo_p lo_n pin_p pin_n 0 polyphase_load
cdiv div 0 10f

.option rshunt=1e12

.control
set num_threads=1
tran 1n 2.8u 0 2n

* vint 52 reference cycles (0.5 us) after each change of vpre_sel, against the
* share of vdd that the trim assumes
let sup = -1
let vint_lo = -1
let vint_hi = -1
let vint_mid = -1
meas tran sup avg v(vdda) from=0.1u to=2.7u
meas tran vint_lo find v(xtop.vint) at=0.7u
meas tran vint_hi find v(xtop.vint) at=1.7u
meas tran vint_mid find v(xtop.vint) at=2.7u
if sup <= 0 or vint_lo <= 0 or vint_hi <= 0 or vint_mid <= 0
  echo "error: no vint 52 cycles after a change of vpre_sel"
  quit 1
end
let lo_error_mv = (vint_lo - sup/4)*1e3
let hi_error_mv = (vint_hi - 3*sup/4)*1e3
let mid_error_mv = (vint_mid - sup/2)*1e3
let error_mv = max(abs(lo_error_mv), max(abs(hi_error_mv), abs(mid_error_mv)))
let span_error_pct = ((vint_hi - vint_lo)/(sup/2) - 1)*100
echo "lo_error_mv = $&lo_error_mv"
echo "hi_error_mv = $&hi_error_mv"
echo "mid_error_mv = $&mid_error_mv"
echo "error_mv = $&error_mv"
echo "span_error_pct = $&span_error_pct"

* For the loop model: the taps, settled before the first change, and the time
* constant with which the loop filter's op-amp output approaches v_hi after the
* step from v_lo, from its last crossings of 90 % and 99 % of the step
let tap_lo = -1
let tap_mid = -1
let tap_hi = -1
meas tran tap_lo find v(xtop.xctl.v_lo) at=0.19u
meas tran tap_mid find v(xtop.xctl.v_mid) at=0.19u
meas tran tap_hi find v(xtop.xctl.v_hi) at=0.19u
if tap_lo <= 0 or tap_mid <= tap_lo or tap_hi <= tap_mid
  echo "error: no settled taps before the first change"
  quit 1
end
let level90 = tap_hi - 0.1*(tap_hi - tap_lo)
let level99 = tap_hi - 0.01*(tap_hi - tap_lo)
let t90 = -1
let t99 = -1
meas tran t90 when v(xtop.xctl.xlf.opout)=$&level90 cross=last from=1.2u to=2.2u
meas tran t99 when v(xtop.xctl.xlf.opout)=$&level99 cross=last from=1.2u to=2.2u
if t90 <= 1.2u or t99 <= t90
  echo "error: the op-amp output does not settle towards v_hi"
  quit 1
end
let tau_ns = (t99 - t90)/ln(10)*1e9
echo "tap_lo_v = $&tap_lo"
echo "tap_mid_v = $&tap_mid"
echo "tap_hi_v = $&tap_hi"
echo "tau_ns = $&tau_ns"
.endc
.end
