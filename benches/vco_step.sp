vco frequency against the maximum time step
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

.param vi={vdd/2} vp={vdd/2} kick=0.09 cutw=0.5n cutp=1
.param ic_cm={0.62*vdd} ic_tail=0.32
.param ic_gp1={vdd/2} ic_gn1={vdd/2} ic_gp2={vdd} ic_gn2={vdd} ic_gp5={0.75*vdd} ic_gn5={0.75*vdd}
.param ic_tap50={vdd/2} ic_tap75={0.75*vdd}
.param ic_b0p={vdd} ic_b0n={vdd} ic_b1p=0 ic_b1n=0 ic_b2p=0 ic_b2n=0 ic_b3p={vdd} ic_b3n={vdd}
.param ic_vint={vdd/2} ic_vprop={vdd/2} ic_tg=0.4

* supplies
vsup vdd 0 dc {vdd}
vdig vddd 0 dc {vdd}
vbias vddb 0 dc {vdd}

xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vddb 0 bias

* band 9 through kit inverters, about 1842 MHz at v_mid
ven en_b 0 dc 0
xinv_en en en_b vddd 0 sg13g2_inv_1
vb0 band0_b 0 dc 0
vb1 band1_b 0 dc {vdd}
vb2 band2_b 0 dc {vdd}
vb3 band3_b 0 dc 0
xinv_b0 band0 band0_b vddd 0 sg13g2_inv_1
xinv_b1 band1 band1_b vddd 0 sg13g2_inv_1
xinv_b2 band2 band2_b vddd 0 sg13g2_inv_1
xinv_b3 band3 band3_b vddd 0 sg13g2_inv_1

* tuning behind the loop filter's last sections
vvint vint_src 0 dc {vi}
xr4i vint_src vint 0 rppd w=0.5u l=29u
xc4i vint 0 cap_cmim w=38.3u l=38.3u
vvprop vprop_src 0 dc {vp}
xr4p vprop_src vprop 0 rppd w=0.5u l=77u
xc4p vprop 0 cap_cmim w=14.1u l=14.1u

xdut vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd 0 vco
xcoil lp ln coil
xload_p outp 0 cap_cmim w=4.5u l=4.5u
xload_n outn 0 cap_cmim w=4.5u l=4.5u

* breakpoint train
* Its edges stand in for the loop's reference, divider and pump edges, where
* ngspice cuts the step. It drives only its own resistor.
vcut cut 0 pulse(0 {vdd} 1n 20p 20p {cutw} {cutp})
xrcut cut 0 0 rppd w=0.5u l=20u

* settled start
* Every slow node starts where its average sits once the oscillation has
* settled, and the tank starts near its orbit (difference voltage through the
* coil's DC path sets the inductor current).
.ic v(outp)={ic_cm+kick/2} v(outn)={ic_cm-kick/2} v(xdut.tail)={ic_tail}
.ic v(xdut.gp1)={ic_gp1} v(xdut.gn1)={ic_gn1} v(xdut.gp2)={ic_gp2} v(xdut.gn2)={ic_gn2}
.ic v(xdut.gp5)={ic_gp5} v(xdut.gn5)={ic_gn5} v(xdut.tap50)={ic_tap50} v(xdut.tap75)={ic_tap75}
.ic v(xdut.xb0.sp)={ic_b0p} v(xdut.xb0.sn)={ic_b0n} v(xdut.xb1.sp)={ic_b1p} v(xdut.xb1.sn)={ic_b1n}
.ic v(xdut.xb2.sp)={ic_b2p} v(xdut.xb2.sn)={ic_b2n} v(xdut.xb3.sp)={ic_b3p} v(xdut.xb3.sn)={ic_b3n}
.ic v(vint)={ic_vint} v(vprop)={ic_vprop} v(xdut.tg)={ic_tg}

.option method=trap
.save v(vdd) v(outp) v(outn) v(xdut.tail) v(vint) v(vprop) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2)
+ v(xdut.gp5) v(xdut.gn5) v(xdut.tap50) v(xdut.tap75) v(xdut.xb0.sp) v(xdut.xb0.sn) v(xdut.xb1.sp)
+ v(xdut.xb1.sn) v(xdut.xb2.sp) v(xdut.xb2.sn) v(xdut.xb3.sp) v(xdut.xb3.sn) v(xdut.tg)

.control
set num_threads=1
set nodes = ( xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp5 xdut.gn5 xdut.tap50 xdut.tap75 xdut.xb0.sp xdut.xb0.sn xdut.xb1.sp xdut.xb1.sn xdut.xb2.sp xdut.xb2.sn xdut.xb3.sp xdut.xb3.sn vint vprop xdut.tg )
set names = ( gp1 gn1 gp2 gn2 gp5 gn5 tap50 tap75 b0p b0n b1p b1n b2p b2n b3p b3n vint vprop tg )

* targets: the DC operating point, where no resistor carries a net current
op
let tgt = vector(19)*0
let i = 0
while i < 19
  let j = i + 1
  let tgt[i] = v($nodes[$&j])
  let i = i + 1
end
let vddv = v(vdd)
setplot const
let target = op1.tgt
let vdd_run = op1.vddv
let count = 19
let corr = vector(19)*0
let dev = vector(19)*0
let worst = 0
let ta = 0
let tb = 0
let av = 0
let vpk = 0
let avcm = 0
let avtail = 0
let f = 0
let it = 0
let done = 0
let failed = 0

* settle at 10 ps, at most 16 runs
* The bank plates barely move the frequency and converge slowly, so they get
* a looser tolerance.
let maxruns = 16
let tolerance = 0.5e-3
let platetolerance = 5e-3
while done = 0
  let i = 0
  while i < count
    let j = i + 1
    let val = target[i] + corr[i]
    alterparam ic_$names[$&j] = $&val
    let i = i + 1
  end
  reset
  tran 10p 9n 0 10p
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=2n
  meas tran tb when v(outp)=v(outn) rise=11 td=2n
  if ta < 0 or tb < 0
    echo "error: settling run $&it has no ten periods"
    quit 1
  end
  let i = 0
  while i < count
    let j = i + 1
    let av = -100
    meas tran av avg v($nodes[$&j]) from=$&ta to=$&tb
    if av < -50
      echo "error: no average of $nodes[$&j]"
      quit 1
    end
    let dev[i] = av - target[i]
    let i = i + 1
  end
  let vcm = (v(outp) + v(outn))/2
  let vd = v(outp) - v(outn)
  let avcm = -100
  let avtail = -100
  let vpk = -100
  meas tran avcm avg vcm from=$&ta to=$&tb
  meas tran avtail avg v(xdut.tail) from=$&ta to=$&tb
  meas tran vpk max vd from=$&ta to=$&tb
  if avcm < -50 or avtail < -50 or vpk < -50
    echo "error: no tank average in settling run $&it"
    quit 1
  end
  let f = 10/(tb - ta)
  let worst = 0
  let i = 0
  while i < count
    let scaled = abs(dev[i])/tolerance
    if i >= 8 and i < 16
      let scaled = abs(dev[i])/platetolerance
    end
    if scaled > worst
      let worst = scaled
    end
    let i = i + 1
  end
  echo "settling run $&it: f $&f Hz, worst offset $&worst of its tolerance"
  alterparam ic_cm = $&avcm
  alterparam ic_tail = $&avtail
  let kickv = vpk*2.91/(2*pi*f*2e-9)
  alterparam kick = $&kickv
  destroy all
  let it = it + 1
  if worst < 1
    let done = 1
  else
    let corr = corr - dev
    if it >= maxruns
      echo "error: no settled state after $&maxruns runs"
      quit 1
    end
  end
end
let runs = it

* frequency at each step, without and with the breakpoint train
* Periods 11 to 51 after 2 ns. The trains: 0.5 ns pulses every 9.6 ns (the
* reference), and 0.5 ns pulses every 2.4 ns (four times as many edges).
let steps = vector(4)
let steps[0] = 10e-12
let steps[1] = 5e-12
let steps[2] = 4e-12
let steps[3] = 2.5e-12
let periods = vector(3)
let periods[0] = 1
let periods[1] = 9.6e-9
let periods[2] = 2.4e-9
let freq = vector(12)*0
let swing = vector(12)*0
let drift = vector(12)*0
let s = 0
while s < 4
  let c = 0
  while c < 3
    let h = steps[s]
    let p = periods[c]
    alterparam cutp = $&p
    reset
    tran $&h 32n 0 $&h
    let ta = -1
    let tb = -1
    let tm = -1
    let vpk = -1
    meas tran ta when v(outp)=v(outn) rise=11 td=2n
    meas tran tm when v(outp)=v(outn) rise=31 td=2n
    meas tran tb when v(outp)=v(outn) rise=51 td=2n
    let vd = v(outp) - v(outn)
    meas tran vpk max vd from=$&ta to=$&tb
    if ta < 0 or tb < 0 or tm < 0 or vpk < 0
      echo "error: step $&h, train $&c has no 40 periods"
      quit 1
    end
    let k = 3*s + c
    let freq[k] = 40/(tb - ta)/1e6
    let drift[k] = (20/(tb - tm) - 20/(tm - ta))/1e6
    let swing[k] = vpk
    destroy all
    let c = c + 1
  end
  let s = s + 1
end

* against 2.5 ps, and the 2.5 ps error from its ratio to the 5 ps error
* Trap's error grows as the square of the step, so f0 = f(2.5) + (f(2.5) - f(5))/3.
let fref = freq[9]
let fzero = freq[9] + (freq[9] - freq[3])/3
echo "runs_to_settle = $&runs"
echo "f_2p5ps_mhz = $&fref"
echo "f_extrapolated_mhz = $&fzero"
set tags = ( at10ps at5ps at4ps at2p5ps )
let s = 0
while s < 4
  let k = 3*s
  let j = s + 1
  set tag = $tags[$&j]
  let e0 = freq[k] - fzero
  let e1 = freq[k+1] - freq[k]
  let e2 = freq[k+2] - freq[k]
  let d0 = drift[k]
  let a0 = swing[k]
  echo "error_{$tag}_mhz = $&e0"
  echo "cut_ref_{$tag}_mhz = $&e1"
  echo "cut_fast_{$tag}_mhz = $&e2"
  echo "drift_{$tag}_mhz = $&d0"
  echo "swing_{$tag}_v = $&a0"
  let s = s + 1
end
.endc
.end
