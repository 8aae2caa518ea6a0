lifsynth analog top with every enable low, and the VCO's restart after a short power-down
.include ip/lifsynth_analog.spice
.include ip/coil.spice
.include ip/vco.spice
.include ip/bias.spice
.include ip/preset.spice
.include benches/polyphase_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* every logic input held low by a kit tie cell on its own supply
xlow low vddd 0 sg13g2_tielo

* enables, closure and hold low, inputs parked low, vpre_sel at v_mid
xtop low low low low low low low low low low
+ low low low low low low low low low low low low
+ low low low low low lp ln lo_p lo_n div vint_rail vdda 0 lifsynth_analog
xcoil lp ln coil
xrailload rail_sync vint_rail vddd 0 sg13g2_buf_1
xload lo_p lo_n pin_p pin_n 0 polyphase_load
cdiv div 0 10f

* restart case: the VCO and its bias cell on supplies of their own
* The coil is replaced by 10 ohm, which holds the tank still, so the operating
* point is the settled state and the run needs no small step.
vrvco rvdd 0 {vdd}
vrbias rvddb 0 {vdd}
vrdig rvddd 0 {vdd}
xrbias ren rvcm rv_lo rv_mid rv_hi ribias_cpp ribias_cpi ribias_lf ribias ribias_div ribias_lo rvddb 0 bias

* en low from 1 us to 4 us, through a kit buffer
ven renraw 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 4u 0 4.0001u {vdd})
xren renraw renin 0 rppd w=1u l=4u
xrenbuf ren renin rvddd 0 sg13g2_buf_1

* band 8 and the tuning voltages behind the loop filter's last sections
xrb3 rband3 rvddd 0 sg13g2_tiehi
xrb0 rband0 rvddd 0 sg13g2_tielo
xrb1 rband1 rvddd 0 sg13g2_tielo
xrb2 rband2 rvddd 0 sg13g2_tielo
vrvint rvint_src 0 {vdd/2}
xrr4i rvint_src rvint 0 rppd w=0.5u l=29u
xrc4i rvint 0 cap_cmim w=38.3u l=38.3u
vrvprop rvprop_src 0 {vdd/2}
xrr4p rvprop_src rvprop 0 rppd w=0.5u l=77u
xrc4p rvprop 0 cap_cmim w=14.1u l=14.1u

xrvco rvint rvprop rband0 rband1 rband2 rband3 ren ribias routp routn rlp rln rvdd 0 vco
xrhold rlp rln 0 rppd w=13u l=0.5u
xrload_p routp 0 cap_cmim w=4.5u l=4.5u
xrload_n routn 0 cap_cmim w=4.5u l=4.5u

* the polyphase network and the nodes inside off stacks have no DC path
.option rshunt=1e12

.control
set num_threads=1
op
let current_ua = -i(vdda) * 1e6
echo "current_ua = $&current_ua"

* restart, from the settled operating point with en high
* The tail current is read from the schematic's tail device, because the VCO's
* supply also carries the bias ladder and the timer's NOR, which draws through
* its slow input while the bypass ends. A drawn VCO needs the probe renamed.
* Gear, since trap rings on this stiff run without the tank. The case fails the
* run when it misses, because a goal sees only the rows' figures.
save @n.xrvco.xtail.nsg13_lv_nmos[ids]
option method=gear
tran 10n 18u 0 50n
let itail = @n.xrvco.xtail.nsg13_lv_nmos[ids]
let settled = -1
meas tran settled avg itail from=0.2u to=0.9u
if settled <= 0
  echo "error: restart: no settled tail current"
  quit 1
end
let error_pct = abs(itail/settled - 1)*100
let worst = -1
meas tran worst max error_pct from=14u to=18u
let ready = -1
meas tran ready when error_pct=1 fall=1 td=4u
if worst < 0
  echo "error: restart: no tail current after en rises"
  quit 1
end
let settled_ma = settled*1e3
echo "restart_tail_ma = $&settled_ma"
echo "restart_tail_error_pct = $&worst"
if ready > 4u
  let ready_us = (ready - 4u)*1e6
  echo "restart_ready_us = $&ready_us"
end
if worst > 1
  echo "error: restart: the tail current is $&worst % off its settled value 10 to 14 us after en rises (at most 1 %)"
  quit 1
end
.endc
.end
