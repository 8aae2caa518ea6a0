lifsynth loop band search
* benches/loop.sh adds the models, the cells and vdd_run, tstep and ftarget.
* The VCO runs with its bias cell and estimated loads at vint = vprop = v_mid. The four
* trial bands of the successive approximation each start settled, and each frequency is
* read over the last short run of its trial.

vdda vdda 0 {vdd_run}
ven en 0 {vdd_run}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias

vvint vint 0 {vdd_run/2}
vvprop vprop 0 {vdd_run/2}

.param band=8
vb0 band0 0 {vdd_run*(floor(band/1)-2*floor(band/2))}
vb1 band1 0 {vdd_run*(floor(band/2)-2*floor(band/4))}
vb2 band2 0 {vdd_run*(floor(band/4)-2*floor(band/8))}
vb3 band3 0 {vdd_run*(floor(band/8)-2*floor(band/16))}

xvco vint vprop band0 band1 band2 band3 en ivco outp outn lp ln vdda 0 vco
xcoil lp ln coil

* divider and LO buffer inputs, estimated
xcload_p outp 0 cap_cmim w=5.16u l=5.16u
xcload_n outn 0 cap_cmim w=5.16u l=5.16u

bvd vd 0 v = v(outp) - v(outn)
bcm cm 0 v = (v(outp) + v(outn)) / 2

* settled start, as in the vco bench
* The varactor gates, their taps, the bank plates and the tail gate start where their
* cycle averages equal their operating-point values, found by short runs in each
* trial. The tank starts at its common mode with the coil near its orbit current.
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
.save v(vd) v(cm) v(xvco.tail)
+ v(xvco.gp1) v(xvco.gn1) v(xvco.gp2) v(xvco.gn2) v(xvco.gp5) v(xvco.gn5) v(xvco.tap50) v(xvco.tap75)
+ v(xvco.xb0.sp) v(xvco.xb0.sn) v(xvco.xb1.sp) v(xvco.xb1.sn) v(xvco.xb2.sp) v(xvco.xb2.sn)
+ v(xvco.xb3.sp) v(xvco.xb3.sn) v(xvco.tg)

.csparam target={ftarget}
.csparam step_limit={tstep}

.control
set num_threads=1
set nodes = ( xvco.gp1 xvco.gn1 xvco.gp2 xvco.gn2 xvco.gp5 xvco.gn5 xvco.tap50 xvco.tap75 xvco.xb0.sp xvco.xb0.sn xvco.xb1.sp xvco.xb1.sn xvco.xb2.sp xvco.xb2.sn xvco.xb3.sp xvco.xb3.sn xvco.tg )
set names = ( gp1 gn1 gp2 gn2 gp5 gn5 tap50 tap75 b0p b0n b1p b1n b2p b2n b3p b3n tg )

* Vectors that outlive a run live in the constants plot, because destroy all
* removes the run's own.
setplot const
let dc_value = vector(17)*0
let correction = vector(17)*0
let offset = vector(17)*0
let code = 0
let bit = 8
let trial = 8
let runs_total = 0
let settled_frequency = vector(2)*0

while bit >= 1
  alterparam band = $&trial

  * targets: the operating point of this band, where no resistor carries a net current
  reset
  op
  let i = 0
  while i < 17
    let j = i + 1
    let dc_value[i] = v($nodes[$&j])
    let i = i + 1
  end
  destroy all

  * Runs of 5 ns, each moving every slow node's start by the offset of its average
  * from its target, until the gates and taps are within 0.7 mV and the plates
  * within 5 mV. The last trial's corrections are the first guess.
  let runs = 0
  let settled = 0
  while settled = 0
    if runs >= 8
      echo "error: band $&trial not settled after 8 runs"
      quit 1
    end
    let i = 0
    while i < 17
      let j = i + 1
      let start = dc_value[i] + correction[i]
      alterparam ic_$names[$&j] = $&start
      let i = i + 1
    end
    reset
    tran 1p 5n 0 $&step_limit
    let ta = -1
    let tb = -1
    meas tran ta when v(vd)=0 rise=1 td=0.5n
    meas tran tb when v(vd)=0 rise=8 td=0.5n
    if ta < 0 or tb <= ta
      echo "error: band search: no frequency in band $&trial"
      quit 1
    end
    let worst = 0
    let i = 0
    while i < 17
      let j = i + 1
      let average = -100
      meas tran average avg v($nodes[$&j]) from=$&ta to=$&tb
      if average < -50
        echo "error: band search: no average of $nodes[$&j]"
        quit 1
      end
      let offset[i] = average - dc_value[i]
      let scaled = abs(offset[i])/0.7e-3
      if i >= 8 and i < 16
        let scaled = abs(offset[i])/5e-3
      end
      if scaled > worst
        let worst = scaled
      end
      let i = i + 1
    end
    let tank_cm = -100
    let tail = -100
    let peak = -100
    meas tran tank_cm avg v(cm) from=$&ta to=$&tb
    meas tran tail avg v(xvco.tail) from=$&ta to=$&tb
    meas tran peak max v(vd) from=$&ta to=$&tb
    if tank_cm < -50 or tail < -50 or peak < 0
      echo "error: band search: no tank average in band $&trial"
      quit 1
    end
    let frequency = 7 / (tb - ta)
    let settled_frequency[0] = frequency
    alterparam ic_cm = $&tank_cm
    alterparam ic_tail = $&tail
    * the coil current of the orbit, through the coil's loss and the route
    let kick_value = peak * 2.91 / (2 * pi * frequency * 2e-9)
    alterparam kick = $&kick_value
    if worst < 1
      let settled = 1
    end
    destroy all
    let correction = correction - offset
    let runs = runs + 1
  end
  let runs_total = runs_total + runs

  * The last run met the tolerance, so its frequency is the settled one.
  let band_hz = settled_frequency[0]
  echo "band_$&trial = $&band_hz"
  if band_hz <= target
    let code = trial
  end
  let bit = bit / 2
  let trial = code + bit
end
echo "band_runs = $&runs_total"
rusage all
.endc
.end
