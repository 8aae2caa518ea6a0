### Starved tail in the first core

The first core had 24 µm NMOS and 48 µm PMOS cross-coupled devices. The pairs could not pass 3 mA inside 1.2 V, so the tail drain sat at 46 mV, the supply current was 1.0 mA and the differential peak only 0.12 to 0.28 V. The pairs were widened to 128 µm (NMOS) and 320 µm (PMOS), and the mirror was given a lower current density (8 µm diode, 66 tail units) so that it stays in saturation at about 0.2 V. The tail then carries 3.3 mA at tt and the peak is 0.67 to 0.82 V.

### Peak difference measured as v(outp,outn)

ngspice's `meas ... max v(outp,outn)` fails on every point, although the same pair of nodes works in a `when` condition. The difference is now formed with `let` in each transient plot and measured from that vector. The bench's own check on a failed measurement stopped that run with an error, as intended.

### Supply read from a plot without the node

With `.save` limited to the tank nodes, the operating-point plot held no vdd vector, so every quantity derived from it was undefined and the sweep ran with the wrong levels. v(vdd) was added to the saved vectors.

### Local Ki spread with evenly staggered sections

Four equal Ki sections with gates at 1/2, 2/3, 5/6 and 1 times vdd gave a local Ki of 34 to 67 MHz/V across the vint range (spread 1.83 at tt), because under the tank swing each section's C-V step is about 0.5 V wide and the middle sections pile up at v_mid while the top step lies partly above the range. Enlarging only the outer sections made it 1.67 with Ki at v_mid 81 MHz/V. A Gaussian fit of the two measured slope profiles showed that two equal sections at vdd/2 and vdd give the flattest sum, and the bench then measured a spread of 1.44 with 69 MHz/V at v_mid.

### Time-step failure from an oversized start-up kick

The first kick held 0.5 V across the tank in the operating point. Through the coil's 2.3 Ω that is 0.17 A of inductor current at t = 0, about five times the steady-state peak, and at the fast corner two of the 128 tuning points stopped with "timestep too small" (at the ibias and vint nodes). The bench's failure check caught both and printed no figures. The kick was reduced to 0.1 V, which starts the inductor near its steady-state current.
