* lifsynth phase-frequency detector
.subckt pfd ref div en up up_b dn dn_b vdd vss

* flops, D held at en
xfup qup ref en rst_b vdd vss sg13g2_dfrbpq_1
xfdn qdn div en rst_b vdd vss sg13g2_dfrbpq_1

* reset when both are set, or while en is low
xenb en_b en vdd vss sg13g2_inv_1
xand rst0 qup qdn en_b vdd vss sg13g2_a21oi_1
* One buffer stretches the reset so that both outputs reach the rail before
* they fall, still at the fast corner (285 ps there).
xdly rst_b rst0 vdd vss sg13g2_buf_1

* up outputs
* The pass gate stands in for an inverter in the complement path, so up and
* up_b switch within about 20 ps of each other.
xiupa qupa qup vdd vss sg13g2_inv_1
xdupt qup vdd qupt vss sg13_lv_nmos w=0.5u l=0.13u
xdupp qup vss qupt vdd sg13_lv_pmos w=0.75u l=0.13u
xoup up qupa vdd vss sg13g2_inv_2
xoupb up_b qupt vdd vss sg13g2_inv_2

* dn outputs
xidna qdna qdn vdd vss sg13g2_inv_1
xddnt qdn vdd qdnt vss sg13_lv_nmos w=0.5u l=0.13u
xddnp qdn vss qdnt vdd sg13_lv_pmos w=0.75u l=0.13u
xodn dn qdna vdd vss sg13g2_inv_2
xodnb dn_b qdnt vdd vss sg13g2_inv_2
.ends
