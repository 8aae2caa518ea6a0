# Design failures

Each note gives what failed, its cause and the fix, block by block, in the order they were met.

## VCO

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

## Divider

### CML clock pair starved by a tail source

The first div23_cml had a mirrored tail source below a DC-coupled clock pair. With the tank at 0.6 V the lv NMOS needs about 0.62 V of Vgs for 150 µA at 4 µm, so the tail drain sat at 0.11 V, the latch swung 0.1 V and nothing divided. The clock is now coupled in through MIM capacitors and the clock devices act as the tails, biased from the ibias diode through rppd.

### Last cell out of step after range extension

With p4 low the last cell kept running (or held) some state of its own, and the first cycle after p4 rose ended at the third cell's mid-cycle sample. In an edge-level model 14 and 15 to 16 and above failed. A gate now parks the last cell in its end-of-cycle state (q low, modout high) while p4 is low, and clocks it on from any other state until it gets there.

### div tap that moved with the ratio

In an edge-level model of the chain, div was first the retimed rise of q2 (gated with modin2). At ratios 9 to 11 the swallows of the first two cells fall in the last q2 pulse, so the div edge sat two or three input cycles earlier than at other ratios, and every change into or out of those ratios gave one period wrong by that amount. div now comes from a retimer that loads q1, q2 and modin2 on the rise of q0, which is one input cycle before the cycle boundary at every ratio.

### p0 edge kicked the CML q master at slow

In a 30-period excerpt of the bench sequence at the slow corner, every change from an odd to an even ratio gave one period one cycle long (9 of 30 periods). p0 fell from the kit flip-flop in about 50 ps while the q master was tracking, and the charge through the switch's gate held q low for one extra input cycle. The CML swing at slow was only about 0.3 V, which left little margin. p now reaches the switch through about 31 kΩ of rppd (about 150 ps), and the bias diode was narrowed from 2.7 µm to 2.2 µm, which raises each clock device from 74 µA to 90 µA.

### Sequencer stepped twice per div edge

The adc_bridge in front of d_cosim had in_low below in_high, so div passed through an unknown state and Icarus saw two posedge events per edge. in_low and in_high are now both vdd/2.

### Operating point failed at ratio 8

The transient operating point did not converge at some p codes, because TSPC nodes float while the clock is static. The deck then set rshunt = 1e10, which only matters for the operating point. It no longer does since the divider's start was given explicit states, and at slow_cold the operating point fails again (see "mmd operating point at -40 °C" below).

### Bench run time

The full sequence (72 static and 82 walk periods, 1.31 µs at 8.8 ps steps) runs at about 2.5 s per simulated ns with the five kit flip-flops and the bias cell, which is about an hour a corner. The flip-flops take more than half of that. The PFD's flip-flop clock pin was replaced by an estimated 5 fF, which saves about a fifth. The first full run at tt was stopped by signoff's 30-minute time-out. The deck now sets `xtrtol` back to 15 (the bridges had cut trtol to 1) with a 20 ps step limit, which brings a corner to about 26 minutes, and the bench has a 90-minute limit.

### Divider drew 49 µA with en low

With en low the CML cell stopped and so did the clocks of the three CMOS cells, but their TSPC nodes have no DC level and settled near mid-rail. Each div23 then drew about 16 µA, and the powerdown bench gave 48.97 µA at tt against the specification's 10 µA. The CMOS cells and their gates now run from vddc, which a 320 µm PMOS header connects to vdd while en is high. With en low an NMOS clamp holds vddc at vss.

### Floating switched rail broke the operating point

The first switched rail had a header only, and with en low the powerdown bench's operating point did not converge with vddc and every node behind it left floating. With the NMOS clamp to vss they have a defined level, and the operating point converges.

### MIM decoupling broke the mmd operating point at slow

A 40 by 40 µm MIM capacitor on vddc made the transient operating point of the 30-period copy of the mmd testbench fail at slow (gmin and source stepping both failed), while the same netlist without it converged. The decoupling is now an NMOS gate of about the same capacitance (2.5 pF in 200 µm²).

### Switched rail broke the loop's operating point

With the switched rail and its clamp, the closed-loop deck's operating point failed at tt (gmin and source stepping, then the transient start ended with "timestep too small" at the bias cell's mirror gate), although the divider's own bench converged. Without the divider the top converged, and a `.nodeset` of vddc did not help. The divider went back to its version without the switched rail, so the powerdown row stays open at 48.97 µA until the rail is made to converge in the whole top.

### Divider power-down without a switched rail

The fix for the 49 µA is now three small devices in each CMOS cell that drive its dynamic nodes to a rail while en is low (doc/mmd.md, Enable and power-down). They sit only on off stacks while en is high. The powerdown bench gives 1.02 µA at tt, 2.77 at slow and 0.24 at fast for the whole top with every enable low (signoff sim, schematic).

### Spurious div edge when en rose

With the first power-down state, the retimer's output could rise as soon as en rose, before any count had ended, so the PFD would have seen a div edge that belongs to no period. The retimer's output is now pulled low with en low (device xroff), and div gives no edge when en rises (mmd bench, every period from the first edge checked).

### Free operating point of the divider

Once the power-down devices were in, the whole top with the p register no longer found an operating point at tt from a `.nodeset` of p alone (gmin and source stepping, then the transient start failed). Every deck that runs the transistor divider now starts it, and the p register, from an explicit state written by `benches/lib/mmd_start.sh`.

### CML clock gates started equal

Started from an operating point with a kicked tank, the CML cell's clock gates began equal and reached the tank's difference only through their coupling capacitors, so the clock was offset by the kick for about 6 ns. mmd_start now takes the tank's difference at t = 0 and starts the gates at 0.6 V ± half of it.

### Input cycles counted on the rising crossing

At tt the tank's rising zero crossings lay within about 8 ps of the div edge at 2.256 GHz, so whether a crossing fell inside a period depended on interpolation, and the ratio check could miscount. The post-check (`benches/mmd_post.sh`) counts the falling crossings. It also drops a repeated final time point, which ngspice sometimes writes at the end of the mixed-mode run and which the reader rejected as time not increasing.

### LO duty falls with the input swing (open)

The LO buffer's single-ended duty is near 50% at a 0.3 V input but falls to 44.7% at slow with a 0.9 V input (lobuf bench). Its cause is the limiting stage's asymmetric rise and fall at large input. It is listed as open (signoff/pending, lobuf_duty_high_swing).

## Bias, PFD and charge pump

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

### Integral pump at 62 uA instead of 40 uA
Both the first mirror (input diode near 0.2 to 0.3 V, legs near 0.75 V) and the output mirror (nt near 0.2 to 0.3 V, sources near 0.5 V) gained from drain voltage in weak inversion. Measured on their own at tt, the first mirror gained 1.21 at 40 uA and 1.47 at 5 uA, and the output mirror 1.14 and 1.39, so no fixed diode size could suit both pumps. Each of these mirrors now has a cascode of the same density as a diode-connected cascode on its diode, which holds the mirror devices at the diode's own drain voltage. The integral pump now gives 41.3 uA from 5.04 uA (pumpdc, tt).

### Enable switch above the input stack
With the enable switch between the ibias pin and the new diode-connected cascode, its source sat at 0.63 V, it ran in saturation, and it dropped 0.45 V at 40 uA. The bias cell's output then ran out of headroom and gave 30 uA instead of 40 uA. The switch now sits between the cascode and the diode, where its gate drive is about 0.9 V.

### Cascode diode stacked on nt
Stacking the output cascode's diode on nt itself lifted the drains of the second mirror's legs to 0.62 V. Their NMOS switches then pinched off, and the second mirror gave 0.85 instead of 1.0 at 40 uA. The cascode gate now comes from its own branch, a quarter unit into a copy of one nt finger under a diode-connected cascode.

### Bias buffer latched with vcm high
With the first-stage tail raised to 20 uA and the loads shrunk to 1u/2u for noise, the vcm buffer settled at vcm = 1.17 V, with both first-stage outputs down near the tail node (0.23 V). That is a second operating point outside the first stage's range, and the DC solution found it from the default start. The loads are now 8u/1u with 5 kohm source resistors, and the buffer settles at vcm near 0.6 V at every corner and in the start-up transient.

### Equalizer fed from out within the cycle

The first proportional pump's equalizing amplifier compared the replica node with out itself. On its Rp-Cp load each pulse moved out by up to 0.17 V, the amplifier followed, and the pump became a relaxation oscillator near 3.4 MHz, which was the first closed loop's oscillation. The amplifier now compares the replica with out through 0.6 MΩ of rhigh and 0.5 pF (0.3 µs), so the up current is fixed within a reference cycle. The pumptf constant case settles with a tone under 2% of its charge at every corner.

### Equalizer input out of range at slow

The equalizer had one NMOS pair whose output current was the up source's gate current. Below about 0.35 V at slow the pair's tail ran out of headroom, its output current fell and the up current collapsed with it. pg now carries a fixed unit current, and an NMOS pair and a PMOS pair add only their difference currents to it, so a pair that leaves its range loses gain but never moves the up current. The proportional pump stays within 1.5% from 0.2 to 0.87 V at slow (pumpdc).

### Pump gain lost to its own drain nodes

With a 384 µm up source, a 256 µm NMOS cascode and full-width switches, the proportional pump delivered 0.87 of Icp·Δt under the modulator, and the sequence case missed its bound at 12.8% rms (pumptf, tt). The source drain nodes follow out during a pulse and dump that charge into the dummy when the switch opens, and the idle source's node jumps from the dipped dummy to out at the reset overlap. The up source was cut to 96 µm by 0.5 µm, the cascode to 32 µm, the switches to half width and the follower's input devices to 4 µm, and the dummy capacitor doubled to 5.8 pF. The error fell to 5.2% at tt and 7.8% at fast.

### Low-pass of rppd loading out

The equalizer's first low-pass was 0.1 MΩ of rppd with 2.9 pF, which hangs on iprop beside Rp. Above 0.5 MHz it shunts Rp with about a ninth of its conductance, and the current into it was missing from the per-cycle charge at the meter (about 1.5% of gain at fast). The resistor is now 0.6 MΩ of rhigh with 0.5 pF, the same 0.3 µs at a sixth of the load.

### Low-pass taken from the dummy node

Taking the equalizer's input from the dummy node instead of out removes its load on out entirely, and the transfer improved. In the DC bench, though, one source is steered to out for good, the follower has to carry its whole current, the dummy collapses, and the mismatch read 38% at slow. The input stays on out.

### Integral pump with full-width sources

With full-width sources behind one-eighth switches, the integral pump's charge near zero offset was 22% above Icp·Δt and its sequence error was 10.7% rms, because the large drain capacitance met the switches' higher resistance. The integral pump is now the whole circuit scaled to one eighth, and its sequence error is 1.3% at tt.

### Integral pump switch below its replica's width

Halving the NMOS switches of both pumps made the integral pump's 0.5 µm switch only 3.3 times its 0.15 µm replica switch, the kit's least width. Its mismatch went to 6.8% at slow and its zero net charge from +4 to +28 ps (pdgain, tt). The NMOS switches stay at 8 µm and 1 µm.

### Gate loads at the rail

The integral pump's gate loads on the PFD outputs were first the missing seven eighths of its switch widths, with their channels at a rail. They draw more gate charge than switches whose channel sits near out, and the PFD's up to dn skew went to -13 ps at tt and -18 ps at slow (pfd bench). They were resized on the pfd bench for equal edges, which brought both skews within 2 ps at tt and slow.

### Failed measurement printed the previous charge

pdgain printed each offset's charge straight from `meas`, and ngspice keeps a failed measurement's old value, so a failed point printed the previous point's charge (DR-20). Every measurement now starts from an impossible value and is checked, and a failed point stops the run with an error.

## Loop filter

### First-stage pair in triode

The first op-amp had 3 µm wide PMOS loads at 1 µm. At 25 µA they needed 0.79 V of gate drive, so the pair's drains sat at 0.37 to 0.41 V, 0.1 V above the tail, and the DC gain was 35 dB. The loads were widened to 48 µm, which brings their gate drive near 0.54 V and the pair's drains to about 0.65 V.

### Gain short of 60 dB with long NMOS devices

Lengthening the NMOS input pair from 1 to 1.5 µm and the current sources from 2 to 3 µm raised the gain only from 55.8 to 57.7 dB, because the kit's thin-oxide NMOS keeps an output conductance of 0.14 to 0.3 per volt of drain current even at 2 to 4 µm. Each NMOS current source and input device was split into two stacked devices on one gate, the lower one at 1 to 3 µm and the upper one at 0.5 to 1 µm. The gain then reached 61.4 dB at slow and 65.5 dB at fast with the second stage at 150 µA.

### Input noise read from the whole replica

The first noise figure, 38 nV/√Hz at 1 MHz, was the replica's total input noise, and the per-device summary showed that the vcm ladder and buffer of the bias cell made most of it. The testbench now sums only the op-amp's own devices (9 nV/√Hz at tt) and prints the total beside it.

### Phase margin lost when the second stage was reduced

Cutting the second stage from 200 to 100 µA to gain 3 dB dropped the loop's phase margin to 50° at tt. The stage was set to 150 µA, and the nulling resistor was raised from 1.4 to 2.1 kΩ, which gave 61° to 74° over the corners.

### Pump pulses on vcm

Rp-Cp returned to vcm, which is also the integrator's + input, so each 320 µA pulse of the proportional pump kicked vcm, and the op-amp copied the kick onto vint (DR-13). Rp-Cp now return to their own node vcmp (25 pF of MIM), fed from vcm through Rv (500 Ω of rppd), and the op-amp's + input takes vcm through its own 100 kΩ and 20 pF. A first vcmp of 20 pF behind 300 Ω still left v(vcm)/v(iprop) at 0.08, over the 0.05 the review asks, and 10 pF directly on vcm brought it to 0.034 to 0.040 (vcmkick bench, three corners).

### Control vectors lost across plots

A bench computed a figure with `let` and printed it after a later analysis. Each analysis makes a new plot, and the figure's vector stayed behind in the old one, so the echo printed an error instead of a number. Figures that outlive their analysis are now kept as `set` variables or in the const plot (lfac, vcmkick, and the vco bench's power-down figures).

### String test written as a vector test

`if $x eq high` in an ngspice control block compares vectors, not strings, so a branch on a text setting was not taken as written. The bench now branches on a number.

### No circuit drove the preset

The loop filter's vpre pin was a bare port of lifsynth_control and lifsynth_analog, the top had no vpre_sel input, and the bias cell's v_lo and v_hi reached no device. On a chip every band trial, both Kv windows and every hop would have preset vint from an undriven node. The block and loop benches drove vpre from an ideal source through rppd, and the model put the op-amp's output exactly at the tap, so no run showed it. The preset deck, written first on the analog top as it stood, could not be built (too many parameters for lifsynth_analog). The preset selector (doc/analog_top.md) now takes the bias cell's taps onto vpre under vpre_sel, and every bench presets through it.

### Preset too slow through the feedback switch

The first selector, fed from a string of 1.5 kΩ segments, left vint 15.1 mV from v_mid and the v_hi to v_lo span 1.0% short at slow, 52 cycles after each change (preset deck outside signoff, schematic with the extracted pump). Ci's charge returns through the loop filter's feedback switch, which at 1/2 µm had about 6 kΩ at slow, and the preset switch at 4/8 µm added about 1.4 kΩ. Widening the feedback switch alone changed nothing, because the string and the preset switch then set the time constant. With the feedback switch at 8/16 µm, the preset switch at 16/32 µm and 1 kΩ segments the errors fell to 2.1 mV and −0.25%, and the rest of the span error was the 5 Ω of the string's header, removed by shortening its top segment by as much (−0.12%).

## LO buffer

### Supply current in power-down

With en low both inverter chains rest in the same state, and a weak cross-coupled inverter pair between the second stages then fought the second inverters, drawing 355 µA at tt. A header on the pair's pull-up fixed the current, and the pair was later removed (see the next note).

### Cross-coupled latch held the chain at slow

At the slow corner the self-biased inverter swung only 0.3 V, and the cross-coupled pair between the second inverters held its state, so lo_p and lo_n stopped. The cross-coupled pair was removed. The differential duty cycle is set by the two halves' symmetry.

### Starved CML tail at the tank common mode

With the pair's gates at the tank common mode (0.57 V at slow), the tail node sat at 0.07 to 0.11 V and the tail mirror was in triode, so the CML stage swung only 0.26 V a side and the chain did not toggle. The pair was AC-coupled and biased at three quarters of vdd, the CML loads were raised to 1 kΩ, and the first two inverters were made three and two times wider to raise their gain at 1.84 GHz.

### Single-ended duty cycle at 44%

With 40 µm PMOS drivers, lo_p was high for only 44% of a period at tt, because its pull-up was slower than its pull-down into the polyphase load. The driver PMOS was widened to 50 µm, which brings lo_p to 50.5 to 51.4% over the corners.

## Modulator

### FRAC for the 1842 MHz loop channel
FRAC 11937083 gives 104 MHz x (17 + 11937083/2^24) = 1841.996582 MHz, which is 3418 Hz low and far outside the 3.1 Hz channel error. The value for 1842.0 MHz is round((1842/104 - 17) x 2^24) = 11937634, which lands 2.86 Hz low. The testbench now prints this arithmetic and checks the 3.1 Hz bound, and rtl/rtl.mk uses 11937634 for the record and the d_cosim library.

### Icarus sensitivity warning on part selects
Icarus 13 reported "constant selects in always_* processes are not fully supported" for the carry bits taken from the adder sums in always_comb. The adders and the noise cancellation were rewritten as continuous assignments, which Icarus and Verilator both accept without warnings.

### Reset value read as x at time 0
The first testbench check read y and p as x, because reset_n was declared low at time 0 and the asynchronous reset never saw a falling edge. The testbench now starts with reset_n high and pulls it low after 1 ns. The smoke deck does the same with a short high pulse on reset_n, since the Verilated model also needs the edge.

### Verilator rejected -G values on sized parameters
vlnggen stopped with WIDTHTRUNC because -GINT_RATIO=17 arrives as a 32-bit constant and the parameters were declared logic [4:0] and logic [23:0]. The wrapper parameters are now int unsigned and are cast where they enter lifsynth_mash.

### vlnggen wrote a hidden ".so"
vlnggen takes the library name from the first source that ends in ".v". With only .sv sources the name came out empty, so the library was written as build/cosim/.so, and ngspice still exited with status 0. The make rule now deletes any old library, checks that .so exists after the build and renames it to lifsynth_mash_cosim.so.

### Denormals in wrdata output compared as strings
The first cosim check found p stuck at 17. ngspice writes values such as 7.97e-311 on the settled div node, mawk does not take them as numbers and compared them as strings, so every sample looked like a div edge. The check script now adds 0 to every field before comparing.

## Loop model

### Register writes lost in the model

The model first applied several register writes to the Verilated logic without a reference edge for each, and writes were lost. Each write now waits in a queue and goes in on its own reference edge.

### Verilator model hung on destruction

A model of the logic destroyed in a Verilator context of its own hung on the context's scope lock at the end of a run. Every model now shares one context that lives to the end of the process.

### Jitter estimate NaN

The jitter integral runs a power law between neighbouring points of each noise spectrum. Where a measured spectrum jumps between close bins, the power law overflowed and the estimate became NaN. Such a segment is now integrated as a trapezoid.

### Comparison insensitive to loop gain

The model comparison first divided the rms difference by the rms of each trace about its own final value, which the modulator's dither dominates, so a model with 1.5 times the loop gain scored under 20% (DR-2). It now compares the corrected errors, aligned by the logged y, over the rms of the settling run's corrected error in its first 2 µs, and the unit test with Kp × 1.5 scores above 20%.

### Pump node past the rails

The model's pump output nodes had no limit, so with the loop open they ran past the supply. They are now held a margin inside each rail, where the current stops, as the pump's output stages do.

## Measurements

### Lock verdict blamed ratio errors for a lost divider edge

A divider edge removed near the end of a record gave "no lock: ratio error" instead of "slip". The lost edge merges two periods, and with a latency of one the code of the period after it no longer matches either, so the last ratio error came one reference period after the last slip. Ratio errors within a window of the last slip are now put down to the slip.

### Final error is not the static phase error

The first lock test expected final_error_ps to equal the static offset of the synthetic loop (-30 ps) and got -541 ps. S is anchored at the first paired edge, so the corrected error keeps that edge's own quantization phase as a constant. The test now expects the anchored value, and doc/measure.md says that final_error_ps carries this offset.

### Chord error of the edge finder away from mid-rail

An edge-finder test at a threshold of 0.9 V on a 0.6 ± 0.6 V sine, sampled at about 60 points a cycle, missed the exact crossing by up to 1.5 ps. Linear interpolation is exact to third order only at the inflection point, and off it the error grows with the square of the time step. That test now samples at 200 points a cycle, and the records of the benches should cross the threshold near mid-swing where the slope is steepest.

## Closed loop

### Loop bring-up: ngspice crashed on .ic at the behavioural oscillator
The bring-up oscillator drives its tank pins from B sources through 1 Ohm, and the loop deck's start-up `.ic` on lp and ln made ngspice 45 exit with a segmentation fault before printing anything. The kick is now written only when the transistor VCO is in the deck; the behavioural one needs none.

### Loop bring-up: one d_cosim model a process
A Verilog stand-in for the divider next to the modulator crashed ngspice whenever both were d_cosim models: two Verilator libraries, Verilator with Icarus, and two Icarus images ("This VVP simulation has already run and can not be reused") all ended in a segmentation fault. The modulator keeps the one d_cosim slot, and the bring-up loop uses the transistor divider from the start.

### Loop bring-up: phase integrator without a DC path
The behavioural oscillator integrates its phase offset on a capacitor fed by a current source, which left the node without a DC path, and the operating point fell back to gmin stepping. A 1 GOhm resistor across it fixes that and drifts the phase by under a microcycle in a 5 us run.

### Loop deck: no operating point with the p register
The whole analog top found its operating point alone, but not with the five kit flip-flops of the p register and the modulator's bridges in front of the divider: gmin and source stepping failed and ngspice fell back to its transient start, which did not finish in five minutes. The latches and the divider have many stable states and the solver wandered between them. A `.nodeset` of p and of the register inputs at ratio 17 gives the operating point in 20 s.

### Loop deck: the polyphase network has no DC path
The 2 pF coupling capacitors leave the polyphase network floating at DC, so the operating point saw a singular matrix. `rshunt=1e12` gives every node a path that no AC figure notices.

### Loop deck: kit buffers in place of the p register

To save device evaluations the five kit flip-flops of the p register were once replaced by kit buffers fed straight from the modulator's bridges. The closed-loop deck then lost its operating point at tt (gmin stepping and the transient start failed at vint). The register went back, with the `.nodeset` that it needs.

### Lock read with the wrong divider latency

The first closed run was judged with a latency of one divider period between the logged p and the period it sets, and reported 146 ratio errors in 166 cycles. The divider reads p in the same period (latency 0, doc/mmd.md), and the same record then gave no ratio error.

### Closed loop oscillated at 3.1 MHz

The first closed run at tt held frequency lock but oscillated at about 3.1 MHz, with vprop swinging 0.33 to 0.8 V. The detector and pump gain measured with the output held was as designed, and the same loop with an ideal loop filter oscillated too, so neither the filter nor the small-signal gain explained it. The cause was in the proportional pump: its equalizing amplifier compared the replica with out itself, and on the Rp-Cp load each pulse moved out by up to 0.17 V within the cycle, so the pump was a relaxation oscillator on its own (see "Equalizer fed from out within the cycle" under the pump). Its bench held out at a fixed voltage and could not show it. A second cause was the pump current's return through vcm (see "Pump pulses on vcm" under the loop filter). With the equalizer fed from a 0.3 µs low-pass of out and Rp-Cp returned to vcmp, the settling run locks at every corner (doc/loop.md), and the pump transfer bench (pumptf) drives the real filter instead of a held output.

### Fits read before the VCO had settled

The first oscillator fits read the tank 35 to 300 ns after an open start. The varactor gate taps (10 pF behind the ladder) take up the charge that the gates shed when the oscillation starts, with a time constant of about 0.6 µs, and the tail's gate filter holds an offset for longer, so the tank was still moving by 0.16 to 1.4 MHz a microsecond and a fit read from it was off by 1 to 2 MHz from the settled tank. The ten cycles, which start from settled nodes, then missed the fit by 1.1 to 1.9 MHz in every cycle (tracking_errors 10 at every corner). The fit now starts from settled start values of every slow node, found by short runs that move each node's `.ic` by its offset, and the ten cycles start the same way.

### Tuning read before the gate bias had settled

The vco bench first read Kp 4 to 9 ns after the control step, before the varactor gates had settled through their 20 kΩ, and gave 27.9 MHz/V where the settled value was 35.6 MHz/V (tt, DR-17). Every point is now read from a settled state.

### Settling run started 250 ps from one div edge

The settling run first placed its reference 250 ps ahead of one div edge, which the modulator's accumulated quantization moves by up to about a nanosecond from its mean place, so the loop saw a step anywhere between about -0.9 and +1.3 ns and its first ten cycles could not be compared with the ten-cycle run. Both runs now place the reference 250 ps ahead of the mean div phase, from the divider's sequence run alone from the same reset.

### Kick of 0.2 V failed at fast

The ten-cycle run's tank kick of 0.2 V across the coil stopped with a time step too small in the pumps at the fast corner. The kick is 0.1 V, near the coil's final peak current.

### Swing remembers the kick

After a 90 ns open lead-in, the tank started with a 0.1 V kick ran 6.4 MHz below the same tank started with 0.2 V at the same preset (tt), because the swing settles through the tail over some 60 ns and more. Frequencies read from an open start therefore depend on how the tank was started. This is open: no start value tried shortened the swing's own settling, and the ten-cycle run waits it out with its 90 ns open lead-in.

### Bench script edited while it ran

A change to a bench script while a run of it was in progress broke that run, because bash reads a script as it goes. Scripts are no longer edited while a run of them is going.

### Fit's Kp read low over the whole vprop range

The loop bench's oscillator fit gave kp = 32 MHz/V at vcm, while the vco bench and a development copy of the fit deck with a single 0.1 V step of vprop gave 36 to 38 MHz/V (tt). The fit's quadratic in vprop was fitted over ±0.3 V, where higher terms bend it, so the settling run's behavioural oscillator carried too little proportional gain near lock. The fit now steps vprop by ±0.1 V. With the smaller Kp section below, it reads 31.8 MHz/V at tt against the vco bench's 31.2, and its residual fell from 60 to 16 kHz rms.

### Kp section sized on an unsettled reading

The model bench gave bandwidth_high 1.264 MHz at tt and 1.349 MHz at fast, over the 1.2 MHz row. The Kp section had been sized while the vco bench still read Kp a few nanoseconds after the step, and read settled it gave 38.0, 38.8 and 36.5 MHz/V against the 30 MHz/V of the loop values. The section was scaled from 44 to 36 µm with 22.2 µm couplers, from its differential capacitance under the tank's swing (157 and 127 fF/V at vdd/2), and the fixed MIM took the capacitance it gave up. Kp is now 31.2, 31.8 and 30.3 MHz/V, and the model gives bandwidths of 0.881 to 0.964 MHz at slow and 1.047 to 1.146 MHz at fast.

### Model compared from a different start

The first comparison of the model with the settling run scored 180% at tt. The model's first div edge came 250 ps after the reference, while the settling run places its reference 250 ps ahead of the mean div phase, which puts its first edge 719 ps after the reference at this channel, so the two loops settled in opposite directions. The model now starts its first edge as late as the run's (250 ps less the mean quantization phase), which gave 43%.

### Model's vprop referred to vdd/2

With the starts aligned, the model still settled about 30 ps above the run. The model refers vprop to vcm, which its parameter file gave as vdd/2, while the bias cell holds vcm 6.4 mV higher (606.4 mV at tt), and the fit refers its frequencies to vprop0 = vdd/2. The run's oscillator therefore started 0.2 MHz above the model's. The parameter file now takes vcm from the bias deck, and the band's frequencies from the fit carry Kp times the difference, which gave 32% at tt.

### Pump static charge did not explain the rest

After the two corrections above, the settling run at tt still settles to a ref-to-div offset about 35 ps more negative than the model's, and its vprop sits 12 mV under vcm, which is that offset times the proportional pump's current. The charge each pump leaves per cycle with aligned inputs (pdgain at tt: -3.36 fC proportional, +0.14 fC integral) was added to the model as a constant current on a development copy and made the comparison worse (42%), and the pump transfer bench's sequence case leaves the integral pump only -0.1 fC a cycle (fast), about 2 ps. So neither explains the offset, and the change was not kept. The source of the offset in the closed loop is open.


### Lock wait moved the next channel's calibration

Judging lock in the model's cold-start sweep of all channels leaves the shared loop in another state before the next channel, so some Kv counts and with them some trims changed. The Ki-bump unit test's check that the highest fc sits at the bump then failed, because a neighbour channel's trim rose by two codes, more than the bump's 1.3%. The test now looks for the largest rise of fc against the same sweep without the bump and still checks the lowest phase margin at the bump.

### Lock judging made the model four times slower

Waiting for 376 locks took the model's figures at tt from 50 to 187 s of CPU, because every closed-loop step computed a 12 by 12 matrix exponential. A table of exponentials keyed by the exact step and a row-wise matrix product bring it to about 100 s with bit-identical output. A second copy of the exponential on flat arrays, which gained about 13 s more, was taken out again, because it wrote the matrix product and the solver a second time.

### Band table off the range at the crossings

The vco deck misses band_low_edge at slow_bcs (1806.3 MHz) and band_high_edge at fast_wcs (1864.4 MHz) in the crossings run. The MIM corner moves the table by about 5.5%, and the devices, temperature and supply move it the other way by 2 to 2.6%. CI's corners pair the two so that they partly cancel, and at the crossings they add. The fix is a wider band step for about 12% more span, and it is not built.

### CML cell stuck at a small clock at bcs and 85 °C

After en rises, the divider's first cell passes through a state in which its latches swing about 0.3 V and fo0 does not toggle. At slow it leaves that state after about 12 ns, and at slow_bcs it never leaves it with the mmd bench's 0.3 V peak drive. The likely cause is less cross-coupled gain when rppd falls, because I·R stays fixed while gm grows only with the root of the current. With the tank's own least swing there (0.70 V peak) a copy of the deck divides correctly. It is open.

### mmd operating point at -40 °C

The transient operating point of the mmd deck fails at slow_cold, with gmin and source stepping both failing, because the TSPC nodes float on tiny leakage at that temperature. A copy of the deck with `.option rshunt=1e12` converges and divides correctly. The deck itself is not changed yet.

### VCO tail leaks in power-down at fast and hot

powerdown_current is 27.5 µA at fast_hot_low, 24.8 µA of it in the VCO's tail. The tail is off, but its drain sits at 0.74 V behind the pairs, and at ff and 85 °C it leaks about 23 nA/µm. A switch that cuts the core in power-down is the fix. It costs headroom and is not built.

### Figure line split by ngspice's stderr

In the first crossings run a note that ngspice wrote to stderr landed in the middle of lfac's `preset_high_error_mv` line in the combined log, and the error check then read the rest of the line as an error. Every bench script now writes ngspice's stderr to NAME.err beside its log, reads figures from the log alone and applies its failure check to both files.

### A figure read as an ngspice error

The preset deck prints error_mv, and the model bench's failure check, which took any line that starts with "error" for an ngspice error, took that figure for one. Only the model bench's pattern was narrowed at first, and the other bench scripts kept patterns of their own. The check now stands once, as spice_failed in benches/lib/spice_env.sh, which every bench script calls: a line must start with the word error or fatal, and a missing log or stderr file counts as a failed run (tests/benches/spice_failed_test.sh).

### A short record matched the modulator twice

The model's comparison with the 1.0 µs whole transistor run at tt stopped, because the run's 99 divider codes appeared at cycles 10 and 114 of the modulator's first 4096. FRAC at 1842.0 MHz lies within half an LSB of 37/52 of 2^24, so the sequence repeats every 104 cycles for a long time, and a search over 4096 cycles only separates records longer than about 2 µs. The search length is now an option of `lifsynth_model compare` (--search-cycles, 4096 by default), and a run that closes soon after the modulator's reset, as the whole transistor run does about 13 cycles after it, is searched over 64 cycles.

### Rail case held by vprop alone

The first version of the logic bench's case for DR-31 placed the channel 1.5 MHz above the mean frequency of the forced band, measured in a run with the channel 30 MHz away. The loop then held the channel with no slip (0.01 MHz short), with vint at its rail and vprop at 1.03 V. With vint pinned, the proportional path alone is a type-1 loop, and it holds the channel with a static phase offset. In the far run the fast slips had kept vprop off its top for part of every cycle, so its mean frequency was too low a reference. The case now places the channel 1.25 MHz above the frequency at the highest vprop that the pump reaches in that run, and the VCO falls 1.42 MHz short.

### lost set again in the cycle after a start

With the rail flag in, ctrl_tb found lost already set before its extra-edge check. The testbench moves its VCO to the new channel as soon as INT is written, so before a hop the loop sat at a rail for a few cycles. The start cleared lost, but close is registered and stays high for one cycle after the start, and the detector set lost again in that cycle. Any slip in that cycle would have done the same. lost is now held clear whenever the sequencer is not in its closed state.

### Band trials lost their vectors with each run's plot

The first band search with settled trials never settled and, in a second version, counted every trial band as below the target. Three control-language slips caused it. The node vector named target clashed with the deck's `.csparam target`, so every index into it failed. The convergence figure and the trial's frequency were made in the transient's own plot, which `destroy all` removed before they were tested or printed, so the test read nothing. A one-element vector is a scalar in ngspice and cannot be indexed. The node vector is now dc_value, the test runs before the plot is destroyed, and the frequency is kept in a two-element vector of the constants plot. All three left `Error:` lines on ngspice's stderr, which the loop bench's failure check of every deck treats as a failed run.

### Swing settled from the fit's start

The open item of "Swing remembers the kick" is closed for the ten cycles. They now start from the oscillator fit's settled start, in which the tank's common mode, the tail, the tail gate and the coil's orbit current come from short runs of the VCO with its real loads, so the swing is settled from t = 0. With a 20 ns lead-in the tank stayed within 0.6 MHz of the fit in every cycle at tt, where the 90 ns lead-in had been needed before.

### Prediction taken as symmetric

The first unit test of the model's prediction expected a start 250 ps late to give the same change as a start 250 ps early, with the sign turned. The model gave -4 ps and +93 ps over ten cycles closed at modulator cycle 3 (nominal parameters). The raw offsets of the first cycles carry the modulator's accumulated quantization, whose mean over ten cycles is far from zero, so the loop's change is that of the dither alone plus the response to the step. The test now checks that the early and the late changes lie equally far from the dither's own change, and the bench takes the prediction from the model run on the same codes.

### Divider delay's transient start at slow

With the tank's swing and common mode taken from the fit's last short run in place of its transient, the divider delay deck stopped at slow with "Transient op failed, timestep too small" after gmin and source stepping had failed, for a common mode of 0.67637 V. At 0.67656 V the same deck ran, and so did the failing one with gmin at 1e-15, with identical delays. The divider's latches have no single operating point, so the deck now sets gmin to 1e-15. Explicit start states of the divider in that deck would be the proper fix, and they are not built.

### Unequal edges into the detector

The settling run at tt locked with its corrected error 27 ps below the model's over the last 64 cycles of the compared 2 µs, and model_agreement missed at 32.4%. The reference reached the PFD through two sg13g2_buf_4 (18 ps edges) and div through an sg13g2_buf_2 into 23 fF of MIM (62 ps). The kit flip-flop's clock-to-Q grows with its clock edge, so dn fired 23.6 ps after up, read in lock as qdn's rise after qup's less div's after ref at the pins (mean over the last 104 cycles). The integral pump balances at the flip-flop outputs, so the loop held div 36.8 ps ahead of ref at the pins while qdn rose 13.2 ps ahead of qup.

A copy of the settling run with div driven through the reference's own cells (the same 2 µm rppd and two sg13g2_buf_4, no MIM), from the same fit and otherwise as benches/loop.sh made it, cut the skew in lock to 3.2 ps. The pin offset went to -15.4 ps (qdn 12.3 ps ahead of qup), the final corrected error rose from 433.8 to 456.8 ps, 23 ps as the review expected, the model ended 5.5 ps above the run, and model_error_pct fell to 14.95% (rms difference 8.8 ps against 21.5 ps). The fix drives ref through a copy of the divider's output stage with the same load as div (doc/pfd_pump.md), drives div in every transistor run from that stage, and gives the model the skew from benches/pfd_skew.sp (under 1 ps at every corner). The settling runs with the fix gave 17.1, 27.4 and 14.3% at tt, slow and fast, with the model 4.5 ps above, 8.1 ps below and 4.2 ps above the run at the end. Slow still misses the row, with the model 8 to 17 ps below the run through its transient, and nothing else was tried there.

### Bridge edge taken from the next period

The first settling run at slow with the divider's output stage on div gave model_error_pct 24.9%, with the model 10 to 17 ps below the run through the transient. Its open run had printed buffer_delay_s = -9.54 ns. The div edge it found just after probe_from (40.08 ns) came from a bridge edge just before it, and the bridge edge was also looked for from probe_from, so it was the next period's, and the behavioural divider's delay came out at 10.08 ns instead of 0.31 ns. The longer path through the output stage (0.23 ns at slow against about 0.1 ns through the old buffer) made this possible. The bridge edge is now looked for from 1 ns before the div edge, and the deck fails unless it comes before that edge. The run with the right delay gave 27.4% (doc/loop.md), so the first figure was not of the loop as built.

## Rail flag

### High comparator tripped far below its tap

The first rail flag had one stage per comparator, a five-transistor pair followed by an inverter. At tt the high comparator set the flag at 0.811 V for a tap at 0.887 V. At balance its output sits at the PMOS load's diode level, about vdd − 0.45 V, well above the inverter's threshold, and a pair with 0.5 µm devices in this kit has too little gain to cover that gap. Each comparator now has a second stage whose device is twice the load device and whose current source is one tail, so the first stage balances where the second stage is at mid-swing. The high comparator then set the flag at 0.892 V.

### Slow first stage widened the hysteresis

With 2 × 4 µm mirror loads and a second-stage device of twice that, the first stage's output carried about 160 fF of gate at 0.25 µA, and the flag came 4 to 11 mV after the taps. At 11 mV/µs the measured hysteresis was 39 and 34 mV for a tap spacing of 24 mV. The loads were cut to 1 × 2 µm and the ramp slowed to 5 mV/µs, which leaves a lag of about 2 mV.

### Comparison written as a redirect

The bench's edge count first read `let flag = v(vint_rail) > half`. In ngspice's control language `>` is output redirection, so the line wrote the vector to a file named half and the count came out as 10.37. The comparison is now written with `gt`. The first version also looked for a fifth edge with a .meas that was meant to find nothing, and signoff took the failed measurement as a failure of the run, so the edges are now counted from the vector.

### pfd deck stopped at 5 ps and at 1 ps

Run at a coarser step for the model bench, the pfd deck stopped with "timestep too small" at 5 ps at every corner, at 19.615 ns (the second edge of ref and div), and at 1 ps at tt, at 14.81 ns (the first falling edge). Its measurements then failed. At 2, 8 and 10 ps it ran through at every corner, and at 4 ps at tt and fast. The fixed step evidently lands a rounding error short of a breakpoint of the pulse sources there. The model bench runs the deck at 8 ps, and like every block deck its run fails on that message, so a step that trips it cannot pass unseen.

### VCO tail dead after a short power-down

The restart case of the powerdown bench (en low for 3 µs, then high) found the tail current 99.8% to 99.99% below its settled value 10 to 14 µs after en rose again, at every corner. The bypass timer's node discharged only back through its 1 MΩ, so it was still above the NOR's threshold at the next enable, no bypass fired, and the tail gate climbed through 1 MΩ and 100 pF. A minimum NMOS on en_b now empties the timer while en is low, and the case gives 0.58% at tt and 0.17% at slow.

### Restart read from the supply current

The first version of the restart case took the tail current from the VCO's supply. That reading also carries the gate-bias ladder and the timer's NOR, which drew up to about 10 µA while its slow input crossed the threshold at the end of the bypass, and under trap it rang by ±0.2% from one step to the next. The case now reads the tail device's drain current and runs gear, which suits a run without the tank.

### Restart misses at fast by the tail's gate leakage

With the timer reset the restart case still gives 1.27% at fast against 1%. While the bypass is closed the tail gate sits on the diode, and the settled gate sits 1.00 mV below it, which is the tail's gate leakage through the 1 MΩ. The offset decays over the filter's 100 µs after every enable, cold start included. It is open.

### Shorter vco runs saved no measurable CPU

Stopping every run of the vco deck just past the seventh rise that it reads, instead of at 5 ns, cut the deck's transient time points by 15% and its Newton iterations by 11% at tt with identical figures, but whole runs took 5.8 to 5.9 CPU minutes against 5.5 before, within the spread of this shared machine. About 40% of each run is the operating point before the transient, where gmin stepping takes some 600 iterations from a cold start. That part is untouched.

### Restart case missed at fast by the tail's gate leakage

With the timer reset in, the restart case of the powerdown bench still gave 1.27% at fast (0.58% at tt, 0.17% at slow) against 1%, 10 to 14 µs after en rose. The timer was not the cause. The tail devices leak about 1 nA into their gates at fast, which left the settled tail gate 1.0 mV below the diode across the 1 MΩ filter resistor, while the bypass holds the gate on the diode, so the tail ran 1.3% high and the gap closed only over the filter's 100 µs. The resistor was halved to 0.5 MΩ (pole at 3.2 kHz, the bias cell's noise still about 50 dB down at 1 MHz), which halves the offset: 0.27%, 0.08% and 0.59% at tt, slow and fast (`signoff sim signoff/lifsynth.toml powerdown`, schematic).

### Tank above its fit by the control pins' ripple

The first run of the loop bench at fast with the ten cycles started from the fit's settled start met every row, but its tank ran 0.95 to 1.0 MHz above the fit in every cycle (worst_tracking_mhz 0.996 against the 1 MHz of the row), and 0.54 and 0.34 MHz above it at tt and slow. The gates, taps and tail gate started at the top's own values, so the cause lay elsewhere. In the top the varactors draw a current at twice the tank frequency from their channel side into vint and vprop, whose only load at 3.7 GHz is the loop filter's C4 cap, and the pins rippled by 23 and 70 mV peak to peak. The fit deck drove both pins from ideal sources, which shorted the ripple. Two 40 ns runs of the fit's VCO from its settled start at fast, one with ideal pins and one with C4i, C4p and the wire on the pins behind two squares of rppd, ran at 1841.00 and 1842.03 MHz with the same pin means (within 0.5 mV) and the top's ripple. The fit deck now carries those loads, taken from the loop filter and the top (doc/loop.md).

The same lead-in showed a second, smaller fault. vint's mean started 7 mV above the preset, because the varactors' channel charge changes when the tank starts on its orbit and lands on C4i, and it leaked back with about 40 ns, which moved the open tank from 1842.86 to 1842.37 MHz over the first 35 ns. The ten cycles now start vint below the preset by the step found in a 7 ns open run of the whole top (0.3 CPU minutes), and the open tank at fast then stayed within 0.02 MHz over the lead-in. With both fixes and the fit of the next note, worst_tracking_mhz came out at -0.023, 0.011 and -0.041 MHz at tt, slow and fast.

### Pin settling taken for the varactors' lag

With the control pins behind their rppd, the first fit still regressed on the source voltages. The pin's own settling after each step (about 1.5 ns on vint) then went into the lead-lags, which came out at 0.24 and 2.5 ns for vint at fast and 0.20 at slow, where ideal pins had given about 0.9 and 13 ns, and the slow fit stopped with its ratio at the bottom of the range. The fit now regresses on the pins' cycle means and finds the steps and plateaus on the sources, whose voltages carry no ripple. Its lags start at the first cycle's mean, since a pin's value in one row is off by up to half its ripple, which had moved f0 by 0.1 MHz in a unit test. At slow the fit then gave 0.86 and 12.9 ns for vint and 0.91 and 5.0 ns for vprop, with 16 kHz rms.

### Div edge measured before probe_from

The next slow run stopped in the open settling run with "no bridge edge before the div edge at 3.97947E-08 s". The deck had measured the first div edge after probe_from (40 ns) with `meas ... rise=1 from=`, which returned 39.79 ns, while the edge crossed the level at about 40.07 ns, 0.22 ns after its bridge edge at 39.85 ns, as a rerun that wrote both waveforms showed. The deck now counts div edges from the start up to the first one after probe_from, which also gives the edge's index.

### Ten cycles' measurement ran only outside signoff

The first whole CI run after the loop bench was reworked (a fresh clone of f03ac29) gave no loop figure at any corner. The ten cycles had run, but their measurement step read vdd from the corner file that bench_models writes only outside signoff, and under signoff the folder holds none, so awk stopped the bench. Every run of the reworked bench before that had been made outside signoff. The step now takes SIGNOFF_VDD when signoff sets it, as bench_models does. The measurement and the model comparison were repeated by hand on that run's tt folder with signoff's variables set, and gave the same figures as the bench's own steps (worst_tracking_mhz -0.024, model_error_pct 17.78).

### Side decks at a lower priority starved under CI's load

To give the loop bench's critical path more of a core under CI's load, a first change ran the model's block decks and the ten cycles at nice 5. The bench still waited for the block decks before it started the ten cycles and the divider delay, so the side decks stood on the critical path after all. In a whole CI run of d93f28d on a fresh clone (stopped at 41 minutes, when the loop benches had not finished), the fit ended about 20 minutes in, and then the benches waited for block decks that had taken 4 CPU minutes in 14 minutes of wall time (the loop filter's deck at nice 5 beside 11 to 17 processes at nice 0), and the ten cycles started only after them. The priority was taken out. The ten cycles now start beside the fit as soon as its settled start exists, the block decks run one at a time from the band search on, and the bench waits for both only before the steps that read them (doc/loop.md).

### Divider delay run cut short of its fourth edge at slow

To save CPU, the divider delay deck was cut from 70 ns to 48 ns, because its fourth div edge, the last it reads, came at 40.6 ns in the loop bench at tt. A model bench run at slow outside signoff then stopped in that deck: the third div edge came at 43.5 ns and the fourth after the end, because the divider starts about 12 ns later at slow. The deck runs 70 ns again.

### Pump matching set by one-eighth replicas

The equalizer makes the replica's up and down currents equal, so each pump's up/dn mismatch is that of its output sources against their replica copies. With replicas at one eighth and 0.5 µm up sources, 30 kit-mismatch samples at slow (DR-26, reproduced with benches/pumpmm.sp on e03ba56) gave σ 1.32% at vdd/2 for the proportional pump and a worst of 3.35% over vdd/2 ± 0.25 V, against the 1.5% that every sample must meet, and σ 3.5% for the integral pump. Two kit effects dominated: the 2 nm length mismatch, which does not shrink with area (0.4% at 0.5 µm), and the Vt mismatch of 1 µm sinks in weak inversion. The replicas are now full copies, the sinks 2 µm and the up sources 1 µm long, and the row's 30 samples give at most 0.64%.

### Full replica left the equalizer in triode at the top of out's range

The first resized cell had a 128/1 µm up source. Its Vsg put pg lower, and with out at vdd/2 + 0.25 V at slow the NMOS pair's device on pg went into triode, rep settled 27 mV from out, and the up source, near triode itself, turned that into -0.9% of systematic mismatch and a worst sample of 1.73%. A 192 µm up source and a narrow, long NMOS pair (4/1 µm) bring it to -0.43%.

### Full replica rang the equalizing loop

A full-size replica has eight times the transconductance from pg into rep, and pg now carries two 192 µm gates, so the replica loop's crossover came close to the pole at pg. With the first cell's tails a current kick into rep rang, with an undershoot of about 40% of the step in the proportional pump at fast, where the first cell's settled with none. The replica capacitors grew (73 to 100 µm and 26 to 52 µm squares) and the equalizer's tails shrank to a quarter and an eighth of a unit, which leaves one undershoot of about a third of the step at fast.
