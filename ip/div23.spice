* CMOS 2/3 cell
.subckt div23 clk p modin fo modout en enb vdd vss

* q_next = not (q or (modout and p)), modout_next = q and modin, fo = not q
* Both registers are single-phase (TSPC) stages. The first copy runs at up to
* 1.15 GHz, and the same sizes are kept for the slower copies because their
* switching power is small.
* A TSPC output dips when clk rises while it holds a 1 and stage 2 is still
* precharged. Each register is arranged so that its output never holds 1
* across an edge, which keeps that dip off fo and modout.

* q register, first stage as AOI21 (PMOS 1.5 um in the three-high stack)
xqp1 qa1 q vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xqp2 qa2 modout qa1 vdd sg13_lv_pmos w=1.5u l=0.13u
xqp3 qa2 p qa1 vdd sg13_lv_pmos w=1.5u l=0.13u
xqp4 qx clk qa2 vdd sg13_lv_pmos w=1.5u l=0.13u
xqn1 qx q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqn2 qx modout qb1 vss sg13_lv_nmos w=0.5u l=0.13u
xqn3 qb1 p vss vss sg13_lv_nmos w=0.5u l=0.13u
xqp5 qy clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xqn4 qy qx qb2 vss sg13_lv_nmos w=1u l=0.13u
xqn5 qb2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xqp6 q qy vdd vdd sg13_lv_pmos w=1u l=0.13u
xqn6 q clk qb3 vss sg13_lv_nmos w=1u l=0.13u
xqn7 qb3 qy vss vss sg13_lv_nmos w=1u l=0.13u

* modout register, first stage as NOR2 of the complements
xmip modinb modin vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmin modinb modin vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp1 ma1 modinb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmp2 ma2 fo ma1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmp3 mx clk ma2 vdd sg13_lv_pmos w=1.5u l=0.13u
xmn1 mx modinb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 mx fo vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp5 my clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn4 my mx mb2 vss sg13_lv_nmos w=1u l=0.13u
xmn5 mb2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xmp6 modout my vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn6 modout clk mb3 vss sg13_lv_nmos w=1u l=0.13u
xmn7 mb3 my vss vss sg13_lv_nmos w=1u l=0.13u

* power-down
* With en low every clock in the chain rests high, because the CML cell holds
* fo0 high and each cell here then holds its fo high. These devices pull the
* dynamic nodes into that state (q low, modout low), so that no stage rests
* near mid-rail. Each of them meets only an off stack.
xqoff qx enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xqon qy en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmon my en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* fo drives the next cell's clock, about 12 fF of gates
xfop fo q vdd vdd sg13_lv_pmos w=2u l=0.13u
xfon fo q vss vss sg13_lv_nmos w=1u l=0.13u
.ends
