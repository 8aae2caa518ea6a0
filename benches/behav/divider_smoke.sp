behavioural divider smoke test
* Run from the folder that holds lifsynth_divider_cosim.so. osc toggles at a fixed
* 1842 MHz, and every div period must last p VCO cycles for the p it shows (latency 0).

vcontrol control 0 0.921
aosc control osc oscillator
.model oscillator d_osc cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0

vresetsrc resetsrc 0 pwl(0 1.2 0.5n 1.2 0.6n 0 2n 0 2.1n 1.2)
areset [resetsrc] [reset_n] reset_bridge
.model reset_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
adivider [osc reset_n] [div_d p4_d p3_d p2_d p1_d p0_d] divider
.model divider d_cosim simulation="./lifsynth_divider_cosim.so" delay=0.3n
aanalog [div_d p0_d p1_d p2_d p3_d p4_d] [div p0 p1 p2 p3 p4] divider_bridge
.model divider_bridge dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
rload div 0 1meg

.control
set num_threads=1
tran 1n 1u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata divider_smoke.txt v(div) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
