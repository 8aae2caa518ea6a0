lifsynth loop oscillator fit
* benches/loop.sh adds the models, the cells and vdd_run, tstep, band, vint0, vprop0,
* dvint, dvprop, tsettle, tplateau and the top's loads on the control pins (c4i_w, c4i_l,
* c4p_w, c4p_l, cw_vint, cw_vprop).
* The VCO runs open loop with its real loads (the divider's CML input cell, the LO buffer
* into the receiver's polyphase network, the bias cell, the coil) at the step of the
* ten-cycle run. It starts from a settled state, holds (vint0, vprop0) for tsettle, then
* steps vint and vprop in turn, one at a time, and holds each plateau for tplateau:
*   (0, 0) (+dvint, 0) (-dvint, 0) (-dvint, +dvprop) (-dvint, -dvprop) (0, -dvprop) (0, +dvprop/2)
* lifsynth_measure vcofit fits the polynomial and the two lead-lags to the per-cycle
* frequency and the varactor loads to the charge that each control source delivers.
* The controls are ideal sources behind a short resistor, because the loop filter's
* R4-C4 would blur the steps, and meters at the pins give the varactor charge.

.param tramp=100p
.param t1={tsettle} t2={t1+tplateau} t3={t2+tplateau} t4={t3+tplateau} t5={t4+tplateau}
.param t6={t5+tplateau} tend={t6+tplateau}

vdda vdda 0 {vdd_run}
ven en 0 {vdd_run}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias

* control steps
vvint vint 0 pwl(0 {vint0} {t1} {vint0} {t1+tramp} {vint0+dvint} {t2} {vint0+dvint}
+ {t2+tramp} {vint0-dvint} {t5} {vint0-dvint} {t5+tramp} {vint0})
vvprop vprop 0 pwl(0 {vprop0} {t3} {vprop0} {t3+tramp} {vprop0+dvprop} {t4} {vprop0+dvprop}
+ {t4+tramp} {vprop0-dvprop} {t6} {vprop0-dvprop} {t6+tramp} {vprop0+dvprop/2})

vb0 band0 0 {vdd_run*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd_run*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd_run*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd_run*(floor(band/8)-2*floor(band/16))}

* control pins loaded as in the top
* The varactors draw a current at twice the tank frequency from their channel side,
* which the loop filter's C4 caps and the wire turn into a ripple on vint and vprop
* (25 and 70 mV peak to peak at fast). The ripple moves the tank by about 1 MHz, so
* each source feeds its pin through 2 squares of rppd, far above the C4 cap's
* reactance at 3.7 GHz, with a time constant under 2 ns. The fit regresses on the
* pins and finds the steps on the sources.
xrvint vint vint_pin 0 rppd w=1u l=2u
xc4i vint_pin 0 cap_cmim w={c4i_w} l={c4i_l}
cw_vint vint_pin 0 {cw_vint}
vmint vint_vco vint_pin 0
xrvprop vprop vprop_pin 0 rppd w=1u l=2u
xc4p vprop_pin 0 cap_cmim w={c4p_w} l={c4p_l}
cw_vprop vprop_pin 0 {cw_vprop}
vmprop vprop_vco vprop_pin 0

xvco vint_vco vprop_vco band0 band1 band2 band3 en ivco outp outn lp ln vdda 0 vco
xcoil lp ln coil

* divider input cell, dividing by 2, into the next cell's clock (estimated)
vplo plo 0 0
xcml outp outn plo plo en idiv fo0 mod0 vdda 0 div23_cml
xcfo fo0 0 cap_cmim w=1.83u l=1.83u

* LO buffer into the receiver's polyphase network
xlo outp outn en ilo lo_p lo_n vdda 0 lobuf
xload lo_p lo_n pin_p pin_n 0 polyphase_load

* wire loads of the tank nodes, as in the analog top
cw_outp outp 0 10f
cw_outn outn 0 10f

bvd vd 0 v = v(outp) - v(outn)
bcm cm 0 v = (v(outp) + v(outn)) / 2

* settled start
* The gate-bias taps take up the charge that the varactor gates shed when the
* oscillation starts, with a time constant of about 0.6 us, so a start from the
* operating point drifts for microseconds. Every slow node therefore starts where
* its cycle average sits once settled, found below in short runs, and the tank
* starts near its orbit.
.param kick=0.09 ic_cm={0.62*vdd_run} ic_tail=0.32
.param ic_gp1={vdd_run/2} ic_gn1={vdd_run/2} ic_gp2={vdd_run} ic_gn2={vdd_run}
.param ic_gp5={0.75*vdd_run} ic_gn5={0.75*vdd_run} ic_tap50={vdd_run/2} ic_tap75={0.75*vdd_run}
.param ic_b0p=0 ic_b0n=0 ic_b1p=0 ic_b1n=0 ic_b2p=0 ic_b2n=0 ic_b3p=0 ic_b3n=0 ic_tg=0.4
.ic v(outp)={ic_cm+kick/2} v(outn)={ic_cm-kick/2} v(xvco.tail)={ic_tail}
.ic v(xvco.gp1)={ic_gp1} v(xvco.gn1)={ic_gn1} v(xvco.gp2)={ic_gp2} v(xvco.gn2)={ic_gn2}
.ic v(xvco.gp5)={ic_gp5} v(xvco.gn5)={ic_gn5} v(xvco.tap50)={ic_tap50} v(xvco.tap75)={ic_tap75}
.ic v(xvco.xb0.sp)={ic_b0p} v(xvco.xb0.sn)={ic_b0n} v(xvco.xb1.sp)={ic_b1p} v(xvco.xb1.sn)={ic_b1n}
.ic v(xvco.xb2.sp)={ic_b2p} v(xvco.xb2.sn)={ic_b2n} v(xvco.xb3.sp)={ic_b3p} v(xvco.xb3.sn)={ic_b3n}
.ic v(xvco.tg)={ic_tg}

.option method=trap rshunt=1e12
.save v(vd) v(cm) v(vint) v(vprop) v(vint_pin) v(vprop_pin) i(vmint) i(vmprop) v(xvco.tail)
+ v(xvco.gp1) v(xvco.gn1) v(xvco.gp2) v(xvco.gn2) v(xvco.gp5) v(xvco.gn5) v(xvco.tap50) v(xvco.tap75)
+ v(xvco.xb0.sp) v(xvco.xb0.sn) v(xvco.xb1.sp) v(xvco.xb1.sn) v(xvco.xb2.sp) v(xvco.xb2.sn)
+ v(xvco.xb3.sp) v(xvco.xb3.sn) v(xvco.tg)

.csparam run_length={tend}
.csparam window_end={t1}
.csparam step_limit={tstep}
.csparam start_vint={vint0}
.csparam start_band={band}
.csparam start_vprop={vprop0}

.control
set num_threads=1
set nodes = ( xvco.gp1 xvco.gn1 xvco.gp2 xvco.gn2 xvco.gp5 xvco.gn5 xvco.tap50 xvco.tap75 xvco.xb0.sp xvco.xb0.sn xvco.xb1.sp xvco.xb1.sn xvco.xb2.sp xvco.xb2.sn xvco.xb3.sp xvco.xb3.sn xvco.tg )
set names = ( gp1 gn1 gp2 gn2 gp5 gn5 tap50 tap75 b0p b0n b1p b1n b2p b2n b3p b3n tg )

* targets: the operating point, where no resistor carries a net current
op
let target = vector(17)*0
let i = 0
while i < 17
  let j = i + 1
  let target[i] = v($nodes[$&j])
  let i = i + 1
end
setplot const
let target = op1.target
let offset = vector(17)*0
let correction = vector(17)*0
let worst = 1
let tank_state = vector(5)*0

* settled start: runs of 9 ns at the fit's step, each moving every slow node's start
* by the offset of its average from the target, until all are within 0.5 mV. Vectors
* that outlive a run are made here, in the constants plot, because destroy all
* removes the run's own.
let runs = 0
let settled = 0
while settled = 0
  let i = 0
  while i < 17
    let j = i + 1
    let start = target[i] + correction[i]
    alterparam ic_$names[$&j] = $&start
    let i = i + 1
  end
  reset
  tran $&step_limit 9n 0 $&step_limit
  let ta = -1
  let tb = -1
  meas tran ta when v(vd)=0 rise=1 td=2n
  meas tran tb when v(vd)=0 rise=11 td=2n
  if ta < 0 or tb <= ta
    echo "oscillator fit: settling run $&runs has no ten periods"
    quit 1
  end
  let i = 0
  while i < 17
    let j = i + 1
    let average = -100
    meas tran average avg v($nodes[$&j]) from=$&ta to=$&tb
    if average < -50
      echo "oscillator fit: no average of $nodes[$&j]"
      quit 1
    end
    let offset[i] = average - target[i]
    let i = i + 1
  end
  let tank_cm = -100
  let tail = -100
  let peak = -100
  meas tran tank_cm avg v(cm) from=$&ta to=$&tb
  meas tran tail avg v(xvco.tail) from=$&ta to=$&tb
  meas tran peak max v(vd) from=$&ta to=$&tb
  if tank_cm < -50 or tail < -50 or peak < 0
    echo "oscillator fit: no tank average in settling run $&runs"
    quit 1
  end
  let frequency = 10 / (tb - ta)
  let worst = maximum(abs(offset))
  echo "settling run $&runs: $&frequency Hz, worst slow-node offset $&worst V"
  alterparam ic_cm = $&tank_cm
  alterparam ic_tail = $&tail
  * the coil current of the orbit, through the coil's loss and the route
  let kick_value = peak * 2.91 / (2 * pi * frequency * 2e-9)
  alterparam kick = $&kick_value
  let tank_state[0] = tank_cm
  let tank_state[1] = tail
  let tank_state[2] = peak
  let tank_state[3] = kick_value
  let tank_state[4] = frequency
  destroy all
  let runs = runs + 1
  if worst < 0.5e-3
    let settled = 1
  else
    let correction = correction - offset
    if runs >= 16
      echo "oscillator fit: no settled state after 16 runs"
      quit 1
    end
  end
end
echo "settling_runs = $&runs"

* The settled start, for the ten cycles and the divider delay, which start from it
* while the fit runs on. It is written under a temporary name and then moved, so
* that a reader never sees part of it.
echo "band = $&start_band" > vcofit_start.next
echo "tstep_s = $&step_limit" >> vcofit_start.next
echo "vint0_v = $&start_vint" >> vcofit_start.next
echo "vprop0_v = $&start_vprop" >> vcofit_start.next
let i = 0
while i < 17
  let j = i + 1
  let start = target[i] + correction[i]
  echo "$nodes[$&j] = $&start" >> vcofit_start.next
  let i = i + 1
end
let tank_p = tank_state[0] + tank_state[3] / 2
let tank_n = tank_state[0] - tank_state[3] / 2
let tail_start = tank_state[1]
let peak_start = tank_state[2]
let kick_start = tank_state[3]
let cm_start = tank_state[0]
let frequency_start = tank_state[4]
echo "outp = $&tank_p" >> vcofit_start.next
echo "outn = $&tank_n" >> vcofit_start.next
echo "xvco.tail = $&tail_start" >> vcofit_start.next
echo "kick_v = $&kick_start" >> vcofit_start.next
echo "tank_peak_v = $&peak_start" >> vcofit_start.next
echo "tank_cm_v = $&cm_start" >> vcofit_start.next
echo "frequency_hz = $&frequency_start" >> vcofit_start.next
shell mv vcofit_start.next vcofit_start.txt

reset
tran $&step_limit $&run_length 0 $&step_limit
rusage all

* tank swing and common mode over the last 20 ns before the first step, for the divider run
let tank_peak = -1
let tank_cm = -1
let window_begin = window_end - 20n
meas tran tank_peak max v(vd) from=$&window_begin to=$&window_end
meas tran tank_cm avg v(cm) from=$&window_begin to=$&window_end
if tank_peak <= 0 or tank_cm <= 0
  echo "oscillator fit: the tank is not oscillating"
  quit 1
end
echo "tank_peak_v = $&tank_peak"
echo "tank_cm_v = $&tank_cm"

set wr_singlescale
set wr_vecnames
wrdata vcofit_record.txt v(vd) v(vint) v(vprop) i(vmint) i(vmprop) v(vint_pin) v(vprop_pin)
.endc
.end
