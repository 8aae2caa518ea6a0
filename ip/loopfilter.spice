* lifsynth dual-path loop filter

* Two-stage Miller op-amp with an NMOS input pair, because vcm sits at vdd/2
* and a PMOS pair would leave its tail about 0.1 V at 1.14 V. inn is the
* inverting input (diode side of the load mirror).
.subckt loopfilter_opamp inn inp out ibias en en_b vdd vss

* bias, 10 uA in, stacked like the tail and sink
xbias bmid ibias vss vss sg13_lv_nmos w=6u l=3u
xbiast ibias ibias bmid vss sg13_lv_nmos w=6u l=1u
xbiasoff ibias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* first stage, 100 uA tail
xtail tmid ibias vss vss sg13_lv_nmos w=6u l=3u m=10
xtailt tail ibias tmid vss sg13_lv_nmos w=6u l=1u m=10
* Each input is two stacked devices on one gate. The lower one runs near
* triode and shields the upper one from the drain swing, because a longer
* NMOS alone barely lowers its output conductance in this kit.
xin1 m1 inn tail vss sg13_lv_nmos w=48u l=1u ng=6
xin1t d1 inn m1 vss sg13_lv_nmos w=48u l=0.5u ng=6
xin2 m2 inp tail vss sg13_lv_nmos w=48u l=1u ng=6
xin2t out1 inp m2 vss sg13_lv_nmos w=48u l=0.5u ng=6
xld1 d1 d1 vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6
xld2 out1 d1 vdd vdd sg13_lv_pmos w=48u l=1.5u ng=6
xout1off out1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* second stage, 150 uA
xsrc out out1 vdd vdd sg13_lv_pmos w=128u l=1u ng=16
xsink smid ibias vss vss sg13_lv_nmos w=6u l=3u m=15
xsinkt out ibias smid vss sg13_lv_nmos w=6u l=1u m=15

* Miller compensation with nulling resistor
xrz out1 cz vss rppd w=1u l=8u
xcc cz out cap_cmim w=31.6u l=31.6u
.ends

.subckt loopfilter iint iprop vcm vpre hold en ibias vint vprop vdd vss

* control inverters
xenbn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xholdbn hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xholdbp hold_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xholddn hold_d hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xholddp hold_d hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xholddbn hold_db hold_d vss vss sg13_lv_nmos w=0.5u l=0.13u
xholddbp hold_db hold_d vdd vdd sg13_lv_pmos w=1u l=0.13u

* op-amp reference
* The + input takes vcm through 100 kohm and 20 pF (80 kHz), so the pump
* current that returns through vcm stays off vint. rhigh keeps the resistor
* short, and it carries no DC current, so it adds no flicker noise.
xrref vcm vref vss rhigh w=0.5u l=30.8u
xcref vref vss cap_cmim w=115.5u l=115.5u

* integral path
* C4i is 1.61 pF, so that with the Ki varactor's 1.39 pF at v_mid the pole
* stays at the 3.0 pF that the loop values assume.
xamp iint vref amp ibias en en_b vdd vss loopfilter_opamp
xci iint opout cap_cmim w=139u l=139u
xr4i opout vint vss rppd w=1u l=58.11u
xc4i vint vss cap_cmim w=32.7u l=32.7u

* output switch, closed outside hold
* It closes two inverter delays after hold falls, so it never overlaps the
* feedback switch that would otherwise short Ci.
xoutn amp hold_db opout vss sg13_lv_nmos w=10u l=0.13u ng=2
xoutp amp hold_d opout vdd sg13_lv_pmos w=20u l=0.13u ng=4

* Preset. While hold is high the op-amp output is cut from Ci and the op-amp
* is a unity follower of vref, so it holds iint at vref and never fights vpre,
* which charges Ci to vpre - vref. On release the charge on Ci carries vint on
* from vpre. Ci's charging current returns through the feedback switch, so both
* switches are wide enough that Ci follows a change of tap well inside the 52
* cycles before a count.
xfbn iint hold amp vss sg13_lv_nmos w=8u l=0.13u ng=2
xfbp iint hold_b amp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xpren vpre hold opout vss sg13_lv_nmos w=16u l=0.13u ng=4
xprep vpre hold_b opout vdd sg13_lv_pmos w=32u l=0.13u ng=8

* proportional path
* Rp is 11.4 kohm, so that with Rv and the buffer's 90 ohm it still makes the
* 12 kohm of the loop values. C4p is 0.5 pF beside the Kp varactor's 0.2 pF.
xrp iprop vcmp vss rppd w=1u l=44.1u
xcp iprop vcmp cap_cmim w=36.5u l=36.5u
xr4p iprop vprop vss rppd w=0.5u l=78.5u
xc4p vprop vss cap_cmim w=18.2u l=18.2u

* vcmp, the return of Rp and Cp
* Each pump pulse lands on the 25 pF of vcmp, and Rv (500 ohm) with the
* 10 pF on vcm keeps it off the buffer. Rv also damps the buffer's inductive
* output against the 10 pF.
xrv vcm vcmp vss rppd w=2u l=3.6u
xcv vcmp vss cap_cmim w=129u l=129u
xcvcm vcm vss cap_cmim w=81.6u l=81.6u

* proportional preset to vcmp
xpprn iprop hold vcmp vss sg13_lv_nmos w=2u l=0.13u
xpprp iprop hold_b vcmp vdd sg13_lv_pmos w=4u l=0.13u
xvprn vprop hold vcmp vss sg13_lv_nmos w=2u l=0.13u
xvprp vprop hold_b vcmp vdd sg13_lv_pmos w=4u l=0.13u
.ends
