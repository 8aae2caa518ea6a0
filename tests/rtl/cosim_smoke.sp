lifsynth_mash d_cosim smoke test
* Run from the folder that holds lifsynth_mash_cosim.so.

.param vdd=1.2
.param tdiv={1/104meg}

vsupply vdd 0 {vdd}

* div clock and reset through a source resistance
vdivsrc div_src 0 pulse(0 {vdd} 5n 50p 50p {tdiv/2-50p} {tdiv})
rdiv div_src div 200
cdiv div 0 20f

* Reset starts high for a moment, so the model sees a falling edge.
vresetsrc reset_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 19.5n 0 19.55n {vdd})
rreset reset_src reset_n 200
creset reset_n 0 20f

* into the digital domain
aclock [div reset_n] [div_d reset_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* modulator, input bits MSB first: div, reset_n
amash [div_d reset_d] [p4_d p3_d p2_d p1_d p0_d] mash_cosim
.model mash_cosim d_cosim simulation="./lifsynth_mash_cosim.so" delay=100p

* back to analog
aratio [p4_d p3_d p2_d p1_d p0_d] [p4 p3 p2 p1 p0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.option method=trap

.control
set num_threads=1
tran 10p 2.05u
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.data v(div) v(reset_n) v(p4) v(p3) v(p2) v(p1) v(p0)
quit
.endc

.end
