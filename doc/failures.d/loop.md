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
