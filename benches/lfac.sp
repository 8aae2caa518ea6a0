lifsynth loop filter ac, noise and preset testbench
.include ip/bias.spice
.include ip/loopfilter.spice
.include ip/preset.spice
.include ip/vco.spice
.include ip/coil.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the filter on its own source so that its current is read alone
vdd vdd 0 {vdd}
vddlf vddlf 0 {vdd}
vddv vddv 0 {vdd}
vss vss 0 0

* enable and hold through kit buffers
ven enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vdd vss sg13g2_buf_1
vhold holdraw 0 pwl(0 0 2u 0 2.05u {vdd} 4u {vdd} 4.05u 0)
xrhold holdraw holdin vss rppd w=1u l=4u
xholdbuf hold holdin vdd vss sg13g2_buf_1

* vpre_sel through kit buffers, code 0 (v_mid) until the preset runs below
vsel0 sel0raw 0 0
xrsel0 sel0raw sel0in vss rppd w=1u l=4u
xsel0buf sel0 sel0in vdd vss sg13g2_buf_1
vsel1 sel1raw 0 0
xrsel1 sel1raw sel1in vss rppd w=1u l=4u
xsel1buf sel1 sel1in vdd vss sg13g2_buf_1

* bias cells, one for the filter, its preset and its VCO, one for the
* op-amp replica
* A 0 V meter between the bias cell and the filter gives the buffer's own
* output impedance. The selector is on vdd, so vddlf carries the filter alone.
xbias en vcmb v_lo v_mid v_hi cpp cpi ilf ivco idiv ilo vdd vss bias
xpre v_lo v_mid v_hi sel0 sel1 vpre vdd vss preset
vmvcm vcmb vcm 0
xbias2 en vcm2 v_lo2 v_mid2 v_hi2 cpp2 cpi2 ilf2 ivco2 idiv2 ilo2 vdd vss bias

* device under test
xdut iint iprop vcm vpre hold en ilf vint vprop vddlf vss loopfilter

* test currents into both pump nodes and into vcm
iint vss iint dc 0 ac 1
iprop vss iprop dc 0 ac 0
ivcm vss vcmb dc 0 ac 0

* pump output capacitance and wire load, estimated
cpumpi iint vss 50f
cpumpp iprop vss 50f

* The VCO is the varactor load. Its band bits and enable come through kit
* inverters, and each tank node carries about 30 fF for the divider and LO
* buffer inputs.
* band bits of the given channel, band 0 until the search below sets them
.param bandset={max(channel_band, 0)}
vb0 band0_b 0 {vdd*(1 - (bandset - 2*floor(bandset/2)))}
vb1 band1_b 0 {vdd*(1 - (floor(bandset/2) - 2*floor(bandset/4)))}
vb2 band2_b 0 {vdd*(1 - (floor(bandset/4) - 2*floor(bandset/8)))}
vb3 band3_b 0 {vdd*(1 - floor(bandset/8))}
xib0 band0 band0_b vdd vss sg13g2_inv_1
xib1 band1 band1_b vdd vss sg13g2_inv_1
xib2 band2 band2_b vdd vss sg13g2_inv_1
xib3 band3 band3_b vdd vss sg13g2_inv_1
vvcoen vcoen_b 0 0
xivcoen vcoen vcoen_b vdd vss sg13g2_inv_1
xvco vint vprop band0 band1 band2 band3 vcoen ivco outp outn lp ln vddv vss vco
xcoil lp ln coil
xload_p outp vss cap_cmim w=4.5u l=4.5u
xload_n outn vss cap_cmim w=4.5u l=4.5u

* Start-up kick for the frequency runs. With the VCO disabled it only rings
* the tank down.
.ic v(outp)=0.7 v(outn)=0.6

* The integrator has no DC path of its own, which the loop supplies. Two
* 1 Gohm resistors into iint set vint to 2*vref - vsv. Their pole is near
* 10 Hz, and in the transients they move vint by under 0.1 mV.
rservo vint iint 1g
rservo2 vsv iint 1g
vsv vsv 0 {vdd/2}

* kit references, so the formulas use this corner's sheet values
vrref rref 0 dc 0 ac 1
xrref rref 0 vss rppd w=1u l=46.45u
vcref cref 0 dc 0 ac 1
xcref cref 0 cap_cmim w=139u l=139u

* op-amp replica, loop broken at the inverting gate, with its own VCO
xamp gin vcm2 ampout ilf2 en en_b2 vdd vss loopfilter_opamp
xenb2n en_b2 en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenb2p en_b2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
vinj gin fb dc 0 ac 1
xci2 fb ampout cap_cmim w=139u l=139u
cpump2 fb vss 50f
rservo3 ampout fb 1g
xr4i2 ampout vint2 vss rppd w=1u l=58.11u
xc4i2 vint2 vss cap_cmim w=32.7u l=32.7u
xr4p2 vcm2 vprop2 vss rppd w=0.5u l=78.5u
xc4p2 vprop2 vss cap_cmim w=18.2u l=18.2u
xvco2 vint2 vprop2 band0 band1 band2 band3 vcoen2 ivco2 outp2 outn2 lp2 ln2 vddv vss vco
vvcoen2 vcoen2_b 0 0
xivcoen2 vcoen2 vcoen2_b vdd vss sg13g2_inv_1
xcoil2 lp2 ln2 coil
xload_p2 outp2 vss cap_cmim w=4.5u l=4.5u
xload_n2 outn2 vss cap_cmim w=4.5u l=4.5u

.option method=trap
.option noinit

* The loop model's copies give the channel's band and vint (channel_band 0 to 15)
* from their own runs and leave out the presets, whose figures the model does not
* read. With channel_band -1, as here, the deck finds them itself.
.param channel_band=-1 channel_vint=0.6 presets=1
.csparam given_band={channel_band}
.csparam given_vint={channel_vint}
.csparam run_presets={presets}

.control
set num_threads=1
set units=degrees
let miss = 1.2345e30

* supply current
op
let lf_supply_ua = -1e6*i(vddlf)
let lf_ibias_v = v(ilf)
print lf_supply_ua lf_ibias_v
setplot const
let vddv = op1.vdd
let vmid = vddv/2
let ftarget = 1842

* Band and vint of 1842 MHz. The band nearest 1842 MHz at v_mid is found
* from band 8 and its neighbours, then vint is moved there with the slope
* measured in that band. Each point is a transient of 10.8 ns with a 10 ps
* step, read over ten periods after 4 ns as in the vco bench. The second VCO
* stays off in these runs.
let fpoint = vector(7)*0
let band = 8
let bandbest = 8
let fbest = 0
let vset = vmid
let kslope = 0
let stage = 0
let failed = 0
if given_band >= 0
  if given_band > 15 or given_vint < 0.25 or given_vint > vddv - 0.25
    echo "error: channel band $&given_band or vint $&given_vint out of range"
    quit 1
  end
  let bandbest = given_band
  let vset = given_vint
  let stage = 7
end
while stage < 7
  if stage = 1
    let band = 8 + floor((ftarget - fpoint[0])/10 + 0.5)
    if band > 15
      let band = 15
    end
    if band < 0
      let band = 0
    end
  end
  if stage = 2
    let band = bandbest + 1
    if fbest > ftarget
      let band = bandbest - 1
    end
    if band > 15
      let band = 15
    end
    if band < 0
      let band = 0
    end
  end
  if stage = 3
    let band = bandbest
    let vset = vmid + 0.05
  end
  if stage = 4
    let kslope = (fpoint[3] - fbest)/0.05
    let vset = vmid + (ftarget - fbest)/kslope
  end
  if stage = 5
    let vset = vset + (ftarget - fpoint[4])/kslope
  end
  if stage = 6
    let vset = vset + (ftarget - fpoint[5])/kslope
  end
  if vset < 0.25
    let vset = 0.25
  end
  if vset > vddv - 0.25
    let vset = vddv - 0.25
  end
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  let vbit = (1 - bit0)*vddv
  alter vb0 dc = $&vbit
  let vbit = (1 - bit1)*vddv
  alter vb1 dc = $&vbit
  let vbit = (1 - bit2)*vddv
  alter vb2 dc = $&vbit
  let vbit = (1 - bit3)*vddv
  alter vb3 dc = $&vbit
  let vsvset = vddv - vset
  alter vsv dc = $&vsvset
  op
  let vsvnext = 2*v(xdut.vref) - const.vset
  set vsvstring = "$&vsvnext"
  alter vsv dc = $vsvstring
  op
  let vsvnext = $vsvstring + v(vint) - const.vset
  alter vsv dc = $&vsvnext
  alter vvcoen2 dc = $&const.vddv
  tran 10p 10.8n 0 10p
  let ta = const.miss
  let tb = const.miss
  meas tran ta when v(outp)=v(outn) rise=1 td=4n
  meas tran tb when v(outp)=v(outn) rise=11 td=4n
  let fnew = 0
  if ta = const.miss or tb = const.miss
    let fnew = -1
  else
    let fnew = 10/(tb - ta)/1e6
  end
  set fstring = "$&fnew"
  setplot const
  destroy all
  alter vvcoen2 dc = 0
  let fnow = $fstring
  if fnow < 0
    let failed = 1
  end
  let fpoint[stage] = fnow
  echo "search point $&stage: band $&band, vint $&vset V, $&fnow MHz"
  if stage < 3
    if stage = 0 or abs(fnow - ftarget) < abs(fbest - ftarget)
      let bandbest = band
      let fbest = fnow
    end
  end
  let stage = stage + 1
end
if failed > 0
  echo "error: a frequency point failed to measure"
  quit 1
end
let vco_band = bandbest
let vco_vint_v = vset
if given_band >= 0
  print vco_band vco_vint_v
else
  let vco_ki_mhz_per_v = kslope
  let vco_freq_mhz = fpoint[6]
  print vco_band vco_vint_v vco_ki_mhz_per_v vco_freq_mhz
  if abs(vco_freq_mhz - ftarget) > 3
    echo "error: vint search did not reach 1842 MHz"
    quit 1
  end
end

* operating point of the AC runs at that vint
let vsvset = vddv - vco_vint_v
alter vsv dc = $&vsvset
op
let vsvnext = 2*v(xdut.vref) - const.vco_vint_v
set vsvstring = "$&vsvnext"
alter vsv dc = $vsvstring
op
let vsvnext = $vsvstring + v(vint) - const.vco_vint_v
alter vsv dc = $&vsvnext
op
let ac_vint_v = v(vint)
let ac_vprop_v = v(vprop)
let ac_vint2_v = v(vint2)
print ac_vint_v ac_vprop_v ac_vint2_v

* op-amp loop gain
ac dec 50 1 1g
let tloop = -v(fb)/v(gin)
let tdb = db(tloop)
let tph = cph(tloop)
let amp_dc_gain_db = miss
let amp_ugf_hz = miss
let amp_tph_deg = miss
meas ac amp_dc_gain_db find tdb at=10
meas ac amp_ugf_hz when tdb=0 cross=1
meas ac amp_tph_deg find tph when tdb=0 cross=1
if amp_dc_gain_db = miss or amp_ugf_hz = miss or amp_tph_deg = miss
  echo "error: an op-amp measurement failed"
  quit 1
end
let amp_ugf_mhz = amp_ugf_hz/1e6
let amp_phase_margin_deg = amp_tph_deg+180
print amp_dc_gain_db amp_ugf_mhz amp_phase_margin_deg

* kit scale at this corner
let rref_i = mag(i(vrref))
let cref_i = mag(i(vcref))
let rref_a = miss
let cref_a = miss
meas ac rref_a find rref_i at=1e3
meas ac cref_a find cref_i at=1e6
if rref_a = miss or cref_a = miss
  echo "error: a reference measurement failed"
  quit 1
end
let kr = 1/rref_a/12.004k
let kc = cref_a/(2*pi*1e6)/29p
let res_scale = kr
let cap_scale = kc
print res_scale cap_scale
set krstring = "$&kr"
set kcstring = "$&kc"

* Integral path. vint falls for charge into iint, so the sign is taken out.
* The formula's C4i' is the MIM at this corner plus the varactor's 1.39 pF
* from the vco_cap bench, and its crossover is the replica's measured one.
let wu = 2*pi*amp_ugf_hz
let s = frequency*2*pi*j(1)
let zi = -v(vint)
let c4i = 1.61p*kc + 1.39p
let zi_formula = 1/(s*29p*kc*(1+s/wu)*(1+s*15k*kr*c4i))
let zi_mag = mag(zi)
let zi_ph = cph(zi)
let zi_fmag = mag(zi_formula)
let zi_fph = cph(zi_formula)
set zi_plot = $curplot
let ok = 1
let fvalues = vector(4)
let fvalues[0] = 125e3
let fvalues[1] = 1e6
let fvalues[2] = 3.5e6
let fvalues[3] = 10e6
let findex = 0
foreach fname 125khz 1mhz 3p5mhz 10mhz
  let fv = fvalues[findex]
  let findex = findex + 1
  let zm = miss
  let zd = miss
  let fm = miss
  let fd = miss
  meas ac zm find zi_mag at=$&fv
  meas ac zd find zi_ph at=$&fv
  meas ac fm find zi_fmag at=$&fv
  meas ac fd find zi_fph at=$&fv
  if zm = miss or zd = miss or fm = miss or fd = miss
    let ok = 0
  end
  let zkohm = zm/1e3
  let fkohm = fm/1e3
  let epct = 100*(zm/fm - 1)
  let edeg = zd - fd
  echo "zi_{$fname}_kohm = $&zkohm"
  echo "zi_{$fname}_deg = $&zd"
  echo "zi_formula_{$fname}_kohm = $&fkohm"
  echo "zi_formula_{$fname}_deg = $&fd"
  echo "zi_error_{$fname}_pct = $&epct"
  echo "zi_error_{$fname}_deg = $&edeg"
end
if ok = 0
  echo "error: an integral path measurement failed"
  quit 1
end

* buffer output impedance, for the Zp formula
alter iint acmag=0
alter ivcm acmag=1
ac dec 50 1 1g
let zbuf = v(vcmb)/(1 - i(vmvcm))
let zbuf_mag = mag(zbuf)
let zb1 = miss
let zb10 = miss
meas ac zb1 find zbuf_mag at=1e6
meas ac zb10 find zbuf_mag at=10e6
if zb1 = miss or zb10 = miss
  echo "error: a buffer impedance measurement failed"
  quit 1
end
let vcm_zout_1mhz_ohm = zb1
let vcm_zout_10mhz_ohm = zb10
print vcm_zout_1mhz_ohm vcm_zout_10mhz_ohm
set zb_plot = $curplot
alter ivcm acmag=0

* Proportional path. The formula is the architecture's network with the
* return of Rp and Cp through vcmp: Rv plus the buffer's measured impedance
* (with the 10 pF on vcm) in series with Rp, and the 25 pF of vcmp across
* them. C4p' is the MIM at this corner plus the varactor's 0.2 pF.
alter iprop acmag=1
ac dec 50 1 1g
let s = frequency*2*pi*j(1)
let kr = $krstring
let kc = $kcstring
let zbuf = {$zb_plot}.zbuf
let rp = 11.4k*kr
let cp = 2p*kc
let r4p = 40k*kr
let c4p = 0.5p*kc + 0.2p
let rv = 500*kr
let cv = 25p*kc
let cd = 10p*kc
let zvcm = zbuf/(1 + s*cd*zbuf)
let zret = 1/(s*cv + 1/(rv + zvcm))
let za = rp/(1 + s*rp*cp) + zret
let zp = v(vprop)
let zp_formula = za/(s*c4p*(za + r4p + 1/(s*c4p)))
let zp_mag = mag(zp)
let zp_ph = cph(zp)
let zp_fmag = mag(zp_formula)
let zp_fph = cph(zp_formula)
let ok = 1
let fvalues = vector(4)
let fvalues[0] = 125e3
let fvalues[1] = 1e6
let fvalues[2] = 3.5e6
let fvalues[3] = 10e6
let findex = 0
foreach fname 125khz 1mhz 3p5mhz 10mhz
  let fv = fvalues[findex]
  let findex = findex + 1
  let zm = miss
  let zd = miss
  let fm = miss
  let fd = miss
  meas ac zm find zp_mag at=$&fv
  meas ac zd find zp_ph at=$&fv
  meas ac fm find zp_fmag at=$&fv
  meas ac fd find zp_fph at=$&fv
  if zm = miss or zd = miss or fm = miss or fd = miss
    let ok = 0
  end
  let zkohm = zm/1e3
  let fkohm = fm/1e3
  let epct = 100*(zm/fm - 1)
  let edeg = zd - fd
  echo "zp_{$fname}_kohm = $&zkohm"
  echo "zp_{$fname}_deg = $&zd"
  echo "zp_formula_{$fname}_kohm = $&fkohm"
  echo "zp_formula_{$fname}_deg = $&fd"
  echo "zp_error_{$fname}_pct = $&epct"
  echo "zp_error_{$fname}_deg = $&edeg"
end
if ok = 0
  echo "error: a proportional path measurement failed"
  quit 1
end

* Loop gain with the loop values of tt (Kp 30 MHz/V, Ki 65 MHz/V, Icp 320 uA,
* B 8, N 17.71, half a reference period of delay), once from the simulated
* impedances and once from the formulas. Icp is scaled by the resistor
* corner, because the pump current is v_mid over rppd.
let zi = {$zi_plot}.zi
let zi_formula = {$zi_plot}.zi_formula
let icp = 320u/kr
let delay = exp(-s*0.5/104e6)
let gsim = delay*(icp*30e6*zp + icp/8*65e6*zi)/(17.71*s)
let gform = delay*(icp*30e6*zp_formula + icp/8*65e6*zi_formula)/(17.71*s)
let gsim_mag = mag(gsim)
let gform_mag = mag(gform)
let gsim_ph = cph(gsim)
let gform_ph = cph(gform)
let sim_fc = miss
let sim_ph = miss
let form_fc = miss
let form_ph = miss
meas ac sim_fc when gsim_mag=1 fall=1
meas ac sim_ph find gsim_ph when gsim_mag=1 fall=1
meas ac form_fc when gform_mag=1 fall=1
meas ac form_ph find gform_ph when gform_mag=1 fall=1
if sim_fc = miss or sim_ph = miss or form_fc = miss or form_ph = miss
  echo "error: a loop gain measurement failed"
  quit 1
end
let loop_fc_mhz = sim_fc/1e6
let loop_pm_deg = 180 + sim_ph
let formula_fc_mhz = form_fc/1e6
let formula_pm_deg = 180 + form_ph
print loop_fc_mhz loop_pm_deg formula_fc_mhz formula_pm_deg
alter iprop acmag=0

* vcm's share of the filter outputs
alter ivcm acmag=1
ac dec 50 1 1g
let vint_from_vcm = mag(v(vint)/v(vcmb))
let vprop_from_vcm = mag(v(vprop)/v(vcmb))
let g1 = miss
let g2 = miss
meas ac g1 find vint_from_vcm at=1e6
meas ac g2 find vprop_from_vcm at=1e6
if g1 = miss or g2 = miss
  echo "error: a vcm transfer measurement failed"
  quit 1
end
let vint_per_vcm_1mhz = g1
let vprop_per_vcm_1mhz = g2
print vint_per_vcm_1mhz vprop_per_vcm_1mhz
alter ivcm acmag=0

* Noise at vint and vprop, default solver. The named parts are Rv, the
* op-amp's input RC, the vcm buffer with the ladder it copies, the op-amp,
* Rp and the R4 resistors. Densities are read at 100 kHz, 1 MHz and 10 MHz.
foreach node vint vprop
  noise v($node) iint dec 10 10k 100meg 1
  setplot previous
  if abs(frequency[10] - 1e5) > 1 or abs(frequency[20] - 1e6) > 1 or abs(frequency[30] - 1e7) > 10
    echo "error: noise frequency grid"
    quit 1
  end
  let part_rv = onoise_n.xdut.xrv.nr1^2
  let part_rc = onoise_n.xdut.xrref.nr1^2
  let part_buffer = onoise_n.xbias.xbtail.nsg13_lv_nmos^2 + onoise_n.xbias.xbin1.nsg13_lv_nmos^2
  let part_buffer = part_buffer + onoise_n.xbias.xbin2.nsg13_lv_nmos^2 + onoise_n.xbias.xbld1.nsg13_lv_pmos^2
  let part_buffer = part_buffer + onoise_n.xbias.xbld2.nsg13_lv_pmos^2 + onoise_n.xbias.xbdeg1.nr1^2
  let part_buffer = part_buffer + onoise_n.xbias.xbdeg2.nr1^2 + onoise_n.xbias.xbsrc.nsg13_lv_pmos^2
  let part_buffer = part_buffer + onoise_n.xbias.xbsink.nsg13_lv_nmos^2 + onoise_n.xbias.xbsinkr.nr1^2
  let part_buffer = part_buffer + onoise_n.xbias.xbrz.nr1^2 + onoise_n.xbias.xseedr.nr1^2
  let part_buffer = part_buffer + onoise_n.xbias.xseedd.nsg13_lv_nmos^2
  let part_ladder = onoise_n.xbias.xlad0.nr1^2 + onoise_n.xbias.xlad1.nr1^2
  let part_ladder = part_ladder + onoise_n.xbias.xlad2.nr1^2 + onoise_n.xbias.xlad3.nr1^2
  let part_amp = onoise_n.xdut.xamp.xin1.nsg13_lv_nmos^2 + onoise_n.xdut.xamp.xin2.nsg13_lv_nmos^2
  let part_amp = part_amp + onoise_n.xdut.xamp.xin1t.nsg13_lv_nmos^2 + onoise_n.xdut.xamp.xin2t.nsg13_lv_nmos^2
  let part_amp = part_amp + onoise_n.xdut.xamp.xld1.nsg13_lv_pmos^2 + onoise_n.xdut.xamp.xld2.nsg13_lv_pmos^2
  let part_amp = part_amp + onoise_n.xdut.xamp.xtail.nsg13_lv_nmos^2 + onoise_n.xdut.xamp.xtailt.nsg13_lv_nmos^2
  let part_amp = part_amp + onoise_n.xdut.xamp.xsrc.nsg13_lv_pmos^2 + onoise_n.xdut.xamp.xsink.nsg13_lv_nmos^2
  let part_amp = part_amp + onoise_n.xdut.xamp.xsinkt.nsg13_lv_nmos^2 + onoise_n.xdut.xamp.xrz.nr1^2
  let part_rp = onoise_n.xdut.xrp.nr1^2
  let part_r4 = onoise_n.xdut.xr4p.nr1^2 + onoise_n.xdut.xr4i.nr1^2
  let part_total = onoise_spectrum^2
  foreach part rv rc buffer ladder amp rp r4 total
    let density = 1e9*sqrt(part_{$part}[10])
    echo "noise_{$node}_{$part}_nv_100khz = $&density"
    let density = 1e9*sqrt(part_{$part}[20])
    echo "noise_{$node}_{$part}_nv_1mhz = $&density"
    let density = 1e9*sqrt(part_{$part}[30])
    echo "noise_{$node}_{$part}_nv_10mhz = $&density"

  end
end

* op-amp input noise, the replica's own devices
noise v(ampout) vinj dec 20 10k 100meg 1
setplot previous
let fnoise = frequency[40]
let gain = onoise_spectrum[40]/inoise_spectrum[40]
let own = onoise_n.xamp.xin1.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xin2.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xin1t.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xin2t.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xld1.nsg13_lv_pmos[40]^2 + onoise_n.xamp.xld2.nsg13_lv_pmos[40]^2
let own = own + onoise_n.xamp.xtail.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xtailt.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xbias.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xbiast.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xsrc.nsg13_lv_pmos[40]^2 + onoise_n.xamp.xsink.nsg13_lv_nmos[40]^2
let own = own + onoise_n.xamp.xsinkt.nsg13_lv_nmos[40]^2 + onoise_n.xamp.xrz.nr1[40]^2
let amp_noise_nv = 1e9*sqrt(own)/gain
if abs(fnoise - 1e6) > 1
  echo "error: op-amp noise frequency grid"
  quit 1
end
print fnoise amp_noise_nv

* Preset and release at v_lo and v_hi (vpre_sel 1 and 2), the taps nearest
* the ends of the output range, with the VCOs disabled so that the tanks do
* not run for 6 us. The servo is set to the tap, which the operating point
* gives on vpre.
alter vvcoen dc = $&const.vddv
alter vvcoen2 dc = $&const.vddv
setplot const
let pass = 0
if run_presets = 0
  let pass = 2
end
while pass < 2
  setplot const
  let sel0 = vddv
  let sel1 = 0
  set endname = low
  if pass = 1
    let sel0 = 0
    let sel1 = vddv
    set endname = high
  end
  alter vsel0 dc = $&sel0
  alter vsel1 dc = $&sel1
  op
  let vtap = v(vpre)
  set tapstring = "$&vtap"
  let vsvnext = 2*v(xdut.vref) - vtap
  alter vsv dc = $&vsvnext
  setplot const
  let vend = $tapstring
  tran 2n 6u
  let vint_held = const.miss
  let vint_after = const.miss
  let vint_min = const.miss
  let vint_max = const.miss
  let vpre_at = const.miss
  let vprop_held = const.miss
  let vcmp_at = const.miss
  let vref_at = const.miss
  let iint_after = const.miss
  meas tran vint_held find v(vint) at=3.95u
  meas tran vint_after find v(vint) at=6u
  meas tran vint_min min v(vint) from=4u to=6u
  meas tran vint_max max v(vint) from=4u to=6u
  meas tran vpre_at find v(vpre) at=3.95u
  meas tran vprop_held find v(vprop) at=3.95u
  meas tran vcmp_at find v(xdut.vcmp) at=3.95u
  meas tran vref_at find v(xdut.vref) at=6u
  meas tran iint_after find v(iint) at=6u
  if vint_held = const.miss or vint_after = const.miss or vint_min = const.miss or vint_max = const.miss or vpre_at = const.miss
    echo "error: a preset measurement failed"
    quit 1
  end
  if vprop_held = const.miss or vcmp_at = const.miss or vref_at = const.miss or iint_after = const.miss
    echo "error: a preset measurement failed"
    quit 1
  end
  let preset_error_mv = 1e3*(vint_held-vpre_at)
  let release_step_mv = 1e3*(vint_after-vint_held)
  let release_peak_mv = 1e3*abs(vint_max-vint_held)
  if abs(vint_min-vint_held) > abs(vint_max-vint_held)
    let release_peak_mv = 1e3*abs(vint_min-vint_held)
  end
  let vprop_error_mv = 1e3*(vprop_held-vcmp_at)
  let iint_offset_mv = 1e3*(iint_after-vref_at)
  let vend_now = const.vend
  echo "preset_{$endname}_vint_v = $&vend_now"
  echo "preset_{$endname}_error_mv = $&preset_error_mv"
  echo "preset_{$endname}_release_step_mv = $&release_step_mv"
  echo "preset_{$endname}_release_peak_mv = $&release_peak_mv"
  echo "preset_{$endname}_vprop_error_mv = $&vprop_error_mv"
  echo "preset_{$endname}_iint_offset_mv = $&iint_offset_mv"
  setplot const
  let pass = pass + 1
end

* power-down current
alter ven dc=0
op
let lf_off_ua = -1e6*i(vddlf)
print lf_off_ua
.endc
.end
