lifsynth analog top with every enable low
.include ip/lifsynth_analog.spice
.include ip/coil.spice
.include benches/polyphase_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* every logic input held low by a kit tie cell on its own supply
xlow low vddd 0 sg13g2_tielo

* integrator preset
vpre vpresrc 0 {vdd/2}
xrpre vpresrc vpre 0 rppd w=1u l=4u

* enables, closure and hold low, inputs parked low
xtop low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low vpre lp ln lo_p lo_n div vint_rail vdda 0 lifsynth_analog
xcoil lp ln coil
xrailload rail_sync vint_rail vddd 0 sg13g2_buf_1
xload lo_p lo_n pin_p pin_n 0 polyphase_load
cdiv div 0 10f

* the polyphase network and the nodes inside off stacks have no DC path
.option rshunt=1e12

.control
set num_threads=1
op
let current_ua = -i(vdda) * 1e6
echo "current_ua = $&current_ua"
.endc
.end
