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

Every figure in the table comes from the whole `.ci/run` on a fresh clone of commit f2ad980 (doc/run_time.md), in the bench named beside it. The charge pump is its extracted layout in every bench; every other block is its schematic, and signoff's values.csv therefore calls every figure "schematic". Model figures come from the C++ model with parameters read from the block decks at that corner.

| Row of the specification | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| band_low_edge | at most 1805 MHz | 1729.2 | 1686.6 | 1765.2 | vco bench |
| band_high_edge | at least 1880 MHz | 1936.9 | 1902.0 | 1962.5 | vco bench |
| band_overlap | at least 30 % | 74.8 | 71.7 | 77.4 | vco bench |
| divider_ratios | 0 errors | 0 | 0 | 0 | mmd bench, all 24 static ratios and 81 changes |
| lo_swing | at least 1000 mV | 1804 | 1602 | 2032 | lobuf bench |
| powerdown_current | at most 10 µA | 1.03 | 2.79 | 0.24 | powerdown bench |
| static_phase_error | at most 80 ps at slow, every sample | | 45.5 to 91.1 over 10 samples, 2 over 80 (not met) | | pfdcp bench, extracted pump with the kit's mismatch |
| reference_spur | at most −45 dBc | −88.7 | −90.1 | −84.9 | pump bench, extracted pump |
| lock_typical, lock | at most 5 µs | 1.049 | 2.415 | 1.078 | loop bench, settling run from the v_mid preset (transistor reference buffer, detector, pumps, filter, preset and bias; fitted oscillator and divider) |
| lock_cycles_count | 0 | 0 | 0 | 0 | loop bench, ten cycles of the whole loop on transistors |
| lock_cycles_correction | 0 | 0 (8 cycles judged, −67.0 ps against −69.0 predicted) | 0 (8 cycles judged, −55.3 ps against −57.6 predicted) | 0 (8 cycles judged, −77.7 ps against −80.7 predicted) | the same ten cycles, prediction from the model run from their start |
| lock_cycles_tracking | 0 | 0 (worst −0.03 MHz) | 0 (worst 0.02 MHz) | 0 (worst −0.04 MHz) | the same ten cycles |
| power | at most 90 mW | 13.32 | | | the same ten cycles at tt, analog supply |
| bandwidth_low | at least 0.8 MHz | 0.958 | 0.882 | 1.012 | model bench |
| bandwidth_high | at most 1.2 MHz | 1.060 | 0.955 | 1.175 | model bench |
| phase_margin | at least 50° | 58.6 | 57.1 | 59.4 | model bench |
| jitter | at most 1.5 ps at slow | (1.21 at tt) | 0.97 | (1.39 at fast) | model bench, estimate from simulated sensitivities and device noise |
| cold_start | at most 50 µs | 44.2 | 44.2 | 44.2 | model bench |
| hop | at most 40 µs | 27.9 | 26.2 | 27.2 | model bench |
| fractional_spur (stretch) | at most −50 dBc | −52.8 | −53.5 | −51.2 | model bench |
| model_agreement | at most 20 % | 24.6 (not met) | 25.0 (not met) | 11.9 | comparison step of the loop bench, model against the settling run |
| logic_bench, logic_cases | 0 failures, at least 7 cases | 0 failures in 14 cases | | | logic bench (model around the Verilated logic) |
| reset | 0 unknown bits | 0 | | | Icarus reset test |

Two rows of the project's own hold the integrator's preset through the analog top's selector (doc/analog_top.md): preset_error, at most 5 mV, gave 0.32, 2.09 and 0.49 mV, and preset_span, within ±0.5%, gave −0.04, −0.12 and −0.03% (preset bench). The drawn pump's own sign-off (signoff/chargepump.toml) passed DRC, LVS, extraction, pump_mismatch over 10 kit-mismatch samples at each corner and its layout fault in the same run.

CI also plants three deliberate bugs in the loop's configuration, each in a copy of the project (tests/faults/), and each failed its row in that run: the VCO bank's MSB with twice its weight (band_overlap), the band search keeping its last trial band (logic_bench), and the pump's second mirror with twice its units (jitter at slow, 1.5008 ps on the patched copy against 1.5, a margin that signoff/pending records). A fourth patch, tests/faults/vco_vprop_dead.patch, puts the VCO's vprop pin on a dead net and is run by hand outside CI: the loop bench at tt on a patched copy gave correction_sign_errors 1 and tracking_errors 9 (doc/loop.md, a run made before the preset selector).

Rows not met, and rows of the specification not built yet (the drawn detector, the digital flow), are listed with their reasons and figures in `signoff/pending`, which CI prints. The closed loop is described in doc/loop.md, the model in doc/model.md, the control logic in doc/control.md, the analog top's ports and preset in doc/analog_top.md, the rail flag's comparator in doc/railflag.md, and each block in its own note in doc/. doc/design_review.rst lists every fault the design reviews found and the test or run that covers it, and doc/failures.md keeps each design failure with its cause and fix.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its XSPICE code models and `vlnggen`, Icarus Verilog, Verilator, g++, make, gawk and a python3 with KLayout's `klayout` module (the pump's layout script). benches/plots.sh also needs gnuplot (Debian's gnuplot-nox), which CI does not use. It also needs `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the loop bench at the typical corner (band search, the oscillator fit, the settling run and ten cycles of the whole loop on transistors side by side, and the comparison with the model; 11.2 minutes of wall time in a run at tt outside signoff on an eight-core machine that shared its cores with other ngspice work, up to four ngspice processes at once):

    make loop

Run the tests (the RTL testbenches and reset test, the d_cosim smoke tests, the unit tests of the measurement code and the model, and the test of the bench scripts' ngspice log check):

    make -j$(nproc) test

The design benches of the blocks, whose figures no row reads (bias, pfd, pfdskew, pdgain, pumpdc, pumptf, lfac, vcmkick, vco_cap, vco_step, vco_noise, railflag), are kept out of CI and run one at a time with `signoff sim benches/lifsynth_benches.toml BENCH --corner tt` (or slow, fast). `make loop-transistor` runs the whole loop on transistors at tt from the settling run's start, outside CI (hours of CPU, doc/loop.md), and ends with the model's comparison with its record (`bash benches/loop_transistor.sh --compare FIT WORK` repeats that step on a finished run), and `make crossings` runs each block's shortest bench at the four crossings of the ranges that CI's corners leave out, also outside CI (about an hour on two cores, doc/crossings.md). CI (`.ci/run`) installs the Debian packages it uses, runs `make -j$(nproc) test`, draws the charge pump and extracts it (`make extract`: layout/chargepump.py, `signoff extract` and layout/merge_fingers.py, which merges Magic's parallel fingers into devices with m so that the extracted pump simulates as fast as its schematic), signs off the drawn cell with `signoff run signoff/chargepump.toml` (DRC, LVS, extraction, pump_mismatch over 10 kit-mismatch samples at each corner, and the layout fault), then runs `signoff run signoff/lifsynth.toml` at every corner on the extracted pump, and prints `signoff/pending`. Whole `.ci/run`s on fresh clones, with an empty HOME and only PATH and PDK_ROOT set, on eight cores: f2ad980 took 1623 s and 182 minutes of user CPU, with the loop bench at 19.3 to 19.6 minutes a corner, and ended with SIGNOFF FAIL and exit status 1, because the pump fault, now caught, still had a pending row; that row was replaced by one that records the fault's narrow margin. The runs of 529134f, 82f9526, 8fd62f7 and bf9fa62 gave every row the same value and ended with SIGNOFF OPEN and exit status 0, in 1618 s (183.5 minutes of user CPU), 1523 s (171), 1915 s (214.7) and 1650 s (188.0). In the run of 8fd62f7 the loop and model benches' own CPU figures were 4 to 37 % above those of f2ad980 for the same decks, so the machine ran slower that day, and that run alone went over 30 minutes. doc/run_time.md gives each bench's time at each corner in the run of f2ad980.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | circuits, one subcircuit a file, and the analog top |
| rtl/ | control logic, modulator and its d_cosim wrapper |
| model/measure/ | measurements of the benches (C++) |
| model/loop/ | loop model around the Verilated control logic (C++) |
| benches/ | ngspice testbenches, the loop bench and the model bench |
| tests/ | unit tests, RTL testbenches, the bench scripts' log check test, test cases, fault patches |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block notes, design review, failure notes, plots |

The plots in doc/ are generated by `benches/plots.sh`.
