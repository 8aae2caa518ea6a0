lifsynth detector and pump transfer, charge per reference cycle against phase offset
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include ip/loopfilter.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include benches/pfd_pump_fixture.spice

* ref and div, div late by lag
.param lag=0
vref refsrc 0 pulse(0 {vdd} 10n 100p 100p {tref/2-100p} {tref})
vdiv divsrc 0 pulse(0 {vdd} {10n+lag} 100p 100p {tref/2-100p} {tref})

.save v(vdd) v(ref) v(div) i(vmprop) i(vmint)
.option method=trap
.tran 5p 55n 0 20p

.control
set num_threads=1
setplot const

* Charge into each pump output over the fifth reference period, centred on its
* ref edge. A failed measurement keeps its old value in ngspice, so each one
* is set to an impossible 1 C first and checked.
let offsets = vector(13)
let offsets[0] = -800e-12
let offsets[1] = -400e-12
let offsets[2] = -200e-12
let offsets[3] = -100e-12
let offsets[4] = -50e-12
let offsets[5] = -25e-12
let offsets[6] = 0
let offsets[7] = 25e-12
let offsets[8] = 50e-12
let offsets[9] = 100e-12
let offsets[10] = 200e-12
let offsets[11] = 400e-12
let offsets[12] = 800e-12
let qp = vector(13)
let qi = vector(13)
let failed = 0
let i = 0
repeat 13
  let lag = offsets[i]
  alterparam lag = $&lag
  reset
  run
  let vsup = -1
  let tedge = -1
  let qprop = 1
  let qint = 1
  meas tran vsup avg v(vdd) from=1n to=2n
  let half = vsup/2
  meas tran tedge when v(ref)=$&half rise=5
  if vsup < 0 or tedge < 0
    set qpv = 1
    set qiv = 1
  else
    let tfrom = tedge - 0.5*9.615385e-9
    let tto = tedge + 0.5*9.615385e-9
    meas tran qprop integ i(vmprop) from=$&tfrom to=$&tto
    meas tran qint integ i(vmint) from=$&tfrom to=$&tto
    set qpv = "$&qprop"
    set qiv = "$&qint"
  end
  setplot const
  destroy all
  if $qpv = 1 or $qiv = 1
    let failed = failed + 1
    echo "offset $&lag failed to measure"
  else
    let qp[i] = $qpv
    let qi[i] = $qiv
    let ps = lag*1e12
    let qp_fc = qp[i]*1e15
    let qi_fc = qi[i]*1e15
    echo "transfer $&ps ps: $&qp_fc fC $&qi_fc fC"
  end
  let i = i + 1
end
if failed > 0
  echo "error: $&failed offsets failed to measure"
  quit 1
end

* zero net charge, interpolated between the two offsets around the sign change
let which = 0
repeat 2
  if which = 0
    let q = qp
  else
    let q = qi
  end
  let zero = 1
  let k = 0
  repeat 12
    if q[k]*q[k+1] <= 0 and q[k] <> q[k+1] and zero = 1
      let zero = offsets[k] - q[k]*(offsets[k+1] - offsets[k])/(q[k+1] - q[k])
    end
    let k = k + 1
  end
  if zero = 1
    echo "error: no sign change of the charge over the sweep"
    quit 1
  end
  let zero_ps = zero*1e12
  if which = 0
    echo "cpp_zero_charge_ps = $&zero_ps"
  else
    echo "cpi_zero_charge_ps = $&zero_ps"
  end
  let which = which + 1
end

* gain, the charge slope over +-100 ps and over +-800 ps
let gp100 = (qp[9] - qp[3])/200e-12*1e6
let gi100 = (qi[9] - qi[3])/200e-12*1e6
let gp800 = (qp[12] - qp[0])/1600e-12*1e6
let gi800 = (qi[12] - qi[0])/1600e-12*1e6
echo "cpp_gain_100ps_ua = $&gp100"
echo "cpi_gain_100ps_ua = $&gi100"
echo "cpp_gain_800ps_ua = $&gp800"
echo "cpi_gain_800ps_ua = $&gi800"
let qp0 = qp[6]*1e15
let qi0 = qi[6]*1e15
echo "cpp_charge_aligned_fc = $&qp0"
echo "cpi_charge_aligned_fc = $&qi0"
.endc
.end
