lifsynth detector and pumps, static phase error under the modulator
.include ip/mmd.spice
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/bias.spice
.include ip/loopfilter.spice
.include ip/preset.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* one lead-in cycle, then 11 judged ones of the recorded sequence at 1842 MHz
* The reference's path is 55 to 110 ps slower than div's, so the first run delays div's
* source by 90 ps to start near the pins' alignment.
.param fref=104e6 lead=1 cycles=11 start=10n edge=100p first_lag=90p
.csparam first_lag_run={first_lag}
.csparam fref_run={fref}
.csparam lead_run={lead}
.csparam cycles_run={cycles}
.csparam start_run={start}
.csparam edge_run={edge}
.csparam vdd_run={vdd}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* enable, detector enable at 3 ns, filter released from its preset (v_mid) at 4 ns, trims
* at code 32
venraw enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xben en enin vddd vss sg13g2_buf_1
vclosesrc closesrc 0 pwl(0 0 3n 0 3.1n {vdd})
xrclose closesrc closer vss rppd w=1u l=2u
xbclose close closer vddd vss sg13g2_buf_1
vholdsrc holdsrc 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xrhold holdsrc holdr vss rppd w=1u l=2u
xbhold hold holdr vddd vss sg13g2_buf_1
xlow low vddd vss sg13g2_tielo
vtlo tlo 0 0
vthi thi 0 {vdd}

* The control section loads both edge trains into these sources.
vrefsrc refsrc 0 pwl(0 0 1 0)
vdivsrc divsrc 0 pwl(0 0 1 0)

* reference as the loop benches drive it, through a source resistance and two kit
* buffers into the top's reference buffer
xrref refsrc refr vss rppd w=1u l=2u
xbref1 ref_b1 refr vddd vss sg13g2_buf_4
xbref2 ref ref_b1 vddd vss sg13g2_buf_4

* div from the divider's output stage, its input from a kit buffer whose edge is like
* the retimer's rq, and the logic's clock root on div
xrdiv divsrc divr vss rppd w=1u l=2u
xbdiv rq divr vddd vss sg13g2_buf_1
xdivout rq en div vdda vss mmd_output
xclock div_clock div vddd vss sg13g2_buf_4

* lifsynth_control as built, with 0 V meters between the pumps and the filter
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda vss bias
xrefbuf ref en ref_pfd vdda vss mmd_output
xrefload ref_load ref_pfd vdda vss sg13g2_buf_4
xpfd ref_pfd div close up up_b dn dn_b vdda vss pfd
xcp up up_b dn dn_b icpp icpi tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ en pout iout vdda vss chargepump
vmprop pout iprop 0
vmint iout iint 0
xpre v_lo v_mid v_hi low low vpre vdda vss preset
xlf iint iprop vcm vpre hold en ilf vint vprop vdda vss loopfilter
cw_ref ref_pfd vss 8f
cw_div div vss 8f
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb up_b vss 5f
cw_dnb dn_b vss 5f
cw_iprop iprop vss 10f
cw_iint iint vss 10f
cw_vpre vpre vss 10f

* varactor halves as MIM equivalents of the vco_cap readings at mid-range (Ki 1.39 pF,
* Kp 0.2 pF), with the top's wire loads
xki vint vss cap_cmim w=30.4u l=30.4u
xkp vprop vss cap_cmim w=11.5u l=11.5u
cw_vint vint vss 10f
cw_vprop vprop vss 10f

* bias inputs of the VCO, the divider and the LO buffer
xdvco ivco ivco vss vss sg13_lv_nmos w=8u l=0.5u
xddiv idiv idiv vss vss sg13_lv_nmos w=2.2u l=0.13u
xdlo ilo ilo vss vss sg13_lv_nmos w=4u l=0.5u

* detector flip-flops from their reset state
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0
+ v(xpfd.xfup.net5)=0 v(xpfd.xfup.net4)=0 v(xpfd.xfup.net6)={vdd} v(xpfd.xfup.net2)={vdd}
+ v(xpfd.xfdn.net5)=0 v(xpfd.xfdn.net4)=0 v(xpfd.xfdn.net6)={vdd} v(xpfd.xfdn.net2)={vdd}

.save v(ref_pfd) v(div) v(up) v(dn) i(vmint) i(vmprop) v(vint) v(vprop)
* With the default reltol and steps of 50 ps or more the zero came out up to 5 ps off a
* 5 ps step run; reltol 1e-4 with steps up to 1 ns stays within 0.2 ps of it in a fifth
* of the time (doc/pfd_pump.md).
.option method=trap rshunt=1e12 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstop = start_run + (lead_run + cycles_run)/fref_run
let half = vdd_run/2
let runs = 0
let done = 0
let lag = first_lag_run
set tstop = "$&tstop"
set half = "$&half"

* edge trains of the recorded modulator sequence
shell rm -f trains.raw
shell $ROOT/build/bin/lifsynth_measure edge-trains --mash $ROOT/tests/cases/mash_y_1842.txt --fref $&fref_run --cycles $&cycles_run --lead $&lead_run --start $&start_run --edge $&edge_run --vdd $&vdd_run --raw trains.raw
setplot const
load trains.raw
strcmp missing $curplot const
if $missing = 0
  echo "error: no edge trains from lifsynth_measure"
  quit 1
end
set trains = $curplot
alter @vrefsrc[pwl] = ref_pwl

* Each run moves div by the lag that the last step asked for, and lifsynth_measure
* judges every run so far. A step file that did not appear leaves the plot at const.
while done = 0
  setplot $trains
  let divpw = div_pwl + const.lag*div_shift
  alter @vdivsrc[pwl] = divpw
  tran 1p $tstop 0 1n
  set tranplot = $curplot
  let source_lag = time*0 + const.lag
  setplot const
  let runs = runs + 1
  set run = "$&runs"
  setplot $tranplot
  wrdata run{$run}.txt v(ref_pfd) v(div) v(up) v(dn) i(vmint) source_lag v(vint) v(vprop)
  destroy $tranplot
  shell rm -f step{$run}.raw
  shell $ROOT/build/bin/lifsynth_measure static-phase --records run --runs $run --threshold $half --vdd $&vdd_run --fref $&fref_run --lead $&lead_run --cycles $&cycles_run --next step{$run}.raw
  setplot const
  load step{$run}.raw
  strcmp missing $curplot const
  if $missing = 0
    echo "error: run $run was not judged"
    quit 1
  end
  set step = $curplot
  setplot const
  let lag = {$step}.lag
  let done = {$step}.done
  if done = 0 and runs >= 5
    echo "error: the search did not end in five runs"
    quit 1
  end
end
.endc
.end
