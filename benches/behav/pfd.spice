* behavioural tri-state PFD, loop bring-up only
.subckt pfd ref div en up up_b dn dn_b vdd vss
.model pfd_in adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model pfd_out dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model pfd_ff d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=20p fall_delay=20p)
.model pfd_and d_and(rise_delay=300p fall_delay=300p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
abridge [ref div en] [dref ddiv den] pfd_in
aone one pfd_one
azero zero pfd_zero
aenb den denb pfd_inv
arst [dup ddn] rstc pfd_and
aor [rstc denb] rst pfd_or
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
aup one dref zero rst dup dup_b pfd_ff
adn one ddiv zero rst ddn ddn_b pfd_ff
aout [dup dup_b ddn ddn_b] [up up_b dn dn_b] pfd_out
.ends
