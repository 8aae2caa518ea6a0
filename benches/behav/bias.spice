* behavioural bias, loop bring-up only
.subckt bias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias_vco ibias_div ibias_lo vdd vss
evcm vcm vss vdd vss 0.5
elo v_lo vss vdd vss 0.25
emid v_mid vss vdd vss 0.5
ehi v_hi vss vdd vss 0.75
icpp vdd ibias_cpp 40u
icpi vdd ibias_cpi 5u
ilf vdd ibias_lf 10u
ivco vdd ibias_vco 50u
idiv vdd ibias_div 50u
ilo vdd ibias_lo 50u
.ends
