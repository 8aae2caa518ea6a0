* PFD and both pumps on the loop filter; the deck drives refsrc and divsrc
.param tref=9.615n trelease=4n

* supplies, split so that each block's power can be read
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddf vddf 0 {vdd}
vss vss 0 0

* enable and hold through kit buffers, vpre_sel at v_mid from a tie cell
venraw enraw 0 {vdd}
xren enraw enin vss rppd w=1u l=4u
xben en enin vdd vss sg13g2_buf_1
vholdraw holdraw 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
xrhold holdraw holdin vss rppd w=1u l=4u
xbhold hold holdin vdd vss sg13g2_buf_1
xlow low vdd vss sg13g2_tielo

* ref and div through rppd (about 1 kohm) into kit buffers
xrref refsrc refin vss rppd w=1u l=4u
xbref ref refin vdd vss sg13g2_buf_1
xrdiv divsrc divin vss rppd w=1u l=4u
xbdiv div divin vdd vss sg13g2_buf_1

xpfd ref div en up up_b dn dn_b vdd vss pfd

* both pumps at code 32, currents read by 0 V meters on their way to the filter
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vddf vss bias
xcp up up_b dn dn_b icpp icpi vss vss vss vss vss en vss vss vss vss vss en
+ en pout iout vddc vss chargepump
vmprop pout iprop 0
vmint iout iint 0
xpre v_lo v_mid v_hi low low vpre vddf vss preset
xlf iint iprop vcm vpre hold en ilf vint vprop vddf vss loopfilter

* varactor halves as MIM equivalents of the vco_cap readings at mid-range:
* Ki 1.39 pF, Kp 0.2 pF
xki vint vss cap_cmim w=30.4u l=30.4u
xkp vprop vss cap_cmim w=11.5u l=11.5u

* estimated wire loads, as in the analog top
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb up_b vss 5f
cw_dnb dn_b vss 5f
cw_iprop iprop vss 10f
cw_iint iint vss 10f
