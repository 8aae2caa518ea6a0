lifsynth model loop filter passives
* benches/model.sh adds the models and passives.spice, which holds each passive of
* the loop filter as the netlist draws it (same device, w and l), one terminal on a
* source named after it (v<name>) and the others on ground.

.control
set num_threads=1
let miss = 1.2345e30

* resistors at 0.1 V, read at DC
op
foreach name rp r4p rv r4i rref
  let current = abs(i(v$name))
  if current = 0
    echo "error: no current through $name"
    quit 1
  end
  let ohm = 0.1/current
  echo "r_$name = $&ohm"
end

* capacitors at 1 MHz
ac lin 1 1meg 1meg
foreach name cp c4p cv cvcm ci c4i cref
  let farad = mag(i(v$name))/(2*pi*1e6)
  if farad = 0
    echo "error: no current through $name"
    quit 1
  end
  echo "c_$name = $&farad"
end
.endc
.end
