lifsynth vint rail flag testbench
.include ip/railflag.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable low until 10 us, held high for the small-signal runs
.param enstart=0

* supplies, the flag on its own source so that its current is read alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* enable through a kit buffer
ven enraw 0 pwl(0 {vdd*enstart} 10u {vdd*enstart} 10.01u {vdd})
xren enraw enin vss rppd w=1u l=4u
xenbuf en enin vddl vss sg13g2_buf_1

* vint from a slow ramp through R4i and C4i as drawn in the loop filter
* Up from 0.6 V through the high threshold, down through both, and back up
* through the low one, at about 5 mV/us.
vvint vsweep 0 dc 0.6 ac 1 pwl(0 0.6 20u 0.6 110u {vdd-0.15} 290u 0.15 380u 0.6)
xr4i vsweep vfilt vss rppd w=1u l=58.11u
xc4i vfilt vss cap_cmim w=32.7u l=32.7u
vmvint vfilt vint 0

xdut vint en vint_rail vdd vss railflag

* the logic's synchroniser input
xsync sync vint_rail vddl vss sg13g2_buf_1

.option method=trap
.tran 20n 380u 0 20n

.control
set num_threads=1
let miss = 1.2345e30
run
let vsup = v(vdd)[0]
let half = vsup/2

* supply current in power-down and enabled with vint mid-range
let ioff = miss
let ion = miss
meas tran ioff avg i(vdd) from=5u to=10u
meas tran ion avg i(vdd) from=15u to=20u
if ioff = miss or ion = miss
  echo "error: a current measurement failed"
  quit 1
end
let current_off_ua = -ioff*1e6
let current_on_ua = -ion*1e6
print current_off_ua current_on_ua

* flag edges in sweep order: high set, high clear, low set, low clear
let t_hi_set = miss
let t_hi_clear = miss
let t_lo_set = miss
let t_lo_clear = miss
meas tran t_hi_set when v(vint_rail)=$&half rise=1 from=12u
meas tran t_hi_clear when v(vint_rail)=$&half fall=1 from=12u
meas tran t_lo_set when v(vint_rail)=$&half rise=2 from=12u
meas tran t_lo_clear when v(vint_rail)=$&half fall=2 from=12u
if t_hi_set = miss or t_hi_clear = miss or t_lo_set = miss or t_lo_clear = miss
  echo "error: a flag edge is missing"
  quit 1
end
if t_hi_set > 110u or t_hi_clear < 110u or t_hi_clear > t_lo_set or t_lo_set > 290u or t_lo_clear < 290u
  echo "error: flag edges out of sweep order"
  quit 1
end

* every flag edge after the enable, of which the sweep must give four
let flag = v(vint_rail) gt half
let npoint = length(flag)
let start = 0
while time[start] < 12u
  let start = start + 1
end
let flag_edges = mean(abs(flag[start+1,npoint-1] - flag[start,npoint-2]))*(npoint-start-1)
print flag_edges
if flag_edges <> 4
  echo "error: the flag chattered"
  quit 1
end

* flag low before the sweep and in power-down
let flag_early = miss
let flag_off = miss
meas tran flag_early max v(vint_rail) from=15u to=20u
meas tran flag_off max v(vint_rail) from=1u to=10u
if flag_early = miss or flag_off = miss
  echo "error: a level measurement failed"
  quit 1
end
if flag_early > 0.1*vsup or flag_off > 0.1*vsup
  echo "error: flag high with vint mid-range or in power-down"
  quit 1
end

* vint at each edge
let v_hi_set = miss
let v_hi_clear = miss
let v_lo_set = miss
let v_lo_clear = miss
meas tran v_hi_set find v(vint) at=$&t_hi_set
meas tran v_hi_clear find v(vint) at=$&t_hi_clear
meas tran v_lo_set find v(vint) at=$&t_lo_set
meas tran v_lo_clear find v(vint) at=$&t_lo_clear
if v_hi_set = miss or v_hi_clear = miss or v_lo_set = miss or v_lo_clear = miss
  echo "error: a threshold measurement failed"
  quit 1
end
let lo_set_v = v_lo_set
let lo_clear_v = v_lo_clear
let hi_set_v = v_hi_set
let hi_clear_v = v_hi_clear
let lo_hysteresis_mv = (v_lo_clear - v_lo_set)*1e3
let hi_hysteresis_mv = (v_hi_set - v_hi_clear)*1e3
let lo_rail_margin_mv = (v_lo_set - 0.25)*1e3
let hi_rail_margin_mv = (vsup - 0.25 - v_hi_set)*1e3
print lo_set_v lo_clear_v hi_set_v hi_clear_v

* ladder taps, enabled and vint mid-range
let tap_lo_set = miss
let tap_lo_clear = miss
let tap_hi_set = miss
let tap_hi_clear = miss
meas tran tap_lo_set avg v(xdut.lo_set) from=15u to=20u
meas tran tap_lo_clear avg v(xdut.lo_clear) from=15u to=20u
meas tran tap_hi_set avg v(xdut.hi_set) from=15u to=20u
meas tran tap_hi_clear avg v(xdut.hi_clear) from=15u to=20u
if tap_lo_set = miss or tap_lo_clear = miss or tap_hi_set = miss or tap_hi_clear = miss
  echo "error: a tap measurement failed"
  quit 1
end
let lo_set_tap_v = tap_lo_set
let lo_clear_tap_v = tap_lo_clear
let hi_set_tap_v = tap_hi_set
let hi_clear_tap_v = tap_hi_clear
print lo_set_tap_v lo_clear_tap_v hi_set_tap_v hi_clear_tap_v
print lo_hysteresis_mv hi_hysteresis_mv lo_rail_margin_mv hi_rail_margin_mv

* input capacitance on vint, enabled, at 1 MHz over the vint range
alterparam enstart=1
reset
set tranplot = $curplot
let c_vint_max_ff = 0
let c_vint_mid_ff = miss
foreach level 0.25 0.3 0.45 0.6 0.75 0.9 0.95
  alter vvint dc = $level
  ac lin 1 1meg 1meg
  let c_ff = imag(i(vmvint)/v(vint))/(2*pi*1e6)*1e15
  set c_level = "$&c_ff"
  destroy
  setplot $tranplot
  if $c_level > c_vint_max_ff
    let c_vint_max_ff = $c_level
  end
  if $level = 0.6
    let c_vint_mid_ff = $c_level
  end
end
if c_vint_mid_ff = miss
  echo "error: no capacitance at 0.6 V"
  quit 1
end
print c_vint_mid_ff c_vint_max_ff
.endc
.end
