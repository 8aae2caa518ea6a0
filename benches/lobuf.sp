lifsynth LO buffer testbench
.include ip/bias.spice
.include ip/lobuf.spice
.include benches/polyphase_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, the buffer on its own source for its current
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vss vss 0 0

* enable through a kit buffer
ven enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vdd vss sg13g2_buf_1

xbias en vcm v_lo v_mid v_hi cpp cpi ilf ivco idiv ilo vdd vss bias

* tank signal, 0.6 V differential peak-to-peak at 1842 MHz around vdd/2
* Each side comes through 100 ohm, about half the tank's parallel resistance.
vtankp tankp 0 sin({vdd/2} 0.15 1842meg 0 0 0)
vtankn tankn 0 sin({vdd/2} 0.15 1842meg 0 0 180)
xrsp tankp inp vss rppd w=4u l=1.27u
xrsn tankn inn vss rppd w=4u l=1.27u

xdut inp inn en ilo lo_p lo_n vddlo vss lobuf

* coupling capacitors and the receiver's polyphase network
xload lo_p lo_n in0 in2 vss polyphase_load

* The network has no DC path of its own, so every node gets a very high
* shunt to ground to define the operating point.
.option rshunt=1e12
.option method=trap

.control
set num_threads=1
tran 2p 25n 0 5p
let vdiff = v(in0)-v(in2)
meas tran vdiff_max max vdiff from=15n to=25n
meas tran vdiff_min min vdiff from=15n to=25n
let lo_swing_mvpp = 1e3*(vdiff_max-vdiff_min)
meas tran trise1 when vdiff=0 rise=1 td=15n
meas tran tfall1 when vdiff=0 fall=1 td=trise1
meas tran trise2 when vdiff=0 rise=2 td=15n
let duty_pct = 100*(tfall1-trise1)/(trise2-trise1)
let lo_mhz = 1e-6/(trise2-trise1)
meas tran lo_p_max max v(lo_p) from=15n to=25n
meas tran lo_p_min min v(lo_p) from=15n to=25n
let half = (lo_p_max+lo_p_min)/2
meas tran srise1 when v(lo_p)=half rise=1 td=15n
meas tran sfall1 when v(lo_p)=half fall=1 td=srise1
meas tran srise2 when v(lo_p)=half rise=2 td=15n
let lo_p_duty_pct = 100*(sfall1-srise1)/(srise2-srise1)
meas tran ilo avg i(vddlo) from=15n to=25n
meas tran vsup avg v(vddlo) from=15n to=25n
let lobuf_power_mw = -1e3*ilo*vsup
print lo_swing_mvpp duty_pct lo_p_duty_pct lobuf_power_mw lo_mhz

* power-down current
alter ven dc=0
op
let lobuf_off_ua = -1e6*i(vddlo)
print lobuf_off_ua
.endc
.end
