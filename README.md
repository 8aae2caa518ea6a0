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

Every circuit figure comes from the schematic: no block is drawn yet, so none comes from an extracted layout. Each names the bench and the run that made it. Block benches were run with `signoff sim` at each corner while the blocks were designed, the loop bench with `make loop` (and its equivalent at slow and fast, `benches/loop.sh` with LIFSYNTH_CORNER), the model bench with `benches/model.sh` and LIFSYNTH_CORNER, and every CI run judges all rows again. The rows that the VCO's Kp section moves (band edges and overlap, the loop and the model) come from runs with the section as committed. Model figures come from the C++ model with parameters read from the block decks at that corner.

| Row of the specification | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| band_low_edge | at most 1805 MHz | 1729.3 | 1686.6 | 1765.6 | vco deck (tt: vco bench; slow, fast: model bench), schematic |
| band_high_edge | at least 1880 MHz | 1937.1 | 1902.1 | 1963.4 | vco deck (tt: vco bench; slow, fast: model bench), schematic |
| band_overlap | at least 30 % | 74.8 | 71.8 | 77.3 | vco deck (tt: vco bench; slow, fast: model bench), schematic |
| divider_ratios | 0 errors | 0 in 117 periods | 0 in 116 periods | 0 in 118 periods | mmd bench, schematic, all 24 static ratios and 81 changes |
| lo_swing | at least 1000 mV | 1804 | 1602 | 2032 | lobuf bench, schematic |
| powerdown_current | at most 10 µA | 1.02 | 2.77 | 0.24 | powerdown bench, schematic |
| lock_typical, lock | at most 5 µs | 0.43 | 1.25 | 0.66 | loop bench (`make loop` and benches/loop.sh outside signoff), settling run (transistor detector, pumps, filter and bias; fitted oscillator and divider), schematic |
| lock_cycles_count | 0 | 0 | 0 | 0 | the same runs, ten cycles of the whole transistor loop, schematic |
| lock_cycles_correction | 0 | 0 | 0 | 0 | the same ten cycles |
| lock_cycles_tracking | 0 | 0 (worst 0.39 MHz) | 0 (worst 0.30 MHz) | 0 (worst 0.59 MHz) | the same ten cycles |
| power | at most 90 mW | 12.66 | | | the same ten cycles at tt, analog supply |
| bandwidth_low | at least 0.8 MHz | 0.972 | 0.881 | 1.047 | model bench |
| bandwidth_high | at most 1.2 MHz | 1.062 | 0.964 | 1.146 | model bench |
| phase_margin | at least 50° | 58.8 | 57.3 | 60.0 | model bench |
| jitter | at most 1.5 ps at slow | (1.34 at tt) | 1.33 | (1.55 at fast) | model bench, estimate from simulated sensitivities and device noise |
| cold_start | at most 50 µs | 44.2 | 44.2 | 44.2 | model bench |
| hop | at most 40 µs | 26.3 | 29.7 | 25.9 | model bench |
| fractional_spur (stretch) | at most −50 dBc | −50.3 | −50.6 | −49.2 (not met) | model bench |
| model_agreement | at most 20 % | 32.4 (not met) | 43.7 (not met) | 24.9 (not met) | comparison step of the loop bench on the same settling runs (slow and fast recomputed after a failed first pass), model against schematic; the same model against the whole transistor run at tt over its 1.0 µs record: 13.5 % (doc/loop.md) |
| logic_bench, logic_cases | 0 failures, at least 7 cases | 0 failures in 10 cases | | | logic bench (model around the Verilated logic) |
| reset | 0 unknown bits | 0 | | | Icarus reset test |

CI also plants three deliberate bugs, each in a copy of the project (tests/faults/), and each must fail its row: the VCO bank's MSB with twice its weight (band_overlap), the band search keeping its last trial band (logic_bench), and the pump's second mirror with twice its units (jitter at slow, 1.83 ps in a model bench run on a patched copy against 1.33 ps unpatched).

Rows not met, and rows of the specification not built yet (static phase error and reference spur on the extracted pump, the digital flow), are listed with their reasons and figures in `signoff/pending`, which CI prints. The closed loop is described in doc/loop.md, the model in doc/model.md, the control logic in doc/control.md, and each block in its own note in doc/. doc/design_review.rst lists every fault the design reviews found and the test or run that covers it, and doc/failures.md keeps each design failure with its cause and fix.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and `vlnggen`, Icarus Verilog, Verilator, g++ and make. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the loop bench at the typical corner (the oscillator fit, the settling run, ten cycles of the whole loop on transistors and the comparison with the model; about 60 CPU minutes):

    make loop

Run the tests (the RTL testbenches and reset test, the d_cosim smoke tests, and the unit tests of the measurement code and the model):

    make -j$(nproc) test

The design benches of the blocks, whose figures no row reads (bias, pfd, pdgain, pumpdc, pumptf, lfac, vcmkick, vco_cap, vco_step, vco_noise), are kept out of CI and run one at a time with `signoff sim benches/lifsynth_benches.toml BENCH --corner tt` (or slow, fast). `make loop-transistor` runs the whole loop on transistors at tt from the settling run's start, outside CI (hours of CPU, doc/loop.md), and ends with the model's comparison with its record (`bash benches/loop_transistor.sh --compare FIT WORK` repeats that step on a finished run), and `make crossings` runs each block's shortest bench at the four crossings of the ranges that CI's corners leave out, also outside CI (about an hour on two cores, doc/crossings.md). CI (`.ci/run`) installs the Debian packages it uses, runs `make -j$(nproc) test`, then `signoff run signoff/lifsynth.toml` at every corner, and prints `signoff/pending`. The last whole `.ci/run` on a fresh clone measured here, of commit b7fff04 with an empty HOME, ended with SIGNOFF OPEN (every failure on the pending list, every fault failing its row) and exit status 0 in 6476 s on eight cores, against the 30 minutes aimed at and CI's limit of 120 minutes. The spec runs took 4972 s and the faults 1224 s. The loop bench took 58 to 61 minutes a corner and started 16 to 22 minutes into the spec runs, once the vco, mmd and model benches had freed their workers. doc/run_time.md gives each bench's time at each corner in that run.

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
