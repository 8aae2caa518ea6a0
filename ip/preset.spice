* lifsynth preset selector
.subckt preset v_lo v_mid v_hi sel0 sel1 vpre vdd vss

* select inverters
xs0bn sel0_b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs0bp sel0_b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xs1bn sel1_b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1bp sel1_b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u

* decode: 1 v_lo, 2 v_hi, 0 and 3 v_mid
xlon1 lo sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlon2 lo sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xlop1 lop sel0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xlop2 lo sel1 lop vdd sg13_lv_pmos w=2u l=0.13u
xhin1 hi sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xhin2 hi sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xhip1 hip sel1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xhip2 hi sel0 hip vdd sg13_lv_pmos w=2u l=0.13u
xmin1 mid lo vss vss sg13_lv_nmos w=0.5u l=0.13u
xmin2 mid hi vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip1 midp lo vdd vdd sg13_lv_pmos w=2u l=0.13u
xmip2 mid hi midp vdd sg13_lv_pmos w=2u l=0.13u
xlobn lo_b lo vss vss sg13_lv_nmos w=1u l=0.13u
xlobp lo_b lo vdd vdd sg13_lv_pmos w=2u l=0.13u
xhibn hi_b hi vss vss sg13_lv_nmos w=1u l=0.13u
xhibp hi_b hi vdd vdd sg13_lv_pmos w=2u l=0.13u
xmidbn mid_b mid vss vss sg13_lv_nmos w=1u l=0.13u
xmidbp mid_b mid vdd vdd sg13_lv_pmos w=2u l=0.13u

* tap switches
* Each is well under the loop filter's own preset switch, so the string and
* that switch set the time constant with Ci.
xlosn v_lo lo vpre vss sg13_lv_nmos w=10u l=0.13u ng=2
xlosp v_lo lo_b vpre vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmidsn v_mid mid vpre vss sg13_lv_nmos w=10u l=0.13u ng=2
xmidsp v_mid mid_b vpre vdd sg13_lv_pmos w=20u l=0.13u ng=4
xhisn v_hi hi vpre vss sg13_lv_nmos w=10u l=0.13u ng=2
xhisp v_hi hi_b vpre vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends
