lifsynth model pump noise and output capacitance
* benches/model.sh adds the models and the cells. Both pumps are held conducting
* (up and dn high, trim code 32) with their outputs at vdd/2 through 0 V meters, as
* in the detector's reset overlap, and a unit transresistance turns each meter's
* current into the voltage that .noise reads. The output capacitance is read with
* the switches off.

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdd 0 bias

* switches on through kit cells
vsw swin 0 {vdd}
xrsw swin swr 0 rppd w=1u l=4u
xbup up swr vdd 0 sg13g2_buf_1
xiup up_b swr vdd 0 sg13g2_inv_1
xbdn dn swr vdd 0 sg13g2_buf_1
xidn dn_b swr vdd 0 sg13g2_inv_1

vt5 t5 0 {vdd}
vt0 t0 0 0

xcp up up_b dn dn_b icpp icpi t0 t0 t0 t0 t0 t5 t0 t0 t0 t0 t0 t5 en iprop iint vdd 0 chargepump

vhp hp 0 dc {vdd/2} ac 1
vmp iprop hp 0
vhi hi 0 dc {vdd/2} ac 0
vmi iint hi 0
hnp np 0 vmp 1
hni ni 0 vmi 1

.option sparse

.control
set num_threads=1
let miss = 1.2345e30

* densities at 1 MHz, the 21st point of the grid
noise v(np) vhp dec 10 10k 100meg 1
setplot noise1
let f = frequency[20]
let d = onoise_spectrum[20]
if abs(f - 1e6) > 1 or d <= 0
  echo "error: the proportional pump noise did not measure at 1 MHz"
  quit 1
end
let a2 = d^2
echo "pump_prop_noise_a2_hz = $&a2"
noise v(ni) vhi dec 10 10k 100meg 1
setplot noise3
let f = frequency[20]
let d = onoise_spectrum[20]
if abs(f - 1e6) > 1 or d <= 0
  echo "error: the integral pump noise did not measure at 1 MHz"
  quit 1
end
let a2 = d^2
echo "pump_int_noise_a2_hz = $&a2"

* output capacitance at 1 MHz with the switches off, as the filter sees the
* pump between pulses
alter vsw dc = 0
ac lin 1 1meg 1meg
let cprop = abs(imag(i(vmp)))/(2*pi*1e6)
echo "pump_prop_c_f = $&cprop"
alter vhp ac = 0
alter vhi ac = 1
ac lin 1 1meg 1meg
let cint = abs(imag(i(vmi)))/(2*pi*1e6)
echo "pump_int_c_f = $&cint"

.endc
.end
