vco start-up from a small kick, band 0 at the bottom of the vint range and band 15 at the top
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

* high=0 is band 0 at vint 0.25 V, high=1 band 15 at vdd-0.25 V
.param high=0

* supplies, the VCO on its own source
vsup vdd 0 dc {vdd}
vdig vddd 0 dc {vdd}
vbias vddb 0 dc {vdd}

xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vddb 0 bias

* enable and band bits through kit inverters
ven en_b 0 dc 0
xinv_en en en_b vddd 0 sg13g2_inv_1
vband band_b 0 dc {(1-high)*vdd}
xinv_b0 band0 band_b vddd 0 sg13g2_inv_1
xinv_b1 band1 band_b vddd 0 sg13g2_inv_1
xinv_b2 band2 band_b vddd 0 sg13g2_inv_1
xinv_b3 band3 band_b vddd 0 sg13g2_inv_1

* tuning voltages behind the loop filter's last sections, as in the vco bench
vvint vint_src 0 dc {0.25+high*(vdd-0.5)}
xr4i vint_src vint 0 rppd w=0.5u l=29u
xc4i vint 0 cap_cmim w=38.3u l=38.3u
vvprop vprop_src 0 dc {vdd/2}
xr4p vprop_src vprop 0 rppd w=0.5u l=77u
xc4p vprop 0 cap_cmim w=14.1u l=14.1u

xdut vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd 0 vco
xcoil lp ln coil

* divider and LO buffer inputs, about 30 fF a side
xload_p outp 0 cap_cmim w=4.5u l=4.5u
xload_n outn 0 cap_cmim w=4.5u l=4.5u

* The tank rests balanced at its operating point, so 50 fC into outp at 0.2 ns
* (about 13 mV across the tank) stands in for the noise that starts it.
ikick outn outp pulse(0 1m 0.2n 20p 20p 30p 1u)

.option method=trap
.save v(vdd) v(outp) v(outn) i(vsup)

.control
set num_threads=1
let miss = 1.2345e30
foreach high 0 1
  alterparam high=$high
  reset
  tran 10p 60n 0 10p
  if $high = 0
    set band = 0
  else
    set band = 15
  end
  let vd = v(outp) - v(outn)
  let avd = abs(vd)

  * The kick must leave the tank well below its swing, or the run shows no start.
  let early = miss
  let swing = miss
  let isup = miss
  meas tran early max avd from=0.3n to=0.8n
  meas tran swing max avd from=50n to=60n
  meas tran isup avg i(vsup) from=50n to=60n
  if early = miss or swing = miss or isup = miss
    echo "error: band $band start-up run failed to measure"
    quit 1
  end
  if early > 0.1
    echo "error: band $band is not at rest after the kick ($&early V)"
    quit 1
  end
  let kick_mv = early*1e3
  let power_mw = -isup*v(vdd)[0]*1e3
  echo "start_kick_b{$band}_mv = $&kick_mv"
  echo "start_swing_b{$band}_v = $&swing"
  echo "start_power_b{$band}_mw = $&power_mw"

  * A tank that has not grown past 0.1 V by 50 ns has not started.
  if swing < 0.1
    echo "start_b{$band}_ns = none"
  else
    let level = 0.9*swing
    let t90 = miss
    let ta = miss
    let tb = miss
    meas tran t90 when avd=$&level rise=1 from=0.2n
    meas tran ta when vd=0 rise=1 from=50n
    meas tran tb when vd=0 rise=11 from=50n
    if t90 = miss or ta = miss or tb = miss
      echo "error: band $band start time or frequency failed to measure"
      quit 1
    end
    let start_ns = (t90 - 0.2n)*1e9
    let f_mhz = 10/(tb - ta)/1e6
    echo "start_b{$band}_ns = $&start_ns"
    echo "start_f_b{$band}_mhz = $&f_mhz"
  end
  destroy all
end
.endc
.end
