vco phase noise estimate: charge kicks and device noise at the cycle's bias points
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

.param bit0=0 bit1=0 bit2=0 bit3=1 vi={vdd/2} vp={vdd/2} kick=0.09
.param ic_cm={0.62*vdd} ic_tail=0.32
.param ic_gp1={vdd/2} ic_gn1={vdd/2} ic_gp2={vdd} ic_gn2={vdd} ic_gp5={0.75*vdd} ic_gn5={0.75*vdd}
.param ic_tap50={vdd/2} ic_tap75={0.75*vdd}
.param ic_b0p=0 ic_b0n=0 ic_b1p=0 ic_b1n=0 ic_b2p=0 ic_b2n=0 ic_b3p={vdd} ic_b3n={vdd}
.param ic_vint={vdd/2} ic_vprop={vdd/2} ic_tg=0.4
.param ik=0 kdelay=2n kperiod=8n krise=2p kwidth=6p
.param rhold=1e15 vhp={vdd/2} vhn={vdd/2}

* The loop model's copy gives the channel's band and vint (channel_band 0 to 15) and
* may take fewer kicks, a longer step and fewer bias points. With channel_band -1,
* as here, the deck estimates the band nearest 1842 MHz at v_mid from band 8.
.param channel_band=-1 channel_vint=0.6 kick_count=24 kick_step=2.5p bias_count=16
.csparam given_band={channel_band}
.csparam given_vint={channel_vint}
.csparam given_kicks={kick_count}
.csparam given_step={kick_step}
.csparam given_points={bias_count}
.param i50=0 i75=0 ig2=0 iib=0
.param kg1=0 kg2=0 kg5=0 kib=0

* supplies, with an AC value on vsup because every noise run needs an input source
vsup vdd 0 dc {vdd} ac 1
vdig vddd 0 dc {vdd}
vbias vddb 0 dc {vdd}

xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vddb 0 bias

* control bits through kit inverters
ven en_b 0 dc 0
xinv_en en en_b vddd 0 sg13g2_inv_1
vb0 band0_b 0 dc {(1-bit0)*vdd}
vb1 band1_b 0 dc {(1-bit1)*vdd}
vb2 band2_b 0 dc {(1-bit2)*vdd}
vb3 band3_b 0 dc {(1-bit3)*vdd}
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

* charge kicks into outp, trapezoids of krise, kwidth, krise
* The sign alternates, so that the kicks leave no net charge on the slow nodes.
ikickp 0 outp pulse(0 {ik} {kdelay} {krise} {krise} {kwidth} {2*kperiod})
ikickn outp 0 pulse(0 {ik} {kdelay+kperiod} {krise} {krise} {kwidth} {2*kperiod})

* Tank held at one point of the cycle for the noise runs, open otherwise.
* The meters read the noise current that the circuit drives into each node.
rhp outp hp {rhold} noisy=0
vmp hp hps 0
vhp hps 0 dc {vhp}
hmp mp 0 vmp 1
rhn outn hn {rhold} noisy=0
vmn hn hns 0
vhn hns 0 dc {vhn}
hmn mn 0 vmn 1

* DC probes for the frequency sensitivities of the slow nodes
ip50 0 xdut.tap50 dc {i50}
ip75 0 xdut.tap75 dc {i75}
ipg2p 0 xdut.gp2 dc {ig2}
ipg2n 0 xdut.gn2 dc {ig2}
ipib 0 ibias dc {iib}

* frequency deviation of the slow nodes, in Hz
bfm fm 0 v={kg1}*(v(xdut.gp1)+v(xdut.gn1))/2 + {kg2}*(v(xdut.gp2)+v(xdut.gn2))/2
+ + {kg5}*(v(xdut.gp5)+v(xdut.gn5))/2 + {kib}*v(xdut.tg)

* settled start, as in the vco bench
.ic v(outp)={ic_cm+kick/2} v(outn)={ic_cm-kick/2} v(xdut.tail)={ic_tail}
.ic v(xdut.gp1)={ic_gp1} v(xdut.gn1)={ic_gn1} v(xdut.gp2)={ic_gp2} v(xdut.gn2)={ic_gn2}
.ic v(xdut.gp5)={ic_gp5} v(xdut.gn5)={ic_gn5} v(xdut.tap50)={ic_tap50} v(xdut.tap75)={ic_tap75}
.ic v(xdut.xb0.sp)={ic_b0p} v(xdut.xb0.sn)={ic_b0n} v(xdut.xb1.sp)={ic_b1p} v(xdut.xb1.sn)={ic_b1n}
.ic v(xdut.xb2.sp)={ic_b2p} v(xdut.xb2.sn)={ic_b2n} v(xdut.xb3.sp)={ic_b3p} v(xdut.xb3.sn)={ic_b3n}
.ic v(vint)={ic_vint} v(vprop)={ic_vprop} v(xdut.tg)={ic_tg}

.option method=trap
* no .save: a noise run saves nothing when the deck limits the saved vectors

.control
set num_threads=1
set nodes = ( xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp5 xdut.gn5 xdut.tap50 xdut.tap75 xdut.xb0.sp xdut.xb0.sn xdut.xb1.sp xdut.xb1.sn xdut.xb2.sp xdut.xb2.sn xdut.xb3.sp xdut.xb3.sn vint vprop xdut.tg )
set names = ( gp1 gn1 gp2 gn2 gp5 gn5 tap50 tap75 b0p b0n b1p b1n b2p b2n b3p b3n vint vprop tg )
op
let vddv = v(vdd)
setplot const
let vddv = op1.vddv
let vmid = vddv/2
let target = vector(19)*0
let corr = vector(19)*0
let dev = vector(19)*0
let ta = 0
let tb = 0
let av = 0
let avcm = 0
let avtail = 0
let vpk = 0
let f = 0
let worst = 0
let runs = 0
let vib = 0
let settled = vector(6)*0
let shift = vector(6)*0
let ibshift = 0
let f0 = 0
let period = 0
let tz = 0
let tz2 = 0
let points = given_points
let holdp = vector(points)*0
let holdn = vector(points)*0
let tolerance = 0.5e-3
let platetolerance = 5e-3
let maxruns = 10

* Settings 0 to 5: band 8, the band nearest 1842 MHz at v_mid, then one DC probe
* each on tap50, tap75, the gates of the upper Ki section and the mirror input. A
* given band and vint take the place of settings 0 and 1.
let b = 8
let s = 0
if given_band >= 0
  let b = given_band
  let s = 1
  alterparam vi = $&given_vint
end
while s < 6
  if s = 1 and given_band < 0
    let b = 8 + floor((1842 - settled[0]/1e6)/10.5 + 0.5)
    if b < 0
      let b = 0
    end
    if b > 15
      let b = 15
    end
  end
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4) - 2*floor(b/8)
  let bit3 = floor(b/8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  let probe = 0
  if s = 2
    let probe = 1e-6
  end
  alterparam i50 = $&probe
  let probe = 0
  if s = 3
    let probe = 1.33e-6
  end
  alterparam i75 = $&probe
  let probe = 0
  if s = 4
    let probe = 1.5e-6
  end
  alterparam ig2 = $&probe
  let probe = 0
  if s = 5
    let probe = 4e-6
  end
  alterparam iib = $&probe

  reset
  op
  let i = 0
  while i < 19
    let j = i + 1
    let target[i] = v($nodes[$&j])
    let i = i + 1
  end
  let vib = v(ibias)
  destroy all

  let runs = 0
  let worst = 2
  while worst >= 1
    if runs >= maxruns
      echo "error: setting $&s not settled after $&maxruns runs"
      quit 1
    end
    let i = 0
    while i < 19
      let j = i + 1
      let val = target[i] + corr[i]
      alterparam ic_$names[$&j] = $&val
      let i = i + 1
    end
    reset
    tran 1p 5n 0 10p
    let ta = -1
    let tb = -1
    meas tran ta when v(outp)=v(outn) rise=1 td=0.5n
    meas tran tb when v(outp)=v(outn) rise=7 td=0.5n
    if ta < 0 or tb < 0
      echo "error: setting $&s has no six periods"
      quit 1
    end
    let i = 0
    while i < 19
      let j = i + 1
      let av = -100
      meas tran av avg v($nodes[$&j]) from=$&ta to=$&tb
      if av < -50
        echo "error: setting $&s has no average of $nodes[$&j]"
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
      echo "error: setting $&s has no tank average"
      quit 1
    end
    let f = 6/(tb - ta)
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
  let settled[s] = f
  if s = 1
    let base = target
    let ibase = vib
    let swing = vpk
    let basecorr = corr
  end
  if s > 1
    let shift[s] = (f - settled[1])
  end
  if s = 2
    let d50a = target[6] - base[6]
    let d75a = target[7] - base[7]
  end
  if s = 3
    let d50b = target[6] - base[6]
    let d75b = target[7] - base[7]
  end
  if s = 4
    let dg2 = target[2] - base[2]
  end
  if s = 5
    let ibshift = vib - ibase
  end
  let s = s + 1
end

* frequency sensitivities, Hz/V
* Each tap probe moves both taps a little, so the two tap sensitivities come from
* both runs together.
let det = d50a*d75b - d50b*d75a
let kg1 = (shift[2]*d75b - shift[3]*d75a)/det
let kg5 = (shift[3]*d50a - shift[2]*d50b)/det
let kg2 = shift[4]/dg2
let kib = shift[5]/ibshift

* back to the chosen band with no probe, at its settled start
alterparam i50 = 0
alterparam i75 = 0
alterparam ig2 = 0
alterparam iib = 0
let corr = basecorr
let i = 0
while i < 19
  let j = i + 1
  let val = base[i] + corr[i]
  alterparam ic_$names[$&j] = $&val
  let i = i + 1
end

* kicks: 4 fC each, 24 of them, 14 periods and 1/24 of a period apart, so that
* they walk once round the cycle. The reference run has the same breakpoints.
let t0 = 1/settled[1]
let count = given_kicks
let kperiod = (14 + 1/count)*t0
let kdelay = 5e-9
let krise = 2e-12
let kwidth = 6e-12
let charge = 4e-15
let ikv = charge/(krise + kwidth)
let tstop = kdelay + count*kperiod + 1e-9
alterparam kperiod = $&kperiod
alterparam kdelay = $&kdelay
alterparam krise = $&krise
alterparam kwidth = $&kwidth
set wr_singlescale
set wr_vecnames
let run = 0
while run < 2
  let amp = 0
  if run = 1
    let amp = ikv
  end
  alterparam ik = $&amp
  reset
  tran 1p $&tstop 0 $&given_step
  let vd = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=v(outn) rise=2
  meas tran tb when v(outp)=v(outn) rise=12
  if ta < 0 or tb < 0
    echo "error: kick run $&run has no zero crossings"
    quit 1
  end
  if run = 0
    wrdata isf_reference.txt v(outp) v(outn)
    * bias points: evenly spaced phases after a late rising zero crossing
    let tz = -1
    let tz2 = -1
    meas tran tz when v(outp)=v(outn) rise=last
    let tz = tz - 2*t0
    meas tran tz2 when v(outp)=v(outn) rise=1 td=$&tz
    if tz2 < 0
      echo "error: no late zero crossing in the reference run"
      quit 1
    end
    let f0 = 10/(tb - ta)
    let period = 1/f0
    let j = 0
    while j < points
      let tj = tz2 + j*period/points
      let sp = -100
      let sn = -100
      meas tran sp find v(outp) at=$&tj
      meas tran sn find v(outn) at=$&tj
      if sp < -50 or sn < -50
        echo "error: bias point $&j not sampled"
        quit 1
      end
      let holdp[j] = sp
      let holdn[j] = sn
      let j = j + 1
    end
  else
    wrdata isf_kicked.txt v(outp) v(outn)
  end
  destroy all
  let run = run + 1
end

* device noise with the tank held at each bias point: at f0 for the white part,
* at 1 MHz for flicker
alterparam ik = 0
alterparam rhold = 1e-3
let j = 0
while j < points
  let vpj = holdp[j]
  let vnj = holdn[j]
  alterparam vhp = $&vpj
  alterparam vhn = $&vnj
  set js = "$&j"
  reset
  noise v(mp) vsup lin 1 $&f0 $&f0 1
  print all > bias_{$js}_p_rf.txt
  destroy all
  noise v(mn) vsup lin 1 $&f0 $&f0 1
  print all > bias_{$js}_n_rf.txt
  destroy all
  noise v(mp,mn) vsup lin 1 $&f0 $&f0 1
  print all > bias_{$js}_d_rf.txt
  destroy all
  noise v(mp) vsup lin 1 1e6 1e6 1
  print all > bias_{$js}_p_lf.txt
  destroy all
  noise v(mn) vsup lin 1 1e6 1e6 1
  print all > bias_{$js}_n_lf.txt
  destroy all
  noise v(mp,mn) vsup lin 1 1e6 1e6 1
  print all > bias_{$js}_d_lf.txt
  destroy all
  let j = j + 1
end

* FM noise of the slow nodes at 1 MHz, free-running operating point
alterparam rhold = 1e15
alterparam kg1 = $&kg1
alterparam kg2 = $&kg2
alterparam kg5 = $&kg5
alterparam kib = $&kib
reset
noise v(fm) vsup lin 1 1e6 1e6 1
print all > fm_noise.txt
destroy all

* FM density over the loop model's band, 5 points a decade
noise v(fm) vsup dec 5 1k 100meg
setplot previous
wrdata fm_spectrum.txt onoise_spectrum
destroy all

echo "offset = 1e6" > noise_setup.txt
echo "kick_delay = $&kdelay" >> noise_setup.txt
echo "kick_period = $&kperiod" >> noise_setup.txt
echo "kick_rise = $&krise" >> noise_setup.txt
echo "kick_width = $&kwidth" >> noise_setup.txt
echo "kick_charge = $&charge" >> noise_setup.txt
echo "kick_count = $&count" >> noise_setup.txt
echo "kick_alternate = 1" >> noise_setup.txt
echo "bias_points = $&points" >> noise_setup.txt

let fmhz = f0/1e6
let k1 = kg1/1e6
let k2 = kg2/1e6
let k5 = kg5/1e6
let kb = kib/1e6
echo "noise_band = $&b"
echo "noise_f0_mhz = $&fmhz"
echo "noise_swing_v = $&swing"
echo "k_tap50_mhz_per_v = $&k1"
echo "k_gate2_mhz_per_v = $&k2"
echo "k_tap75_mhz_per_v = $&k5"
echo "k_mirror_mhz_per_v = $&kb"
.endc
.end
