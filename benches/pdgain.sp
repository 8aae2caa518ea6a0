lifsynth detector and pump transfer, charge per reference cycle against phase offset
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include benches/pfd_pump_fixture.spice

.option method=trap
.tran 2p 42n

.control
set num_threads=1
* charge into each pump output over the fourth reference period
foreach offset -800p -400p -200p -100p -50p 0 50p 100p 200p 400p 800p
  alterparam lag=$offset
  reset
  run
  meas tran qprop integ i(vpout) from=29.845n to=39.46n
  meas tran qint integ i(viout) from=29.845n to=39.46n
  let qprop_fc = qprop*1e15
  let qint_fc = qint*1e15
  echo "transfer $offset $&qprop_fc $&qint_fc"
end
.endc
.end
