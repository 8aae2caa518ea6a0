lifsynth detector input skew, ref and div driven as in the loop
.include ip/lifsynth_analog.spice
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include ip/loopfilter.spice
.include ip/preset.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tref=9.615n lag=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* enable, trims at code 32, vpre_sel at v_mid from a tie cell
ven en 0 {vdd}
vtlo tlo 0 0
vthi thi 0 {vdd}
xlow low vddd 0 sg13g2_tielo

* The detector is enabled at 3 ns and hold stays high, so the filter rests at its
* preset while the pumps load the detector's outputs.
vclosesrc closesrc 0 pwl(0 0 3n 0 3.1n {vdd})
xrclose closesrc closer 0 rppd w=1u l=2u
xbclose close closer vddd 0 sg13g2_buf_1
vholdsrc hold_src 0 {vdd}
xrhold hold_src holdr 0 rppd w=1u l=2u
xbhold hold holdr vddd 0 sg13g2_buf_1

* reference as the loop benches drive it, through a source resistance and two
* kit buffers into the top's reference buffer
vrefsrc refsrc 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
xrref refsrc refr 0 rppd w=1u l=2u
xbref1 ref_b1 refr vddd 0 sg13g2_buf_4
xbref2 ref_in ref_b1 vddd 0 sg13g2_buf_4

* div from the divider's output stage, its input from a kit buffer whose edge is
* like the retimer's rq, and the logic's clock root on div
vdivsrc divsrc 0 pulse(0 {vdd} {10n+lag} 100p 100p {tref/2-100p} {tref})
xrdiv divsrc divr 0 rppd w=1u l=2u
xbdiv rq divr vddd 0 sg13g2_buf_1
xdivout rq en div vdda 0 mmd_output
xclock div_clock div vddd 0 sg13g2_buf_4

xctl ref_in div en close hold low low tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ vint vprop ivco idiv ilo vdda 0 lifsynth_control

* bias inputs of the VCO, the divider and the LO buffer
xdvco ivco ivco 0 0 sg13_lv_nmos w=8u l=0.5u
xddiv idiv idiv 0 0 sg13_lv_nmos w=2.2u l=0.13u
xdlo ilo ilo 0 0 sg13_lv_nmos w=4u l=0.5u

* detector flip-flops from their reset state
.ic v(xctl.xpfd.qup)=0 v(xctl.xpfd.qdn)=0
+ v(xctl.xpfd.xfup.net5)=0 v(xctl.xpfd.xfup.net4)=0 v(xctl.xpfd.xfup.net6)={vdd}
+ v(xctl.xpfd.xfup.net2)={vdd}
+ v(xctl.xpfd.xfdn.net5)=0 v(xctl.xpfd.xfdn.net4)=0 v(xctl.xpfd.xfdn.net6)={vdd}
+ v(xctl.xpfd.xfdn.net2)={vdd}

.save v(vdda) v(xctl.ref_pfd) v(div) v(xctl.up) v(xctl.dn) v(rq)
.option method=trap rshunt=1e12
* The second edges, read below, reach the pins near 19.9 ns, and the run ends at 22 ns.
* At a 4 ps step the skew came out within 0.02 ps, and each delay within 0.1 ps, of a
* 2 ps step at tt, slow and fast, in half the CPU (doc/pfd_pump.md).
.tran 1p 22n 0 4p

.control
set num_threads=1

* The first run finds how far the two paths differ, the second moves div's source by
* that much, so that ref and div reach the detector's pins together. Each
* measurement starts from an impossible value and is checked, because a failed one
* keeps its old value.
let pass = 0
let shift = 0
while pass < 2
  if pass > 0
    alterparam lag = $&shift
    reset
  end
  run
  let vsup = -1
  meas tran vsup avg v(vdda) from=1n to=2n
  if vsup < 0
    echo "error: no supply"
    quit 1
  end
  let half = vsup/2
  let ref_pin = -1
  let div_pin = -1
  let up_rise = -1
  let dn_rise = -1
  meas tran ref_pin when v(xctl.ref_pfd)=$&half rise=2
  meas tran div_pin when v(div)=$&half rise=2
  meas tran up_rise when v(xctl.up)=$&half rise=2
  meas tran dn_rise when v(xctl.dn)=$&half rise=2
  if ref_pin < 0 or div_pin < 0 or up_rise < 0 or dn_rise < 0
    echo "error: a detector edge failed to measure"
    quit 1
  end
  let shift = shift + ref_pin - div_pin
  let pass = pass + 1
end

* pin offset left, and each input's own delay to its output
let pin_offset_ps = (div_pin - ref_pin)*1e12
let up_delay_ps = (up_rise - ref_pin)*1e12
let dn_delay_ps = (dn_rise - div_pin)*1e12
let pfd_skew_ps = dn_delay_ps - up_delay_ps
if abs(pin_offset_ps) > 2
  echo "error: ref and div reach the detector $&pin_offset_ps ps apart"
  quit 1
end

* edges at the detector's pins and at the output stage's input, 20 to 80 %
let low = 0.2*vsup
let high = 0.8*vsup
let ref_edge = -1
let div_edge = -1
let rq_edge = -1
meas tran ref_edge trig v(xctl.ref_pfd) val=$&low rise=2 targ v(xctl.ref_pfd) val=$&high rise=2
meas tran div_edge trig v(div) val=$&low rise=2 targ v(div) val=$&high rise=2
meas tran rq_edge trig v(rq) val=$&low rise=2 targ v(rq) val=$&high rise=2
if ref_edge < 0 or div_edge < 0 or rq_edge < 0
  echo "error: an edge time failed to measure"
  quit 1
end
let ref_edge_ps = ref_edge*1e12
let div_edge_ps = div_edge*1e12
let rq_edge_ps = rq_edge*1e12
echo "pfd_skew_ps = $&pfd_skew_ps"
echo "up_delay_ps = $&up_delay_ps"
echo "dn_delay_ps = $&dn_delay_ps"
echo "pin_offset_ps = $&pin_offset_ps"
echo "ref_edge_ps = $&ref_edge_ps"
echo "div_edge_ps = $&div_edge_ps"
echo "rq_edge_ps = $&rq_edge_ps"
.endc
.end
