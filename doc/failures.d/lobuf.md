### Supply current in power-down

With en low both inverter chains rest in the same state, and a weak cross-coupled inverter pair between the second stages then fought the second inverters, drawing 355 µA at tt. A header on the pair's pull-up fixed the current, and the pair was later removed (see the next note).

### Cross-coupled latch held the chain at slow

At the slow corner the self-biased inverter swung only 0.3 V, and the cross-coupled pair between the second inverters held its state, so lo_p and lo_n stopped. The cross-coupled pair was removed. The differential duty cycle is set by the two halves' symmetry.

### Starved CML tail at the tank common mode

With the pair's gates at the tank common mode (0.57 V at slow), the tail node sat at 0.07 to 0.11 V and the tail mirror was in triode, so the CML stage swung only 0.26 V a side and the chain did not toggle. The pair was AC-coupled and biased at three quarters of vdd, the CML loads were raised to 1 kΩ, and the first two inverters were made three and two times wider to raise their gain at 1.84 GHz.

### Single-ended duty cycle at 44%

With 40 µm PMOS drivers, lo_p was high for only 44% of a period at tt, because its pull-up was slower than its pull-down into the polyphase load. The driver PMOS was widened to 50 µm, which brings lo_p to 50.5 to 51.4% over the corners.
