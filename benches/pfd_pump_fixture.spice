* PFD with both pumps, ref and div through kit buffers, pump outputs held at vdd/2
.param tref=9.615n lag=0

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* ref and div through 1 kohm into kit buffers
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {tref/2} {tref})
rref refsrc refin 1k
xbref ref refin vddc vss sg13g2_buf_1
vdiv divsrc 0 pulse(0 {vdd} {1n+lag} 50p 50p {tref/2} {tref})
rdiv divsrc divin 1k
xbdiv div divin vddc vss sg13g2_buf_1

xdut ref div en up up_b dn dn_b vdd vss pfd

* pump loads, the integral pump wired inverted as in the loop
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vddc vss bias
xcpp up up_b dn dn_b icpp vss vss vss vss vss en en pout vddc vss chargepump
xcpi dn dn_b up up_b icpi vss vss vss vss vss en en iout vddc vss chargepump
* Outputs held at vcm by sources, which stand in for the loop filter here.
vpout pout 0 {vdd/2}
viout iout 0 {vdd/2}
