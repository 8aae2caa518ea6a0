lifsynth loop divider delay
* benches/loop.sh adds the models, the cells, the mmd and vdd_run, tstep, ftank, tank_peak
* and tank_cm. The divider runs at ratio 17 from a sine with the tank's frequency, swing
* and common mode, through about 200 ohm a side as in the mmd bench, and div carries the
* logic's clock root (a kit buffer that clocks the p register of five kit flip-flops),
* the PFD's clock pin and the wire (estimated), as in the loop. The delay is read from
* the rising zero crossing of inp - inn to div at vdd/2, modulo one tank period,
* because a whole period only moves the count to the next tank cycle.

vdda vdda 0 {vdd_run}
vbias_en bias_en 0 {vdd_run}
xbias bias_en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias

* The divider starts in power-down, as in the mmd bench, because its latches have no
* single operating point; its enable rises through a kit buffer at 1 ns.
venraw enraw 0 pwl(0 0 1n 0 1.05n {vdd_run})
xren enraw enin 0 rppd w=1u l=4u
xenbuf en enin vdda 0 sg13g2_buf_1

vtp tankp 0 sin({tank_cm} {tank_peak/2} {ftank} 0 0 0)
vtn tankn 0 sin({tank_cm} {tank_peak/2} {ftank} 0 0 180)
xrtp tankp inp 0 rppd w=1u l=0.77u
xrtn tankn inn 0 rppd w=1u l=0.77u

* ratio 17 (p0 and p4 high) from the p register of kit flip-flops clocked through the
* clock root, as in the loop, with D from kit tie cells. The register starts holding 17, so no latch
* depends on a free operating point; the divider's own state is set by power-down.
xthi dhigh vdda 0 sg13g2_tiehi
xtlo dlow vdda 0 sg13g2_tielo
xclock div_clock div vdda 0 sg13g2_buf_4
xp0 p0 div_clock dhigh dhigh vdda 0 sg13g2_dfrbpq_1
xp1 p1 div_clock dlow dhigh vdda 0 sg13g2_dfrbpq_1
xp2 p2 div_clock dlow dhigh vdda 0 sg13g2_dfrbpq_1
xp3 p3 div_clock dlow dhigh vdda 0 sg13g2_dfrbpq_1
xp4 p4 div_clock dhigh dhigh vdda 0 sg13g2_dfrbpq_1
.ic v(xp0.net4)={vdd} v(xp0.net5)={vdd} v(xp0.net6)=0
.ic v(xp1.net4)=0 v(xp1.net5)=0 v(xp1.net6)={vdd}
.ic v(xp2.net4)=0 v(xp2.net5)=0 v(xp2.net6)={vdd}
.ic v(xp3.net4)=0 v(xp3.net5)=0 v(xp3.net6)={vdd}
.ic v(xp4.net4)={vdd} v(xp4.net5)={vdd} v(xp4.net6)=0

xdut inp inn p0 p1 p2 p3 p4 en idiv div vdda 0 mmd

* the PFD's clock pin, about 3 fF, and 8 fF of wire
xcdiv div 0 cap_cmim w=2.7u l=2.7u

bvin vin 0 v = v(inp) - v(inn)
* The divider's latches have no single operating point, and at slow the transient
* start that follows the failed one stopped on time step for one tank common mode
* in a few hundred microvolts. A smaller gmin lets it through.
.option method=trap rshunt=1e12 gmin=1e-15
.save v(vin) v(div) v(p0) v(p1) v(p2) v(p3) v(p4)

.csparam period={1/ftank}
.csparam level={vdd_run/2}
.csparam step_limit={tstep}

.control
set num_threads=1
tran $&step_limit 70n 0 $&step_limit
rusage all

* the register must hold 17 through the run
let plow = 1
let phigh = 1
meas tran plow min v(p4) from=2n to=70n
meas tran phigh max v(p1) from=2n to=70n
if plow < 0.9*level*2 or phigh > 0.1*level*2
  echo "divider delay: the p register did not hold ratio 17"
  quit 1
end

* two div edges after the start-up, each against the tank crossing before it
let edge = 0
while edge < 2
  let tdiv = -1
  let tcross = -1
  let number = edge + 3
  meas tran tdiv when v(div)=$&level rise=$&number
  let since = tdiv - period
  meas tran tcross when v(vin)=0 rise=1 from=$&since
  if tdiv < 0 or tcross < 0 or tcross > tdiv
    echo "divider delay: no div edge or tank crossing"
    quit 1
  end
  let delay = tdiv - tcross
  echo "div_delay_$&edge = $&delay"
  let edge = edge + 1
end
.endc
.end
