# lifsynth

lifsynth is a fractional-N LC frequency synthesizer IP for the receive LO of a DCS-1800 low-IF transceiver. It covers 1805 to 1880 MHz on the 200 kHz channel grid from a 104 MHz reference, in IHP SG13G2 at 1.2 V. The loop uses a dual-path filter: an op-amp integrator and an Rp-Cp proportional network, each fed by its own charge pump, tune the two halves of a split MOS varactor in a complementary LC oscillator. A multi-modulus divider (8 to 31) closes the loop, and a MASH 1-1-1 modulator sets its ratio every divider cycle. Control logic calibrates the band and the pump gain, detects lock and runs hops.

```
 ref --> PFD --up/dn--> pump I  --> integrator Ci --R4i--> varactor Ki --+
                   \--> pump P  --> Rp || Cp (vcmp) -R4p--> varactor Kp  |  LC VCO, 4-bit bank --> LO buffer --> lo_p, lo_n
  ^                                                                      |  coil (external, pi model)
  |  div                                                                 |
  +---- MMD 8..31: CML 2/3, three CMOS 2/3, range extension <------------+
           ^ p[4:0], register clocked by div
           +---- MASH 1-1-1 (24-bit) in the control logic: registers, sequencer,
                 band search, Kv trim, lock detection, hop rescale
```

The circuits are hand-written SPICE subcircuits in `ip/`, one block a file, and `ip/lifsynth_analog.spice` connects them. The control logic and the modulator are SystemVerilog in `rtl/`. The measurement code of the benches is C++ in `model/measure/`, and the event-driven loop model around the Verilated control logic is C++ in `model/loop/`.

## Results

Every circuit figure comes from the schematic: no block is drawn yet, so none comes from an extracted layout. Every figure in the table comes from the whole `.ci/run` on a fresh clone of commit fac1a90 (doc/run_time.md), in the bench named beside it, and the whole run of 89f5943 gave every row the same value (spec/values.csv of both runs compared). Model figures come from the C++ model with parameters read from the block decks at that corner.

| Row of the specification | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| band_low_edge | at most 1805 MHz | 1729.2 | 1686.6 | 1765.2 | vco bench, schematic |
| band_high_edge | at least 1880 MHz | 1936.9 | 1902.0 | 1962.6 | vco bench, schematic |
| band_overlap | at least 30 % | 74.8 | 71.7 | 77.3 | vco bench, schematic |
| divider_ratios | 0 errors | 0 | 0 | 0 | mmd bench, schematic, all 24 static ratios and 81 changes |
| lo_swing | at least 1000 mV | 1804 | 1602 | 2032 | lobuf bench, schematic |
| powerdown_current | at most 10 µA | 1.02 | 2.77 | 0.23 | powerdown bench, schematic |
| lock_typical, lock | at most 5 µs | 0.4145 | 1.3087 | 0.4241 | loop bench, settling run (transistor reference buffer, detector, pumps, filter and bias; fitted oscillator and divider), schematic |
| lock_cycles_count | 0 | 0 | 0 | 0 | loop bench, ten cycles of the whole loop on transistors, schematic |
| lock_cycles_correction | 0 | 0 (8 cycles judged, -62.9 ps against -68.4 predicted) | 0 (8 cycles judged, -45.0 ps against -56.8 predicted) | 0 (8 cycles judged, -75.5 ps against -80.4 predicted) | the same ten cycles, prediction from the model run from their start |
| lock_cycles_tracking | 0 | 0 (worst -0.02 MHz) | 0 (worst 0.01 MHz) | 0 (worst -0.04 MHz) | the same ten cycles |
| power | at most 90 mW | 12.62 | | | the same ten cycles at tt, analog supply |
| bandwidth_low | at least 0.8 MHz | 0.975 | 0.881 | 1.052 | model bench |
| bandwidth_high | at most 1.2 MHz | 1.060 | 0.954 | 1.151 | model bench |
| phase_margin | at least 50° | 58.8 | 57.3 | 60.1 | model bench |
| jitter | at most 1.5 ps at slow | (1.38 at tt) | 1.31 | (1.62 at fast) | model bench, estimate from simulated sensitivities and device noise, with typed-in VCO noise, edge jitter and pump mismatch (pending) |
| cold_start | at most 50 µs | 44.2 | 44.2 | 44.2 | model bench |
| hop | at most 40 µs | 27.5 | 29.1 | 24.1 | model bench |
| fractional_spur (stretch) | at most −50 dBc | -50.25 | -50.59 | -49.04 (not met) | model bench |
| model_agreement | at most 20 % | 17.8 | 26.4 (not met) | 14.7 | comparison step of the loop bench, model against the settling run (schematic) |
| logic_bench, logic_cases | 0 failures, at least 7 cases | 0 failures in 14 cases | | | logic bench (model around the Verilated logic) |
| reset | 0 unknown bits | 0 | | | Icarus reset test |

CI also plants three deliberate bugs, each in a copy of the project (tests/faults/), and each failed its row in that run: the VCO bank's MSB with twice its weight (band_overlap), the band search keeping its last trial band (logic_bench), and the pump's second mirror with twice its units (jitter at slow, 1.82 ps on the patched copy against 1.31 ps). A fourth patch, tests/faults/vco_vprop_dead.patch, puts the VCO's vprop pin on a dead net and is run by hand outside CI: the loop bench at tt on a patched copy gave correction_sign_errors 1 and tracking_errors 9 (doc/loop.md).

Rows not met, and rows of the specification not built yet (static phase error and reference spur on the extracted pump, the digital flow), are listed with their reasons and figures in `signoff/pending`, which CI prints. The closed loop is described in doc/loop.md, the model in doc/model.md, the control logic in doc/control.md, the rail flag's comparator in doc/railflag.md, and each block in its own note in doc/. doc/design_review.rst lists every fault the design reviews found and the test or run that covers it, and doc/failures.md keeps each design failure with its cause and fix.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and `vlnggen`, Icarus Verilog, Verilator, g++, make, gawk and a python3 with KLayout's `klayout` module (the pump's layout script). benches/plots.sh also needs gnuplot (Debian's gnuplot-nox), which CI does not use. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the loop bench at the typical corner (band search, the oscillator fit, the settling run and ten cycles of the whole loop on transistors side by side, and the comparison with the model; 20.5 minutes of wall time and 44 of CPU in a run of the bench as committed in fac1a90 on an eight-core machine that ran little else, up to four ngspice processes at once):

    make loop

Run the tests (the RTL testbenches and reset test, the d_cosim smoke tests, and the unit tests of the measurement code and the model):

    make -j$(nproc) test

The design benches of the blocks, whose figures no row reads (bias, pfd, pfdskew, pdgain, pumpdc, pumptf, lfac, vcmkick, vco_cap, vco_step, vco_noise, railflag), are kept out of CI and run one at a time with `signoff sim benches/lifsynth_benches.toml BENCH --corner tt` (or slow, fast). `make loop-transistor` runs the whole loop on transistors at tt from the settling run's start, outside CI (hours of CPU, doc/loop.md), and ends with the model's comparison with its record (`bash benches/loop_transistor.sh --compare FIT WORK` repeats that step on a finished run), and `make crossings` runs each block's shortest bench at the four crossings of the ranges that CI's corners leave out, also outside CI (about an hour on two cores, doc/crossings.md). CI (`.ci/run`) installs the Debian packages it uses, runs `make -j$(nproc) test`, draws the charge pump and extracts it (`make extract`: layout/chargepump.py, `signoff extract` and layout/merge_fingers.py, which merges Magic's parallel fingers into devices with m so that the extracted pump simulates as fast as its schematic), signs off the drawn cell with `signoff run signoff/chargepump.toml` (DRC, LVS, extraction, pump_mismatch over 10 kit-mismatch samples, and the layout fault), then runs `signoff run signoff/lifsynth.toml` at every corner on the extracted pump, and prints `signoff/pending`. The figures below predate the drawn pump; no whole CI of the drawn pump has finished yet. The last whole `.ci/run` on a fresh clone measured here, of commit 89f5943 with an empty HOME, ended with SIGNOFF OPEN (every failure on the pending list, every fault failing its row) and exit status 0 in 2683 s on eight cores, under the 60 minutes that CI must stay under. The spec runs took 1959 s and the faults 676 s, and the loop bench 31 to 33 minutes a corner, over the 30 asked (signoff/pending, loop_run_time). The run of fac1a90 before it took 2839 s. doc/run_time.md gives each bench's time at each corner in that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | circuits, one subcircuit a file, and the analog top |
| rtl/ | control logic, modulator and its d_cosim wrapper |
| model/measure/ | measurements of the benches (C++) |
| model/loop/ | loop model around the Verilated control logic (C++) |
| benches/ | ngspice testbenches, the loop bench and the model bench |
| tests/ | unit tests, RTL testbenches, test cases, fault patches |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block notes, design review, failure notes, plots |

The plots in doc/ are generated by `benches/plots.sh`.
