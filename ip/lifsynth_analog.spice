* lifsynth analog top
.include mmd.spice

* bias, detector, pumps and loop filter
.subckt lifsynth_control ref div en close hold vpre_sel0 vpre_sel1
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5
+ vint vprop ivco idiv ilo vdd vss

xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdd vss bias

* reference buffer
* The kit flip-flop's clock-to-Q grows by about 0.5 ps per ps of clock edge, so
* ref is driven by a copy of the divider's output stage and carries the same load
* as div: a dummy of the logic's clock root (a kit buffer fed by div outside the
* top) and the same wire.
xrefbuf ref en ref_pfd vdd vss mmd_output
xrefload ref_load ref_pfd vdd vss sg13g2_buf_4

* detector, enabled once the loop is closed
xpfd ref_pfd div close up up_b dn dn_b vdd vss pfd

xcp up up_b dn dn_b icpp icpi trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 en iprop iint vdd vss chargepump

* preset tap onto the loop filter while hold is high
xpre v_lo v_mid v_hi vpre_sel0 vpre_sel1 vpre vdd vss preset

xlf iint iprop vcm vpre hold en ilf vint vprop vdd vss loopfilter

* estimated wire loads
cw_ref ref_pfd vss 8f
cw_div div vss 8f
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb up_b vss 5f
cw_dnb dn_b vss 5f
cw_iprop iprop vss 10f
cw_iint iint vss 10f
cw_vpre vpre vss 10f
.ends

.subckt lifsynth_analog ref p0 p1 p2 p3 p4 band0 band1 band2 band3
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5
+ en close hold vpre_sel0 vpre_sel1 lp ln lo_p lo_n div vint_rail vdd vss

xctl ref div en close hold vpre_sel0 vpre_sel1 trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 vint vprop ivco idiv ilo vdd vss lifsynth_control

xvco vint vprop band0 band1 band2 band3 en ivco outp outn lp ln vdd vss vco

xmmd outp outn p0 p1 p2 p3 p4 en idiv div vdd vss mmd

xlo outp outn en ilo lo_p lo_n vdd vss lobuf

xrail vint en vint_rail vdd vss railflag

* estimated wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_vint vint vss 10f
cw_vprop vprop vss 10f
cw_rail vint_rail vss 5f
.ends
