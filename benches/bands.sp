lifsynth loop band search
* benches/loop.sh adds the models, the cells and vdd_run, tstep, tsettle, ttrial and ftarget.
* The VCO runs with its bias cell and estimated loads at vint = vprop = v_mid. The four
* trial bands of the successive approximation follow one another in one transient, and
* each frequency is read over the last 20 ns before the band changes.

vdda vdda 0 {vdd_run}
ven en 0 {vdd_run}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdda 0 bias

vvint vint 0 {vdd_run/2}
vvprop vprop 0 {vdd_run/2}

* band bits, set from the control section between trials
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 {vdd_run}

xvco vint vprop band0 band1 band2 band3 en ivco outp outn lp ln vdda 0 vco
xcoil lp ln coil

* divider and LO buffer inputs, estimated
xcload_p outp 0 cap_cmim w=5.16u l=5.16u
xcload_n outn 0 cap_cmim w=5.16u l=5.16u

bvd vd 0 v = v(outp) - v(outn)
.option method=trap rshunt=1e12
.ic v(lp)={vdd_run/2+0.1} v(ln)={vdd_run/2-0.1}
.save v(vd)

.csparam vdd_level={vdd_run}
.csparam target={ftarget}
.csparam first_stop={tsettle}
.csparam trial_length={ttrial}
.csparam step_limit={tstep}

.control
set num_threads=1
let code = 0
let bit = 8
let trial = 8
let stop_at = first_stop
let run_length = first_stop + 3 * trial_length
stop when time = $&stop_at
tran $&step_limit $&run_length 0 $&step_limit
while bit >= 1

  * frequency of this trial, guarded because a failed meas keeps its old value
  let ta = -1
  let tb = -1
  let from_time = stop_at - 20n
  meas tran ta when v(vd)=0 rise=1 from=$&from_time
  meas tran tb when v(vd)=0 rise=31 from=$&from_time
  if ta < 0 or tb <= ta
    echo "band search: no frequency in band $&trial"
    quit 1
  end
  let frequency = 30 / (tb - ta)
  echo "band_$&trial = $&frequency"
  if frequency <= target
    let code = trial
  end

  * next trial
  let bit = bit / 2
  if bit >= 1
    let trial = code + bit
    let level = vdd_level * (trial - 2 * floor(trial / 2))
    alter vb0 dc = $&level
    let level = vdd_level * (floor(trial / 2) - 2 * floor(trial / 4))
    alter vb1 dc = $&level
    let level = vdd_level * (floor(trial / 4) - 2 * floor(trial / 8))
    alter vb2 dc = $&level
    let level = vdd_level * floor(trial / 8)
    alter vb3 dc = $&level
    let stop_at = stop_at + trial_length
    delete all
    if stop_at < run_length
      stop when time = $&stop_at
    end
    resume
  end
end
rusage all
.endc
.end
