vco tuning curves over 16 bands, read from a settled state
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 vi={vdd/2} vp={vdd/2} enb=0 kick=0.09
.param ic_cm={0.62*vdd} ic_tail=0.32
.param ic_gp1={vdd/2} ic_gn1={vdd/2} ic_gp2={vdd} ic_gn2={vdd} ic_gp5={0.75*vdd} ic_gn5={0.75*vdd}
.param ic_tap50={vdd/2} ic_tap75={0.75*vdd}
.param ic_b0p=0 ic_b0n=0 ic_b1p=0 ic_b1n=0 ic_b2p=0 ic_b2n=0 ic_b3p=0 ic_b3n=0
.param ic_vint={vdd/2} ic_vprop={vdd/2} ic_tg=0.4

* supplies, the VCO on its own source so that its power is read alone
vsup vdd 0 dc {vdd}
vdig vddd 0 dc {vdd}
vbias vddb 0 dc {vdd}

* bias cell, pump and divider outputs left open
xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vddb 0 bias

* control bits through kit inverters
ven en_b 0 dc {enb}
xinv_en en en_b vddd 0 sg13g2_inv_1
vb0 band0_b 0 dc {(1-bit0)*vdd}
vb1 band1_b 0 dc {(1-bit1)*vdd}
vb2 band2_b 0 dc {(1-bit2)*vdd}
vb3 band3_b 0 dc {(1-bit3)*vdd}
xinv_b0 band0 band0_b vddd 0 sg13g2_inv_1
xinv_b1 band1 band1_b vddd 0 sg13g2_inv_1
xinv_b2 band2 band2_b vddd 0 sg13g2_inv_1
xinv_b3 band3 band3_b vddd 0 sg13g2_inv_1

* tuning voltages behind the loop filter's last sections (R4i-C4i, R4p-C4p)
vvint vint_src 0 dc {vi}
xr4i vint_src vint 0 rppd w=0.5u l=29u
xc4i vint 0 cap_cmim w=38.3u l=38.3u
vvprop vprop_src 0 dc {vp}
xr4p vprop_src vprop 0 rppd w=0.5u l=77u
xc4p vprop 0 cap_cmim w=14.1u l=14.1u

xdut vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd 0 vco
xcoil lp ln coil

* Each tank node carries about 30 fF for the divider and LO buffer inputs
* until the loop deck attaches the real cells.
xload_p outp 0 cap_cmim w=4.5u l=4.5u
xload_n outn 0 cap_cmim w=4.5u l=4.5u

* settled start
* The varactor gates, the gate-bias taps, the bank plates, the tuning nodes and
* the tail gate settle over microseconds after the oscillation starts. Each point
* therefore starts them at values found by a few short runs, such that their
* cycle averages equal their DC operating point values, where no resistor
* carries a net current. The tail and the tank's common mode start at their
* averages, and the kick across the tank drives the coil's orbit current through
* its 2.91 ohm DC path.
.ic v(outp)={ic_cm+kick/2} v(outn)={ic_cm-kick/2} v(xdut.tail)={ic_tail}
.ic v(xdut.gp1)={ic_gp1} v(xdut.gn1)={ic_gn1} v(xdut.gp2)={ic_gp2} v(xdut.gn2)={ic_gn2}
.ic v(xdut.gp5)={ic_gp5} v(xdut.gn5)={ic_gn5} v(xdut.tap50)={ic_tap50} v(xdut.tap75)={ic_tap75}
.ic v(xdut.xb0.sp)={ic_b0p} v(xdut.xb0.sn)={ic_b0n} v(xdut.xb1.sp)={ic_b1p} v(xdut.xb1.sn)={ic_b1n}
.ic v(xdut.xb2.sp)={ic_b2p} v(xdut.xb2.sn)={ic_b2n} v(xdut.xb3.sp)={ic_b3p} v(xdut.xb3.sn)={ic_b3n}
.ic v(vint)={ic_vint} v(vprop)={ic_vprop} v(xdut.tg)={ic_tg}

* Newton from zero volts does not find the bias cell's on state, so ngspice falls back
* on about 600 iterations of gmin stepping in every operating point, a third of a
* point's run. Every operating point after the first therefore starts from the
* first one's reference gate and vcm amplifier output, and en at its level; the
* solution it converges to is the same (doc/vco.md, run time).
.param ns_en={vdd} ns_pgate=0 ns_bo1=0
.nodeset v(en)={ns_en} v(xbias.pgate)={ns_pgate} v(xbias.bo1)={ns_bo1}

* points run: the whole deck, as here, runs points 0 to 132; the loop model's copies
* set a part (below)
.param first_point=0 last_point=132 ki_band_given=-1
.csparam p_first={first_point}
.csparam p_last={last_point}
.csparam bki_given={ki_band_given}

.option method=trap
.save v(vdd) v(outp) v(outn) i(vsup) v(xdut.tail) v(vint) v(vprop) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2)
+ v(xdut.gn2) v(xdut.gp5) v(xdut.gn5) v(xdut.tap50) v(xdut.tap75) v(xdut.xb0.sp) v(xdut.xb0.sn)
+ v(xdut.xb1.sp) v(xdut.xb1.sn) v(xdut.xb2.sp) v(xdut.xb2.sn) v(xdut.xb3.sp) v(xdut.xb3.sn) v(xdut.tg)
+ v(xbias.pgate) v(xbias.bo1)

.control
set num_threads=1
set nodes = ( xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp5 xdut.gn5 xdut.tap50 xdut.tap75 xdut.xb0.sp xdut.xb0.sn xdut.xb1.sp xdut.xb1.sn xdut.xb2.sp xdut.xb2.sn xdut.xb3.sp xdut.xb3.sn vint vprop xdut.tg )
set names = ( gp1 gn1 gp2 gn2 gp5 gn5 tap50 tap75 b0p b0n b1p b1n b2p b2n b3p b3n vint vprop tg )
op
let ns_p = -1
let ns_b = -1
let ns_p = v(xbias.pgate)
let ns_b = v(xbias.bo1)
if ns_p <= 0 or ns_b <= 0
  echo "error: no bias cell operating point to start from"
  quit 1
end
alterparam ns_pgate = $&ns_p
alterparam ns_bo1 = $&ns_b
let vddv = v(vdd)
setplot const
let vddv = op1.vddv
let nstep = 8
let vlow = 0.25
let vhigh = vddv - 0.25
let vmid = vddv/2
let dv = (vhigh - vlow)/(nstep - 1)

* 10 ps keeps the bench's run time down; at this step trap reads the tank
* about 2.1 MHz low (doc/vco.md, time step). The 1 ps print step only shortens
* the first step, which got stuck at 0.1 ps from one set of starting values.
let h = 10e-12
let tolerance = 0.7e-3
let platetolerance = 5e-3
let maxruns = 8

let fr = vector(128)*0
let sw = vector(128)*0
let fk = vector(4)*0
let target = vector(19)*0
let corr = vector(19)*0
let last = vector(19)*0
let offs = vector(2432)*0
let dev = vector(19)*0
let ta = 0
let tb = 0
let av = 0
let avcm = 0
let avtail = 0
let vpk = 0
let isup = 0
let f = 0
let worst = 0
let runs = 0
let runs_total = 0
let runs_most = 0
let power = 0
let vpkmid = 0
let ioff = 0
let voff = 0
let bki = 0
let b = 0
let k = 0
let vi = 0
let vp = 0
let bandlast = -1
let tblast = 0
let vitarget = 0
let failed = 0

* 128 table points (band by band, vint up and down in turn), 4 gain points in
* the band nearest 1842 MHz at v_mid, then swing and power in band 8 at v_mid
* The loop model's copies run parts side by side: whole bands of the table, or the
* last five points with the gain band given (doc/model.md).
let whole = 0
if p_first = 0 and p_last = 132
  let whole = 1
end
if whole = 0
  let part_ok = 0
  if p_first = 128 and p_last = 132 and bki_given >= 0 and bki_given < 16
    let part_ok = 1
  end
  if p_last < 128 and p_first >= 0 and p_first < p_last and p_first - 8*floor(p_first/8) = 0 and p_last - 8*floor(p_last/8) = 7
    let part_ok = 1
  end
  if part_ok = 0
    echo "error: points $&p_first to $&p_last are no part of the table or the gain points"
    quit 1
  end
end
let p = p_first
while p <= p_last
  let vp = vmid
  if p < 128
    let b = floor(p/nstep)
    let k = p - b*nstep
    if b - 2*floor(b/2) = 1
      let k = nstep - 1 - k
    end
    let vi = vlow + k*dv
  end

  if p = 128 and bki_given >= 0
    let bki = bki_given
  end
  if p = 128 and bki_given < 0
    * band nearest 1842 MHz at v_mid, between steps 3 and 4
    let kmid = (vmid - vlow)/dv
    let dist = 1e3
    let bb = 0
    while bb < 16
      let fmid = fr[bb*nstep + 3] + (kmid - 3)*(fr[bb*nstep + 4] - fr[bb*nstep + 3])
      if abs(fmid - 1842) < dist
        let dist = abs(fmid - 1842)
        let bki = bb
      end
      let bb = bb + 1
    end
  end
  if p >= 128 and p < 132
    let b = bki
    let vi = vmid
    if p = 128
      let vi = vmid - 0.05
    end
    if p = 129
      let vi = vmid + 0.05
    end
    if p = 130
      let vp = vmid - 0.1
    end
    if p = 131
      let vp = vmid + 0.1
    end
  end
  if p = 132
    let b = 8
    let vi = vmid
  end

  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit3 = floor(b/8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam vi = $&vi
  alterparam vp = $&vp

  * targets, from the operating point once a band
  * Within a band only vint's target moves, by the change of vint itself.
  if b = bandlast and p < 128
    let target[16] = target[16] + vi - vitarget
  else
    reset
    op
    let i = 0
    while i < 19
      let j = i + 1
      let target[i] = v($nodes[$&j])
      let i = i + 1
    end
    destroy all
  end
  let vitarget = vi

  * Start from the last point's offsets, extrapolated along vint within a band.
  * First guess: the last point's offsets, plus the change that the band below
  * showed between the same two vint steps.
  let corr = last
  if p < 128 and b > 0 and b = bandlast
    let kprev = k - 1
    if b - 2*floor(b/2) = 1
      let kprev = k + 1
    end
    let i = 0
    while i < 19
      let corr[i] = last[i] + offs[((b - 1)*nstep + k)*19 + i] - offs[((b - 1)*nstep + kprev)*19 + i]
      let i = i + 1
    end
  end

  let runs = 0
  let worst = 1
  while worst >= 1
    if runs >= maxruns
      echo "error: point $&p (band $&b, vint $&vi, vprop $&vp) not settled after $&maxruns runs"
      quit 1
    end
    let i = 0
    while i < 19
      let j = i + 1
      let val = target[i] + corr[i]
      alterparam ic_$names[$&j] = $&val
      let i = i + 1
    end
    * Stop just past the seventh rise. The last run's seventh rise plus 1% and
    * 20 ps bounds it for a step of band or vint, so only the first runs of
    * points 0 (a part's first), 128 and 132 and a run that comes up short go to 5 ns.
    let tstop = 1.01*tblast + 20e-12
    if runs = 0 and (p = p_first or p = 128 or p = 132)
      let tstop = 5e-9
    end
    let short = 1
    while short
      reset
      tran 1p $&tstop 0 $&h
      let ta = -1
      let tc = -1
      let tl = -1
      meas tran ta when v(outp)=v(outn) rise=1 td=0.5n
      meas tran tc when v(outp)=v(outn) rise=2 td=0.5n
      meas tran tl when v(outp)=v(outn) rise=last td=0.5n
      let short = 0
      if tl - ta < 5.5*(tc - ta) and tstop < 5e-9
        let tstop = 5e-9
        let short = 1
        destroy all
      end
    end
    let tb = -1
    meas tran tb when v(outp)=v(outn) rise=7 td=0.5n
    if ta < 0 or tc < 0 or tb < 0
      echo "error: point $&p (band $&b, vint $&vi) has no six periods"
      quit 1
    end
    let i = 0
    while i < 19
      let j = i + 1
      let av = -100
      meas tran av avg v($nodes[$&j]) from=$&ta to=$&tb
      if av < -50
        echo "error: point $&p has no average of $nodes[$&j]"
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
    let isup = 1
    meas tran avcm avg vcm from=$&ta to=$&tb
    meas tran avtail avg v(xdut.tail) from=$&ta to=$&tb
    meas tran vpk max vd from=$&ta to=$&tb
    meas tran isup avg i(vsup) from=$&ta to=$&tb
    if avcm < -50 or avtail < -50 or vpk < -50 or isup > 0
      echo "error: point $&p has no tank average"
      quit 1
    end
    let f = 6/(tb - ta)
    let tblast = tb
    let worst = 0
    let i = 0
    while i < 19
      let scaled = abs(dev[i])/tolerance
      if i >= 8 and i < 16
        let scaled = abs(dev[i])/platetolerance
      end
      if scaled > worst
        let worst = scaled
      end
      let i = i + 1
    end
    alterparam ic_cm = $&avcm
    alterparam ic_tail = $&avtail
    let kickv = vpk*2.91/(2*pi*f*2e-9)
    alterparam kick = $&kickv
    destroy all
    let corr = corr - dev
    let runs = runs + 1
  end

  * The last run met the tolerance, so its frequency is the settled one.
  let runs_total = runs_total + runs
  if runs > runs_most
    let runs_most = runs
  end
  let last = corr
  if p < 128
    let i = 0
    while i < 19
      let offs[(b*nstep + k)*19 + i] = corr[i]
      let i = i + 1
    end
  end
  let bandlast = b
  let fm = f/1e6
  echo "point $&p: band $&b, vint $&vi, vprop $&vp, $&runs runs, $&fm MHz"
  if p < 128
    let fr[b*nstep + k] = f/1e6
    let sw[b*nstep + k] = vpk
  end
  if p >= 128 and p < 132
    let fk[p - 128] = f/1e6
  end
  if p = 132
    let vpkmid = vpk
    let power = -isup*vddv*1e3
  end
  let p = p + 1
end
let ki = (fk[1] - fk[0])/0.1
let kp = (fk[3] - fk[2])/0.2

* tuning table of the points run, gains, swing and power
let k = 0
repeat 8
  let vi = vlow + k*dv
  echo "tune_v$&k = $&vi"
  let k = k + 1
end
let b = p_first/nstep
while b < (p_last + 1)/nstep and b < 16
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
if p_last = 132
  echo "ki_band = $&bki"
  echo "ki_mhz_per_v = $&ki"
  echo "kp_mhz_per_v = $&kp"
  echo "swing_v = $&vpkmid"
  echo "power_mw = $&power"
end
let runs_mean = runs_total/(p_last - p_first + 1)
echo "settle_runs_mean = $&runs_mean"
echo "settle_runs_most = $&runs_most"

* a part ends here, the whole deck goes on to the power-down point and the band edges
if whole = 0
  quit 0
end

* power-down: leakage at the operating point with en low, and no oscillation
* after the kick
* The slow nodes start at their en-low operating point, not at the last
* point's settled values, which would hold the tail on through its filter.
alterparam enb = $&vddv
alterparam ns_en = 0
reset
op
let ioff = -i(vsup)*1e6
* kept as text: destroy all below removes the plot that holds the vector
set ioff_text = "$&ioff"
let i = 0
while i < 19
  let j = i + 1
  let target[i] = v($nodes[$&j])
  let i = i + 1
end
let avcm = (v(outp) + v(outn))/2
let avtail = v(xdut.tail)
destroy all
let i = 0
while i < 19
  let j = i + 1
  let val = target[i]
  alterparam ic_$names[$&j] = $&val
  let i = i + 1
end
alterparam ic_cm = $&avcm
alterparam ic_tail = $&avtail
alterparam kick = 0.1
reset
tran 1p 10n 0 10p
let vd = v(outp) - v(outn)
let voff = -10
meas tran voff max vd from=8n to=10n
if voff < -5
  echo "error: power-down point failed to measure"
  quit 1
end
set voff_text = "$&voff"
destroy all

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

* local Ki over the vint range in the gain band
let kimax = 0
let kimin = 1e6
let k = 0
repeat 7
  let slope = (fr[bki*nstep + k + 1] - fr[bki*nstep + k])/dv
  if slope > kimax
    let kimax = slope
  end
  if slope < kimin
    let kimin = slope
  end
  let k = k + 1
end
let kispread = kimax/kimin

let swmin = sw[0]
let i = 0
repeat 128
  if sw[i] < swmin
    let swmin = sw[i]
  end
  let i = i + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "reach_margin_mhz = $&reach"
echo "ki_spread = $&kispread"
echo "swing_min_v = $&swmin"
echo "off_current_ua = $ioff_text"
echo "off_swing_v = $voff_text"
.endc
.end
