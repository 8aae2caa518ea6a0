lifsynth charge pump up/dn mismatch, one mismatch sample a run
.include ip/chargepump.spice
.include ip/bias.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param sup=0 sdn=0

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdd vss bias

* static switch inputs through rppd and kit cells
vsup supsrc 0 {vdd*sup}
xrsup supsrc supin vss rppd w=1u l=4u
xbup up supin vdd vss sg13g2_buf_1
xiup up_b supin vdd vss sg13g2_inv_1
vsdn sdnsrc 0 {vdd*sdn}
xrsdn sdnsrc sdnin vss rppd w=1u l=4u
xbdn dn sdnin vdd vss sg13g2_buf_1
xidn dn_b sdnin vdd vss sg13g2_inv_1

* code 32 on both pumps
vt5 t5 0 {vdd}
vt0 t0 0 0

* both outputs held through their own meters
xcp up up_b dn dn_b icpp icpi t0 t0 t0 t0 t0 t5 t0 t0 t0 t0 t0 t5 en pout iout vddc vss chargepump
vmp pout sweep 0
vmi iout sweep 0
vsweep sweep 0 {vdd/2}

.control
set num_threads=1

op
let vddv = v(vdd)
let low = vddv/2 - 0.25
let high = vddv/2 + 0.25
set low = "$&low"
set high = "$&high"

* up only, then dn only, out from vdd/2 - 0.25 V to vdd/2 + 0.25 V
alterparam sup = 1
alterparam sdn = 0
reset
dc vsweep $low $high 0.05
let upp = i(vmp)*1e6
let dni = -i(vmi)*1e6
let volts = v(sweep)
alterparam sup = 0
alterparam sdn = 1
reset
dc vsweep $low $high 0.05
let dnp = -i(vmp)*1e6
let upi = i(vmi)*1e6

* eleven points with every current present and near its nominal
let n = length(dc1.volts)
if n <> 11 or length(dnp) <> 11
  echo "error: the sweeps have $&n points, not 11"
  quit 1
end
let k = 0
repeat 11
  if dc1.upp[k] < 150 or dc1.upp[k] > 600 or dnp[k] < 150 or dnp[k] > 600
    echo "error: proportional pump current out of range at point $&k"
    quit 1
  end
  if upi[k] < 19 or upi[k] > 75 or dc1.dni[k] < 19 or dc1.dni[k] > 75
    echo "error: integral pump current out of range at point $&k"
    quit 1
  end
  let k = k + 1
end

* mismatch, (up - dn) over their mean, and its worst point
* The same search runs on two known cases first. The worst of the first sits
* at its last point and that of the second at its first, with opposite signs,
* so a search that stops early, drops the sign or takes the wrong mean fails.
* The integral pump is wired inverted, so PFD dn makes it push into iint.
let case = 0
repeat 4
  if case = 0
    compose upa values 100 101 102
    compose dna values 100 100 100
  end
  if case = 1
    compose upa values 98 100 101
    compose dna values 102 100 100
  end
  if case = 2
    let upa = dc1.upp
    let dna = dnp
  end
  if case = 3
    let upa = upi
    let dna = dc1.dni
  end
  let mm = 200*(upa - dna)/(upa + dna)
  let points = length(mm)
  let worst = 0
  let k = 0
  while k < points
    if abs(mm[k]) > abs(worst)
      let worst = mm[k]
    end
    let k = k + 1
  end
  if case = 0
    let want = 200*2/202
  end
  if case = 1
    let want = -200*4/200
  end
  if case < 2 and abs(worst - want) > 1e-9
    echo "error: the worst-case search gave $&worst on known case $&case, not $&want"
    quit 1
  end
  if case = 2
    let mmp = mm
    let worstp = worst
  end
  if case = 3
    let mmi = mm
    let worsti = worst
  end
  let case = case + 1
end
let absp = abs(worstp)
let absi = abs(worsti)
echo "mismatch_pct = $&absp"
echo "mismatch_signed_pct = $&worstp"
echo "int_mismatch_pct = $&absi"
echo "int_mismatch_signed_pct = $&worsti"
let midp = mmp[5]
let midi = mmi[5]
echo "mid_mismatch_pct = $&midp"
echo "int_mid_mismatch_pct = $&midi"
let iup = dc1.upp[5]
let iupi = upi[5]
echo "prop_up_ua = $&iup"
echo "int_up_ua = $&iupi"

* the points, for the note
let k = 0
repeat 11
  let vk = dc1.volts[k]
  let pk = mmp[k]
  let ik = mmi[k]
  echo "point $&vk $&pk $&ik"
  let k = k + 1
end
.endc
.end
