lifsynth analog top with every enable low
.include ip/lifsynth_analog.spice
.include ip/coil.spice
.include benches/polyphase_load.spice

vdda vdda 0 {vdd}
vlow low 0 0
vpre vpresrc 0 {vdd/2}
xrpre vpresrc vpre 0 rppd w=1u l=4u

* enables, closure and hold low, inputs parked low
xtop low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low vpre lp ln lo_p lo_n div vdda 0 lifsynth_analog
xcoil lp ln coil
xload lo_p lo_n pin_p pin_n 0 polyphase_load
cdiv div 0 10f

* the polyphase network and the dynamic divider nodes have no DC path
.option rshunt=1e12

.control
set num_threads=1
op
let current_ua = -i(vdda) * 1e6
echo "current_ua = $&current_ua"
.endc
.end
