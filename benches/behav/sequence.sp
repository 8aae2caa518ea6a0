lifsynth loop divider sequence
* benches/loop.sh adds vdd_run, fvco and tstop. The behavioural divider runs alone
* from a fixed oscillator with the settling run's reset, so that its ratio of every
* period from reset is known before the settling run places its reference.

vcontrol fctl 0 {fvco/2e9}
aosc fctl osc oscillator
.model oscillator d_osc cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0

vresetsrc resetsrc 0 pwl(0 {vdd_run} 0.5n {vdd_run} 0.6n 0 2n 0 2.1n {vdd_run})
areset [resetsrc] [reset_n] reset_bridge
.model reset_bridge adc_bridge in_low={vdd_run/2} in_high={vdd_run/2} rise_delay=1p fall_delay=1p
adivider [osc reset_n] [div_d p4_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="./lifsynth_divider_cosim.so" delay=1p
aanalog [div_d p0_d p1_d p2_d p3_d p4_d] [div p0 p1 p2 p3 p4] divider_bridge
.model divider_bridge dac_bridge out_low=0 out_high={vdd_run} t_rise=50p t_fall=50p
rload div 0 1meg

.csparam run_length={tstop}

.control
set num_threads=1
tran 1n $&run_length 0 1n
set wr_singlescale
set wr_vecnames
wrdata sequence_record.txt v(div) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
