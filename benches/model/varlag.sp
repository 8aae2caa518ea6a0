lifsynth model varactor gate-bias lag
* benches/model.sh adds the models and the cells. The VCO is enabled in band 8 with
* its bias cell, and an AC source on vint or vprop moves one control at a time. A
* control step reaches each varactor gate through the gate's coupling capacitance
* and then leaks away through its bias resistor, so the varactor sees the control
* less the gate: a lead-lag with ratio 1 - |gate/control| on the plateau above the
* gate's corner (read at 40 MHz, below where the resting tank itself follows the
* control) and the gate's high-pass corner. This is the small-signal estimate at
* the operating point with the tank at rest, where the varactors hold less charge
* than averaged over an oscillation, so it understates the lag.

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vcm v_lo v_mid v_hi icpp icpi ilf ivco idiv ilo vdd 0 bias

vvint vint 0 dc {vdd/2} ac 1
vvprop vprop 0 dc {vdd/2} ac 0

vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 {vdd}

xvco vint vprop band0 band1 band2 band3 en ivco outp outn lp ln vdd 0 vco
xcoil lp ln coil

.control
set num_threads=1
let miss = 1.2345e30

* integral half: both sections, then the proportional half
ac dec 20 1k 100meg
let h1 = mag(v(xvco.gp1)/v(vint))
let h2 = mag(v(xvco.gp2)/v(vint))
let h = (h1 + h2)/2
set integral = $curplot
alter vvint ac = 0
alter vvprop ac = 1
ac dec 20 1k 100meg
let h = mag(v(xvco.gp5)/v(vprop))
set proportional = $curplot

foreach half i p
  if $half = i
    setplot $integral
  else
    setplot $proportional
  end
  let top = miss
  let corner = miss
  meas ac top find h at=40e6
  let half_height = top/sqrt(2)
  meas ac corner when h=$&half_height rise=1
  if top = miss or corner = miss or top >= 1 or top <= 0
    echo "error: the gate transfer of the $half half did not measure"
    quit 1
  end
  let ratio = 1 - top
  let tau = 1/(2*pi*corner)
  echo "k{$half}_hf_ratio = $&ratio"
  echo "k{$half}_tau_s = $&tau"
end
.endc
.end
