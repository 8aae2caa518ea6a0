# lifsynth

lifsynth is a fractional-N LC frequency synthesizer IP for the receive LO of a DCS-1800 low-IF transceiver. It covers 1805 to 1880 MHz on the 200 kHz channel grid from a 104 MHz reference, in IHP SG13G2 at 1.2 V. The loop uses a dual-path filter: an op-amp integrator and an Rp-Cp proportional network, each fed by its own charge pump, tune the two halves of a split MOS varactor in a complementary LC oscillator. A multi-modulus divider (8 to 31) closes the loop, and a MASH 1-1-1 modulator sets its ratio every divider cycle.

```
 ref --> PFD --up/dn--> pump I  --> integrator Ci --R4i--> varactor Ki --+
                   \--> pump BI --> Rp || Cp ----R4p-----> varactor Kp  |  LC VCO, 4-bit bank --> LO buffer --> lo_p, lo_n
  ^                                                                     |  coil (external, pi model)
  |  div                                                                |
  +---- MMD 8..31: CML 2/3, three CMOS 2/3, range extension <-----------+
           ^ p[4:0], register clocked by div
           +---- MASH 1-1-1 (24-bit), clocked by div
```

The circuits are hand-written SPICE subcircuits in `ip/`, one block a file. `ip/lifsynth_analog.spice` connects them. The modulator is SystemVerilog in `rtl/`, and the measurement code of the benches is C++ in `model/measure/`. The control logic (sequencer, band search, pump trim, lock detection, registers) and the C++ loop model are not built yet.

## Results

Every figure comes from the schematic (no block is drawn yet) and names the bench and corner that made it. The block benches were run with `signoff sim` while the blocks were designed; the rows are judged again by every CI run.

| Row of the specification | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| band_low_edge | at most 1805 MHz | 1736.9 | 1695.2 | 1766.6 | vco bench |
| band_high_edge | at least 1880 MHz | 1940.1 | 1913.4 | 1961.4 | vco bench |
| band_overlap | at least 30 % | 73.6 | 72.2 | 76.6 | vco bench |
| divider_ratios | 0 errors | 0 of 156 periods | not run in full | not run in full | mmd bench (tt, before the start-up periods were added) |
| lo_swing | at least 1000 mV | 1804 | 1602 | 2032 | lobuf bench |
| powerdown_current | at most 10 µA | 48.97 (unmet) | | | powerdown bench |
| lock_typical | at most 5 µs | not locked (unmet) | | | loop bench, 1.6 µs development run |
| power | at most 90 mW | 12.2 | | | loop bench, 1.6 µs development run |

The static phase error and reference spur rows need the drawn pump, the loop-model rows need the C++ model, and the logic rows need the control logic; none of these is built. doc/loop.md describes the closed-loop run, and doc/ holds a note for each block.

Figures that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and `vlnggen`, Icarus Verilog, Verilator, g++ and make. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the closed loop on transistors at the typical corner:

    make loop

Run the tests (the modulator's self-checking bench, its d_cosim smoke test, and the unit tests of the measurement code):

    make test

CI (`.ci/run`) installs the Debian packages it uses, runs `make test`, then `signoff run signoff/lifsynth.toml` at every corner, and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | circuits, one subcircuit a file, and the analog top |
| rtl/ | modulator RTL and its d_cosim wrapper |
| model/measure/ | lock and divider-ratio measurements (C++) |
| benches/ | ngspice testbenches and the closed-loop script |
| tests/ | unit tests, test cases, fault patches |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block notes, design review, failure notes, plots |
