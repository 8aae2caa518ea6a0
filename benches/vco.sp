vco tuning curves over 16 bands
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

* supplies, the VCO on its own source so that its power is read alone
vsup vdd 0 dc {vdd}
vdig vddd 0 dc {vdd}
vbias vddb 0 dc {vdd}

* bias cell, pump and divider outputs left open
xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vddb 0 bias

* control bits through kit inverters
ven en_b 0 dc 0
xinv_en en en_b vddd 0 sg13g2_inv_1
vb0 band0_b 0 dc {vdd}
vb1 band1_b 0 dc {vdd}
vb2 band2_b 0 dc {vdd}
vb3 band3_b 0 dc {vdd}
xinv_b0 band0 band0_b vddd 0 sg13g2_inv_1
xinv_b1 band1 band1_b vddd 0 sg13g2_inv_1
xinv_b2 band2 band2_b vddd 0 sg13g2_inv_1
xinv_b3 band3 band3_b vddd 0 sg13g2_inv_1

* tuning voltages behind the loop filter's last sections (R4i-C4i, R4p-C4p)
vvint vint_src 0 dc {vdd/2}
xr4i vint_src vint 0 rppd w=0.5u l=29u
xc4i vint 0 cap_cmim w=38.3u l=38.3u
vvprop vprop_src 0 dc {vdd/2}
xr4p vprop_src vprop 0 rppd w=0.5u l=77u
xc4p vprop 0 cap_cmim w=14.1u l=14.1u

xdut vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd 0 vco
xcoil lp ln coil

* Each tank node carries about 30 fF for the divider and LO buffer inputs
* until the loop deck attaches the real cells.
xload_p outp 0 cap_cmim w=4.5u l=4.5u
xload_n outn 0 cap_cmim w=4.5u l=4.5u

* start-up kick
* The operating point holds 0.1 V across the coil, so each transient starts
* with about 30 mA in the inductor, close to the steady-state peak. A larger
* step made the fast corner fail on time step.
.ic v(outp)=0.7 v(outn)=0.6

.option method=trap
.save v(vdd) v(outp) v(outn) i(vsup)

.control
set num_threads=1
op
setplot const
let vddv = op1.vdd
let nband = 16
let nstep = 8
let vlow = 0.25
let vhigh = vddv - 0.25
let vmid = vddv/2
let fr = vector(128)*0
let sw = vector(128)*0
let ta = 0
let tb = 0
let vpk = 0
let isup = 0
let voff = 0
let ioff = 0
let power = 0
let swmin = 0
let kispread = 0
let fpt = 0
let failed = 0

* tuning sweep, frequency from ten periods after start-up
let b = 0
repeat 16
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit3 = floor(b/8)
  let vbit = (1 - bit0)*vddv
  alter vb0 dc = $&vbit
  let vbit = (1 - bit1)*vddv
  alter vb1 dc = $&vbit
  let vbit = (1 - bit2)*vddv
  alter vb2 dc = $&vbit
  let vbit = (1 - bit3)*vddv
  alter vb3 dc = $&vbit
  let k = 0
  repeat 8
    let vi = vlow + k*(vhigh - vlow)/(nstep - 1)
    alter vvint dc = $&vi
    tran 10p 10.8n 0 10p
    let ta = -1
    let tb = -1
    let vpk = -1
    meas tran ta when v(outp)=v(outn) rise=1 td=4n
    meas tran tb when v(outp)=v(outn) rise=11 td=4n
    let vd = v(outp) - v(outn)
    meas tran vpk max vd from=4n to=10.8n
    if ta < 0 or tb < 0 or vpk < 0
      let failed = failed + 1
    else
      let fr[b*nstep + k] = 10/(tb - ta)/1e6
      let sw[b*nstep + k] = vpk
    end
    destroy all
    let k = k + 1
  end
  let b = b + 1
end

if failed > 0
  echo "error: $&failed tuning points failed to measure"
  quit 1
end

* tuning table
let k = 0
repeat 8
  let vi = vlow + k*(vhigh - vlow)/(nstep - 1)
  echo "tune_v$&k = $&vi"
  let k = k + 1
end
let b = 0
repeat 16
  let k = 0
  repeat 8
    let fpt = fr[b*nstep + k]
    set bs = "$&b"
    set ks = "$&k"
    echo "tune_b{$bs}_v{$ks} = $&fpt"
    let k = k + 1
  end
  let b = b + 1
end

* band edges and overlap
let flo = vector(16)*0
let fhi = vector(16)*0
let b = 0
repeat 16
  let flo[b] = fr[b*nstep]
  let fhi[b] = fr[b*nstep]
  let k = 1
  repeat 7
    if fr[b*nstep + k] < flo[b]
      let flo[b] = fr[b*nstep + k]
    end
    if fr[b*nstep + k] > fhi[b]
      let fhi[b] = fr[b*nstep + k]
    end
    let k = k + 1
  end
  let b = b + 1
end
let fmin = fr[0]
let fmax = fr[127]
let overlap = 1e3
let b = 0
repeat 15
  let top = fhi[b]
  if fhi[b+1] < top
    let top = fhi[b+1]
  end
  let bottom = flo[b]
  if flo[b+1] > bottom
    let bottom = flo[b+1]
  end
  let wide = fhi[b] - flo[b]
  if fhi[b+1] - flo[b+1] > wide
    let wide = fhi[b+1] - flo[b+1]
  end
  let share = 100*(top - bottom)/wide
  if share < overlap
    let overlap = share
  end
  let b = b + 1
end

* reach over channels 1805 to 1880 MHz
let reach = 1e3
let ch = 0
repeat 376
  let fch = 1805 + 0.2*ch
  let best = -1e3
  let b = 0
  repeat 16
    let m = fch - flo[b]
    if fhi[b] - fch < m
      let m = fhi[b] - fch
    end
    if m > best
      let best = m
    end
    let b = b + 1
  end
  if best < reach
    let reach = best
  end
  let ch = ch + 1
end

* band nearest 1842 MHz at v_mid, by interpolation between steps 3 and 4
let kmid = (vmid - vlow)/((vhigh - vlow)/(nstep - 1))
let bki = 0
let dist = 1e3
let b = 0
repeat 16
  let fmid = fr[b*nstep + 3] + (kmid - 3)*(fr[b*nstep + 4] - fr[b*nstep + 3])
  if abs(fmid - 1842) < dist
    let dist = abs(fmid - 1842)
    let bki = b
  end
  let b = b + 1
end

* local Ki over the vint range in that band
let kimax = 0
let kimin = 1e6
let k = 0
repeat 7
  let slope = (fr[bki*nstep + k + 1] - fr[bki*nstep + k])/((vhigh - vlow)/(nstep - 1))
  if slope > kimax
    let kimax = slope
  end
  if slope < kimin
    let kimin = slope
  end
  let k = k + 1
end

let b = bki
let bit0 = b - 2*floor(b/2)
let bit1 = floor(b/2) - 2*floor(b/4)
let bit2 = floor(b/4) - 2*floor(b/8)
let bit3 = floor(b/8)
let vbit = (1 - bit0)*vddv
alter vb0 dc = $&vbit
let vbit = (1 - bit1)*vddv
alter vb1 dc = $&vbit
let vbit = (1 - bit2)*vddv
alter vb2 dc = $&vbit
let vbit = (1 - bit3)*vddv
alter vb3 dc = $&vbit

* Ki and Kp at mid-range, steps of 0.05 V on vint and 0.1 V on vprop
let fk = vector(4)*0
let j = 0
repeat 4
  let vi = vmid
  let vp = vmid
  if j = 0
    let vi = vmid - 0.05
  end
  if j = 1
    let vi = vmid + 0.05
  end
  if j = 2
    let vp = vmid - 0.1
  end
  if j = 3
    let vp = vmid + 0.1
  end
  alter vvint dc = $&vi
  alter vvprop dc = $&vp
  tran 10p 10.8n 0 10p
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=1 td=4n
  meas tran tb when v(outp)=v(outn) rise=11 td=4n
  if ta < 0 or tb < 0
    let failed = failed + 1
  else
    let fk[j] = 10/(tb - ta)/1e6
  end
  destroy all
  let j = j + 1
end
let ki = (fk[1] - fk[0])/0.1
let kp = (fk[3] - fk[2])/0.2

* swing and power at band 8, v_mid
alter vb0 dc = $&vddv
alter vb1 dc = $&vddv
alter vb2 dc = $&vddv
alter vb3 dc = 0
alter vvint dc = $&vmid
alter vvprop dc = $&vmid
tran 10p 10.8n 0 10p
let vpk = -1
let isup = 1
let vd = v(outp) - v(outn)
meas tran vpk max vd from=4n to=10.8n
meas tran isup avg i(vsup) from=4n to=10.8n
if vpk < 0 or isup > 0
  let failed = failed + 1
end
let power = -isup*vddv*1e3

if failed > 0
  echo "error: $&failed gain or swing points failed to measure"
  quit 1
end

* power-down, en low after the same kick
alter ven dc = $&vddv
tran 10p 10n 0 10p
let vd = v(outp) - v(outn)
let voff = -10
let ioff = 1
meas tran voff max vd from=8n to=10n
meas tran ioff avg i(vsup) from=8n to=10n
if voff < -5 or ioff > 0.5
  echo "error: power-down point failed to measure"
  quit 1
end
let ioff = -ioff*1e6

let swmin = sw[0]
let i = 0
repeat 128
  if sw[i] < swmin
    let swmin = sw[i]
  end
  let i = i + 1
end
let kispread = kimax/kimin
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "reach_margin_mhz = $&reach"
echo "ki_band = $&bki"
echo "ki_mhz_per_v = $&ki"
echo "ki_spread = $&kispread"
echo "kp_mhz_per_v = $&kp"
echo "swing_v = $&vpk"
echo "swing_min_v = $&swmin"
echo "power_mw = $&power"
echo "off_current_ua = $&ioff"
echo "off_swing_v = $&voff"
.endc
.end
