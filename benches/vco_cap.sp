vco varactor load on vint and vprop
.include ip/vco.spice
.include ip/coil.spice
.include ip/bias.spice
.include sg13g2_stdcell.spice

vsup vdd 0 dc {vdd}
vdig vddd 0 dc {vdd}
xbias en vcm v_lo v_mid v_hi ibias_cpp ibias_cpi ibias_lf ibias ibias_div ibias_lo vdd 0 bias

* enable and band 8 through kit inverters
ven en_b 0 dc 0
xinv_en en en_b vddd 0 sg13g2_inv_1
vb0 band0_b 0 dc 0
vb1 band1_b 0 dc 0
vb2 band2_b 0 dc 0
vb3 band3_b 0 dc {vdd}
xinv_b0 band0 band0_b vddd 0 sg13g2_inv_1
xinv_b1 band1 band1_b vddd 0 sg13g2_inv_1
xinv_b2 band2 band2_b vddd 0 sg13g2_inv_1
xinv_b3 band3 band3_b vddd 0 sg13g2_inv_1

vvint vint 0 dc {vdd/2} ac 1
vvprop vprop 0 dc {vdd/2} ac 0
xdut vint vprop band0 band1 band2 band3 en ibias outp outn lp ln vdd 0 vco
xcoil lp ln coil
xload_p outp 0 cap_cmim w=4.5u l=4.5u
xload_n outn 0 cap_cmim w=4.5u l=4.5u

.control
set num_threads=1
op
setplot const
let vddv = op1.vdd
let cint = vector(3)*0
let j = 0
repeat 3
  let vi = 0.25 + j*(vddv - 0.5)/2
  alter vvint dc = $&vi
  ac lin 1 1e6 1e6
  let cint[j] = -imag(i(vvint))/(2*pi*1e6)*1e15
  destroy all
  let j = j + 1
end
let vm = vddv/2
alter vvint dc = $&vm
alter vvint ac = 0
alter vvprop ac = 1
ac lin 1 1e6 1e6
let cprop = -imag(i(vvprop))/(2*pi*1e6)*1e15
let clow = cint[0]
let cmid = cint[1]
let chigh = cint[2]
echo "cvint_low_ff = $&clow"
echo "cvint_mid_ff = $&cmid"
echo "cvint_high_ff = $&chigh"
echo "cvprop_mid_ff = $&cprop"
.endc
.end
