### Pump up current limited by wide single-finger devices
The first pump drew far less current from a 24 um PMOS than from four 6 um ones at the same bias, and the equalizing loop ran out of range. The kit's lv model loses current once a finger is wider than about 10 um. Every wide device is now split into fingers of 8 um or less with `m`.

### Up/dn mismatch from finger widths
With the output switches at 8 um fingers and their replicas at 5 um and 2 um single fingers, the pump showed 1.2% mismatch at out = 0.6 V even with the replica node at out. The main switches now use the replica's finger width (5 um PMOS, 2 um NMOS, eight fingers each), and the mismatch fell below 0.3% (pumpdc, tt).

### Equalizing loop referenced to the dummy node
The equalizing amplifier first compared the replica with the dummy node. In a long up-only or dn-only state the dummy buffer cannot supply the steered source, the dummy node goes to a rail, and the loop pinned pg so that the up source turned off. The amplifier now compares the replica with out itself.

### Source-side switch in a weak-inversion diode
A PMOS enable switch in series with the source of the second mirror's diode dropped a few mV, which in weak inversion raised the output legs by 40% over the diode. The trim3 switch moved to the drain side and the diode's own enable switch was removed (the pull-up on p1 disables it).

### Mirror gain from drain voltage in weak inversion
Mirrors whose diode sits near 0.3 V while the outputs sit near 0.5 to 0.7 V gain 10 to 40% in this kit at weak inversion. Lengths of 1 um halved the effect. The input diode of the pump was enlarged to 146 units to bring the proportional pump to about 320 uA at code 32. A self-cascode on the output mirror was tried and removed, because its lower devices stayed in triode and the up/dn mismatch rose to 1.6%. The integral pump, which runs eight times lower in density, still gives about 60 uA rather than 40 uA (see doc/pfd_pump.md).

### Timestep too small in the PFD bench
With a 5 ps print step the PFD bench stopped at the third reference edge with "timestep too small" at both slow and fast. A 2 ps step runs through.
