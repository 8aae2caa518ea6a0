### First-stage pair in triode

The first op-amp had 3 µm wide PMOS loads at 1 µm. At 25 µA they needed 0.79 V of gate drive, so the pair's drains sat at 0.37 to 0.41 V, 0.1 V above the tail, and the DC gain was 35 dB. The loads were widened to 48 µm, which brings their gate drive near 0.54 V and the pair's drains to about 0.65 V.

### Gain short of 60 dB with long NMOS devices

Lengthening the NMOS input pair from 1 to 1.5 µm and the current sources from 2 to 3 µm raised the gain only from 55.8 to 57.7 dB, because the kit's thin-oxide NMOS keeps an output conductance of 0.14 to 0.3 per volt of drain current even at 2 to 4 µm. Each NMOS current source and input device was split into two stacked devices on one gate, the lower one at 1 to 3 µm and the upper one at 0.5 to 1 µm. The gain then reached 61.4 dB at slow and 65.5 dB at fast with the second stage at 150 µA.

### Input noise read from the whole replica

The first noise figure, 38 nV/√Hz at 1 MHz, was the replica's total input noise, and the per-device summary showed that the vcm ladder and buffer of the bias cell made most of it. The testbench now sums only the op-amp's own devices (9 nV/√Hz at tt) and prints the total beside it.

### Phase margin lost when the second stage was reduced

Cutting the second stage from 200 to 100 µA to gain 3 dB dropped the loop's phase margin to 50° at tt. The stage was set to 150 µA, and the nulling resistor was raised from 1.4 to 2.1 kΩ, which gave 61° to 74° over the corners.
