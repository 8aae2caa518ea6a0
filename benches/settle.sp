lifsynth loop settling run
* benches/loop.sh adds the models, the cells, the divider's output stage, the analog
* top's levels, the oscillator fit as parameters, and vdd_run, tref_delay, tclose,
* tstop, tmax, divider_delay, probe_from, and check_from, check_step and checks for the
* lock checks. lifsynth_control (bias, reference buffer, PFD, both pumps, loop filter)
* is on transistors; the VCO and the divider are behavioural (benches/behav).

.param tref={1/104e6}

vdda vdda 0 {vdd_run}
vddd vddd 0 {vdd_run}

* enable and trims, code 32 on both pumps
ven en 0 {vdd_run}
vtlo tlo 0 0
vthi thi 0 {vdd_run}

* preset tap v_mid (vpre_sel 0), from a kit tie cell as the logic holds it after
* calibration
xselmid selmid vddd 0 sg13g2_tielo

* close and hold from the sequencer
vclosesrc closesrc 0 pwl(0 0 {tclose} 0 {tclose+100p} {vdd_run})
xrclose closesrc closer 0 rppd w=1u l=2u
xbclose close closer vddd 0 sg13g2_buf_1
vholdsrc holdsrc 0 pwl(0 {vdd_run} {tclose} {vdd_run} {tclose+100p} 0)
xrhold holdsrc holdr 0 rppd w=1u l=2u
xbhold hold holdr vddd 0 sg13g2_buf_1

* reference, 104 MHz through a source resistance and kit buffers into the top's
* reference buffer, whose output xctl.ref_pfd is the detector's pin
vrefsrc refsrc 0 pulse(0 {vdd_run} {tref_delay} 100p 100p {tref/2-100p} {tref})
xrref refsrc refr 0 rppd w=1u l=2u
xbref1 ref_b1 refr vddd 0 sg13g2_buf_4
xbref2 ref_in ref_b1 vddd 0 sg13g2_buf_4

xctl ref_in div_pfd en close hold selmid selmid tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ vint vprop ivco idiv ilo vdda 0 lifsynth_control

* bias inputs of the VCO, the divider and the LO buffer
xdvco ivco ivco 0 0 sg13_lv_nmos w=8u l=0.5u
xddiv idiv idiv 0 0 sg13_lv_nmos w=2.2u l=0.13u
xdlo ilo ilo 0 0 sg13_lv_nmos w=4u l=0.5u

* behavioural VCO, toggling osc once a VCO cycle. d_osc places each toggle from the
* frequency it reads three quarters into the cycle before, and it has no delay of its own.
xvco vint vprop fctl 0 behavioural_vco
aosc fctl osc oscillator
.model oscillator d_osc cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0

* behavioural divider and modulator, reset once at the start; its output delay is the
* divider's less the bridge and the buffer
vresetsrc resetsrc 0 pwl(0 {vdd_run} 0.5n {vdd_run} 0.6n 0 2n 0 2.1n {vdd_run})
areset [resetsrc] [reset_n] reset_bridge
.model reset_bridge adc_bridge in_low={vdd_run/2} in_high={vdd_run/2} rise_delay=1p fall_delay=1p
adivider [osc reset_n] [div_d p4_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="./lifsynth_divider_cosim.so" delay={divider_delay}
aanalog [div_d p0_d p1_d p2_d p3_d p4_d] [divb p0 p1 p2 p3 p4] divider_bridge
.model divider_bridge dac_bridge out_low=0 out_high={vdd_run} t_rise=50p t_fall=50p

* div to the detector through the divider's output stage, whose input comes from a
* kit buffer with an edge like the retimer's rq; div also drives the logic's clock
* root, a kit buffer, and carries the top's wire estimate inside xctl
xrdiv divb divr 0 rppd w=1u l=2u
xbdiv divq divr vddd 0 sg13g2_buf_1
xdivout divq en div_pfd vdda 0 mmd_output
xclock div_clock div_pfd vddd 0 sg13g2_buf_4

* detector flip-flops from their reset state (DR-19)
.ic v(xctl.xpfd.qup)=0 v(xctl.xpfd.qdn)=0
+ v(xctl.xpfd.xfup.net5)=0 v(xctl.xpfd.xfup.net4)=0 v(xctl.xpfd.xfup.net6)={vdd_run}
+ v(xctl.xpfd.xfup.net2)={vdd_run}
+ v(xctl.xpfd.xfdn.net5)=0 v(xctl.xpfd.xfdn.net4)=0 v(xctl.xpfd.xfdn.net6)={vdd_run}
+ v(xctl.xpfd.xfdn.net2)={vdd_run}

.option method=trap rshunt=1e12

.csparam run_length={tstop}
.csparam step_limit={tmax}
.csparam level={vdd_run/2}
.csparam probe={probe_from}
.csparam check_from={check_from}
.csparam check_step={check_step}
.csparam checks={checks}

.control
set num_threads=1
* The bridges cut trtol to 1; 7 is ngspice's own value for an analog deck.
set xtrtol=7
set wr_singlescale
set wr_vecnames
let check = check_from
if check < run_length
  stop when time > $&check
end
tran 1n $&run_length 0 $&step_limit

* lock judged on the record so far at each check; the run ends once lock has held
* for 2 us, and judge.sh leaves its verdict in judge.ng
let locked = 0
let checked = 0
while checked < checks
  let checked = checked + 1
  let now = time[length(time) - 1]
  if locked = 0 and now < run_length - 1p
    wrdata settle_record.txt v(xctl.ref_pfd) v(div_pfd) v(p0) v(p1) v(p2) v(p3) v(p4) v(vint) v(vprop)
    eprint osc > settle_osc.txt
    shell bash judge.sh
    let locked = -1
    source judge.ng
    if locked < 0
      echo "settling run: lock not judged"
      quit 1
    end
    echo "judged_s = $&now"
    if locked = 0
      delete all
      let check = check + check_step
      if check < run_length
        stop when time > $&check
      end
      resume
    end
  end
end
rusage all

* edges after probe_from, for the alignment of the next run
* The div edge is counted from the start, which also gives its index for the
* divider's sequence, because meas with from= once put an edge at 40.07 ns at
* 39.79 ns, before from= and before its own bridge edge.
let div_edge = -1
let bridge_edge = -1
let ref_edge = -1
let div_index = 0
let crossing = 0
while crossing < probe
  let div_index = div_index + 1
  let crossing = -1
  meas tran crossing when v(div_pfd)=$&level rise=$&div_index
  if crossing < 0
    echo "settling run: no div edge after $&probe s"
    quit 1
  end
end
let div_edge = crossing
meas tran ref_edge when v(xctl.ref_pfd)=$&level rise=1 from=$&probe
if ref_edge < 0
  echo "settling run: no reference edge after $&probe s"
  quit 1
end
* The bridge edge is the one that made this div edge, which may come before
* probe_from, so it is looked for from 1 ns before div, far more than the path
* takes and far less than a div period.
let bridge_from = div_edge - 1n
meas tran bridge_edge when v(divb)=$&level rise=1 from=$&bridge_from
if bridge_edge < 0 or bridge_edge > div_edge
  echo "settling run: no bridge edge before the div edge at $&div_edge s"
  quit 1
end
let buffer_delay = div_edge - bridge_edge

echo "div_index = $&div_index"
echo "div_edge_s = $&div_edge"
echo "ref_edge_s = $&ref_edge"
echo "buffer_delay_s = $&buffer_delay"

* the start's preset, vint at the operating point, read in the open run, which
* keeps every point from t = 0
let preset = v(vint)[0]
echo "vint_preset_v = $&preset"

wrdata settle_record.txt v(xctl.ref_pfd) v(div_pfd) v(p0) v(p1) v(p2) v(p3) v(p4) v(vint) v(vprop)
eprint osc > settle_osc.txt
.endc
.end
