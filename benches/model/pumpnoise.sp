lifsynth model pump noise and output capacitance
* benches/model.sh adds the models and the cells. Both pumps are held conducting
* (up and dn high, trim code 32) with their outputs at vdd/2 through 0 V meters, as
* in the detector's reset overlap, and a unit transresistance turns each meter's
* current into the voltage that .noise reads, as a table of frequency and both
* densities in A^2/Hz. The output capacitance is read with the switches off.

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
setplot const
let frequency_hz = 0
let prop = 0
let integral = 0

* Densities from 1 kHz to 10 GHz, 5 points a decade: the loop model reads the
* flicker in band and folds the density at multiples of fref into it.
noise v(np) vhp dec 5 1k 10g
setplot previous
let frequency_hz = frequency
let prop = onoise_spectrum^2
destroy all
noise v(ni) vhi dec 5 1k 10g
setplot previous
let integral = onoise_spectrum^2
let same = vecmax(abs(frequency - frequency_hz))
destroy all
let points = length(frequency_hz)
if points <> 36 or length(integral) <> 36 or same > 1e-3
  echo "error: the pump noise sweeps have $&points points"
  quit 1
end
let k = 0
while k < points
  let f = frequency_hz[k]
  let dp = prop[k]
  let di = integral[k]
  if dp <= 0 or di <= 0
    echo "error: a pump noise density of zero at $&f Hz"
    quit 1
  end
  echo "pump_noise_row $&f $&dp $&di"
  let k = k + 1
end
let ratio_prop = prop[5]/prop[15]
let ratio_int = integral[5]/integral[15]
echo "pump_prop_flicker_10khz_over_1mhz = $&ratio_prop"
echo "pump_int_flicker_10khz_over_1mhz = $&ratio_int"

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
