* multi-modulus divider, 8 to 31
.subckt mmd inp inn p0 p1 p2 p3 p4 en ibias div vdd vss

* chain
x0 inp inn p0 mod1 en ibias fo0 mod0 vdd vss div23_cml
x1 fo0 p1 mod2 fo1 mod1 en enb vdd vss div23
x2 fo1 p2 modin2 fo2 mod2 en enb vdd vss div23
x3 clk3 p3 vdd fo3 mod3 en enb vdd vss div23

* enable
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* range extension, p4 low takes the last cell out
xp4ip p4b p4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp4in p4b p4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xorp1 ora mod3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xorp2 modin2b p4b ora vdd sg13_lv_pmos w=1u l=0.13u
xorn1 modin2b mod3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xorn2 modin2b p4b vss vss sg13_lv_nmos w=0.3u l=0.13u
xoip modin2 modin2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoin modin2 modin2b vss vss sg13_lv_nmos w=0.3u l=0.13u

* last cell parking
* While p4 is low the last cell's clock is held off once the cell sits in its
* end-of-cycle state (q low, modout high), so it re-enters in step with the
* rest. From any other state (power-up, a leaked node) it is clocked on until
* it gets there, two cycles at most.
xgp1 park p4b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgp2 park fo3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgp3 park mod3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgn1 park p4b gb1 vss sg13_lv_nmos w=0.6u l=0.13u
xgn2 gb1 fo3 gb2 vss sg13_lv_nmos w=0.6u l=0.13u
xgn3 gb2 mod3 vss vss sg13_lv_nmos w=0.6u l=0.13u

* last cell clock
* The two inverters hold back the last cell's clock, which widens the margin
* for p3 and p4 after a div edge. With en low mod3 is low, so park is high and
* the clock rests high with fo2d.
xd1p fo2x fo2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd1n fo2x fo2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2p fo2d fo2x vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd2n fo2d fo2x vss vss sg13_lv_nmos w=0.3u l=0.13u
xcgp1 clk3b fo2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcgp2 clk3b park vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcgn1 clk3b fo2d cgb vss sg13_lv_nmos w=0.6u l=0.13u
xcgn2 cgb park vss vss sg13_lv_nmos w=0.6u l=0.13u
xcip clk3 clk3b vdd vdd sg13_lv_pmos w=1u l=0.13u
xcin clk3 clk3b vss vss sg13_lv_nmos w=0.5u l=0.13u

* output retimer
* It loads on the rising edge of q0 (fo0 inverted). q1, q2 and modin2 are high
* together only across the last q0 pulse of a cycle, one input cycle before the
* edge that ends it, so div rises at the same place whatever the ratio. The
* first stage takes their complements, so the output never holds 1 across an
* edge.
xq0p q0 fo0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xq0n q0 fo0 vss vss sg13_lv_nmos w=1u l=0.13u
xrp1 ra1 fo1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xrp2 ra2 fo2 ra1 vdd sg13_lv_pmos w=2u l=0.13u
xrp3 ra3 modin2b ra2 vdd sg13_lv_pmos w=2u l=0.13u
xrp4 rx q0 ra3 vdd sg13_lv_pmos w=2u l=0.13u
xrn1 rx fo1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrn2 rx fo2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrn3 rx modin2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp5 ry q0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn4 ry rx rb2 vss sg13_lv_nmos w=1u l=0.13u
xrn5 rb2 q0 vss vss sg13_lv_nmos w=1u l=0.13u
xrp6 rq ry vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn6 rq q0 rb3 vss sg13_lv_nmos w=1u l=0.13u
xrn7 rb3 ry vss vss sg13_lv_nmos w=1u l=0.13u
* With en low q0 stays low and rq would float, so it is pulled low. div then
* gives no edge when en rises.
xroff rq enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* output
xout rq en div vdd vss mmd_output
.ends

* divider output stage, held low while en is low (last stage sized for about 30 fF)
* The analog top's reference buffer is the same cell with the same load, so that
* ref and div reach the detector with equal edges (DR-27).
.subckt mmd_output in en out vdd vss
xop1 outb in vdd vdd sg13_lv_pmos w=1u l=0.13u
xop2 outb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xon1 outb in ob1 vss sg13_lv_nmos w=1u l=0.13u
xon2 ob1 en vss vss sg13_lv_nmos w=1u l=0.13u
xop3 out outb vdd vdd sg13_lv_pmos w=4u l=0.13u
xon3 out outb vss vss sg13_lv_nmos w=2u l=0.13u
.ends
