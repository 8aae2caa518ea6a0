# Control logic

rtl/lifsynth_ctrl.sv is the synthesizer's digital part. It holds the register block, the sequencer that brings the loop up, the band search, the pump-current trim, lock and loss-of-lock detection and the MASH modulator (rtl/lifsynth_mash.sv). It runs on two clocks. The reference domain (104 MHz) holds everything except the modulator, a Gray-coded divider cycle counter and the ratio register that feeds them, which run on the divider output. The reference domain never reads the VCO directly. It measures frequency by sampling the divider's Gray count, so the only paths between the domains are that count, going one way, and the ratio, going the other.

The submodules each have their own file in rtl/, and rtl/lifsynth_ctrl.f lists the sources in compile order for Icarus, Verilator and Yosys.

| Module | Clock | Function |
|---|---|---|
| lifsynth_ctrl | ref_clk | registers, sequencer, frequency counter, outputs |
| lifsynth_div_domain | div_clk | reset synchroniser, ratio hand-over, MASH, Gray counter |
| lifsynth_gray_counter | div_clk | 4-bit cycle counter with a registered Gray output |
| lifsynth_sync | either edge | flip-flop synchroniser with asynchronous reset |
| lifsynth_lock_detect | ref_clk | divider step per cycle, slips, locked, lost |
| lifsynth_band_search | ref_clk | binary search with the nearer-band choice |
| lifsynth_trim | ref_clk | trim code from the Kv counts, hop rescale |
| lifsynth_log2 | ref_clk | base-2 logarithm, one step a cycle |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | in | | 104 MHz reference, 50 ± 15% duty |
| rst_n | in | async | reset, active low, released through a two-flop synchroniser in each domain |
| div_clk | in | | divider output, one rising edge per divider cycle |
| vint_rail | in | async | high while vint lies below 0.26·vdd or above 0.74·vdd (railflag cell), through a two-flop synchroniser |
| addr[2:0], write, wdata[31:0] | in | ref | register port, written on the rising edge when write is high |
| rdata[31:0] | out | ref | register at addr, combinational |
| en | out | ref | analog enable |
| close | out | ref | PFD enable, loop closed |
| hold | out | ref | loop filter preset |
| vpre_sel[1:0] | out | ref | preset tap, to the analog top's vpre_sel1 and vpre_sel0: 0 v_mid, 1 v_lo, 2 v_hi (the top also takes 3 as v_mid) |
| band[3:0] | out | ref | VCO band |
| trimp[5:0], trimi[5:0] | out | ref | trim codes of the proportional and integral pumps (the same code) |
| p[4:0] | out | div | divider ratio, from a register clocked by div_clk. p must settle at the divider's pins no later than 0.55 ns after div rises at the analog top's pin, at every corner; the p register's clock tree and wiring must keep within it (doc/mmd.md, Output and load window) |
| locked, lost, cal_done, cal_fail | out | ref | status |

The C++ model wraps this port list. vint_rail comes from the window comparator on vint in the analog top (ip/railflag.spice, doc/railflag.md). The model computes the flag from its own vint at the comparator's set points and leaves out its hysteresis.

## Registers

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0 | CTRL | [1:0] mode, [2] start | 0 | read/write, start reads 0 | mode 0 power-down, 1 integer, 2 fractional. Writing start = 1 with mode 1 or 2 starts the sequence. Writing mode 3 powers down and sets cfg_err. |
| 1 | INT | [4:0] | 17 | read/write | integer part of N, 8 to 31 in integer mode and 11 to 27 in fractional mode, so that p stays within the divider's range. A start with INT outside this range powers down and sets cfg_err. |
| 2 | FRAC | [23:0] | 0 | read/write | fractional part of N in units of 2^-24, ignored in integer mode |
| 3 | SETTLE | [10:0] | 1150 | read/write | wait after loop closure before lock may be declared, in reference cycles |
| 4 | STATUS | [0] locked, [1] lost, [2] cal_done, [3] cal_fail, [7:4] band, [13:8] trim, [14] cfg_err | | read only | flags and the band and trim codes on the outputs |
| 5 | FORCE | see below | 0 | read/write | test overrides |
| 6 | KV | [10:0] count at v_lo, [26:16] count at v_hi | 0 | read only | the last Kv counts |
| 7 | | | | | reads 0 |

SETTLE has 11 bits, because 1150 does not fit in 10. INT and FRAC are taken when start is written, so they can be changed at any time without disturbing a running loop.

The modulator adds −3 to +4 to INT in fractional mode and nothing in integer mode, and the divider takes 8 to 31. A start whose INT would leave that range (for example INT 10 in fractional mode, where p could reach 7, or INT 28, where it could reach 32 and wrap to 0 in five bits) is refused. The same applies to any write of mode 3, with or without start. The logic then acts as for a power-down write and sets cfg_err. The ratio registers keep the last accepted channel, so the divider is never handed the bad one. cfg_err is cleared by the next accepted start or by a mode 0 write.

| FORCE bits | Meaning |
|---|---|
| [3:0], [4] | band value, band override on |
| [10:5], [11] | trim value for both pumps, trim override on |
| [12], [13], [14], [16:15], [17] | en, close, hold and vpre_sel values, override of all four on |

With the band forced, the sequencer skips the band search and does not judge reach, so that a bench can close the loop on a band of its choice. The Kv windows and the trim still run. The trim and analog overrides act on the outputs only.

## Sequence

A start from power-down, from a failure or from a calibration that has not measured Kv yet is a cold start. A start once Kv has been measured (while the loop runs, during a hop, or in the trim phase of a cold start) is a hop. Power-down (a CTRL write with mode 0, or a refused start) takes effect on the next cycle and drops every analog control.

| Phase | Cycles | Time | en | hold | vpre_sel | close | p | band |
|---|---|---|---|---|---|---|---|---|
| power-down | | | 0 | 0 | v_mid | 0 | held | held |
| bias and VCO start | 312 | 3.0 µs | 1 | 1 | v_mid | 0 | 8 | 8 |
| band trial, four times | 4 × (52 + 416) | 18.0 µs | 1 | 1 | v_mid | 0 | 8 | trial |
| Kv at v_lo | 52 + 520 | 5.5 µs | 1 | 1 | v_lo | 0 | 8 | chosen |
| Kv at v_hi | 52 + 520 | 5.5 µs | 1 | 1 | v_hi | 0 | 8 | chosen |
| trim and preset | 52 | 0.5 µs | 1 | 1 | v_mid | 0 | channel | chosen |
| closed, settle wait and lock | SETTLE + 64 | 11.7 µs | 1 | 0 | v_mid | 1 | channel | chosen |

Each counting window follows 52 cycles (0.5 µs) of settling after a change of band or tap. The trim phase lets the ratio reach the divider and the filter return to v_mid before the loop closes, and the trim arithmetic runs inside it (about 25 cycles). close and hold change on the same edge. cal_done rises when the loop closes.

A cold start therefore calibrates in 3380 cycles (32.5 µs) and locks 1215 cycles after closure, 44.2 µs after the start in the sequence testbench. The 43 µs in the architecture's Control logic section leave out the 0.5 µs preset before closure and the 64 cycles after the settle wait. A hop opens the loop, presets v_mid, runs the four band trials and the trim phase and closes again 1924 cycles (18.5 µs) after the start. It locks 30.2 µs after the start. The specification's limits are 50 µs for a cold start and 40 µs for a full-band hop, both judged on the model.

When the chosen band cannot reach the channel, or the Kv counts do not rise from v_lo to v_hi, cal_fail is set and the logic stays with en and hold high at v_mid. The loop is never closed, so locked cannot assert. The next start is a cold start.

## Counting the VCO

The divider domain counts its cycles in a 4-bit counter whose Gray code is registered, so only one bit changes per divider edge. The reference domain samples that code on the falling reference edge through two flip-flops (lifsynth_sync with FALLING set), converts it to binary on the rising edge and takes the step since the previous cycle. At ratio 8 and 1.2 times the top of the band the divider runs at 282 MHz, which is less than three cycles per reference cycle, so four bits never wrap between samples.

A window of W reference cycles adds W consecutive steps. The result is the number of divider edges between two sampling instants exactly W periods apart, so it is the count from the last divider edge before the first sample to the last divider edge before the second, and it differs from f·W·T_ref/8 by less than one. That is the aligned window that DR-10 asks for, in the form of a sampled count, and the sequence testbench finds every window within 0.25 counts of f·T.

## Band search

At ratio 8 a window of 416 cycles (4 µs) holds 52·N divider cycles for a VCO at N times the reference, and a window of 520 cycles (5 µs) holds 65·N. The targets are computed from the channel taken at start, with eight fractional bits.

For 1842.0 MHz, INT = 17 and FRAC = 11937634, so N = 17.711538 and the band target is 921.00 counts (the Kv target 1151.25). One count of the band window is 2 MHz at the VCO, and a band step of 10 MHz is about 5 counts.

The search starts at band 8 and keeps a trial bit when the trial count is at or below the target. After four trials the result r is the highest band that counts at or below the target, and r + 1 is always among the trials, because it is the trial that was rejected at the lowest zero bit of r. Every trial count is kept, and the logic picks r or r + 1, whichever count is nearer the target (r on a tie). For example, suppose band 6 counts 910 and band 7 counts 915. A channel with target 914.75, which is 0.95 of a step above band 6, ends the search at r = 6, and the nearer-band rule takes band 7, 0.25 counts away. Two edge cases need their own rule. If every trial counts above the target, band 0 was never counted, and its count is taken as one step below band 1 from the trials of bands 1 and 2. If every trial is kept, band 15 is taken.

Reach is judged after the Kv windows. The channel's Kv target must lie between the counts at v_lo and v_hi of the chosen band, otherwise the calibration fails. A hop has no new Kv counts, so it places the stored span symmetrically around the band's own count, scaled by 1.25 to the 5 µs window, and needs the target within half the span of it. The taps are 0.3 and 0.9 V, inside the 0.25 to 0.95 V that vint can reach, so the test is conservative by 0.05 V at each end.

## Pump trim

The Kv windows count the chosen band at v_lo and v_hi with vprop held at vcm, so the span between the two counts is Ki times 0.6 V times 0.625 µs (5 µs at ratio 8), that is 0.375 counts per MHz/V. The trim is exponential, code 32 is the nominal current and one step is 2^(1/32), 2.2%. To hold Ki·Icp at its target, the current must scale with target/span, so

level = 32 · log2(KV_TARGET / (count_high − count_low)),  code = 32 + round(level), held to 0 to 63,

and both pumps get the same code. KV_TARGET is a parameter of lifsynth_trim in sixteenths of a count, 390 (24.375 counts, 65 MHz/V over 0.6 V). A span of 23 counts (61 MHz/V) gives level 2.68 and code 35. One count of span is about 4% at 65 MHz/V, or 1.9 trim steps, which is the resolution DR-10 accepts.

Note that the span measures the secant of the tuning curve from 0.3 to 0.9 V, while the loop is designed for the local Ki at its operating point. At tt the vco bench gives about 61 MHz/V over 0.25 to 0.95 V in band 8 against 69 MHz/V at v_mid (doc/vco.md), so KV_TARGET should carry that ratio. It has not been refitted, because the ratio should come from the model's tuning tables.

The logarithms come from lifsynth_log2 by multiplicative normalisation. The input is shifted to a mantissa in [1, 2). Step k multiplies it by 1 + 2^-k (a shift and an add) while the product stays below 2 and adds log2(1 + 2^-k) from a table of twenty constants. The result is the exponent plus one minus that sum, with 16 fractional bits, and it is within 1e-5 of the exact value over the 29-bit input range (trim testbench). A log takes 22 cycles. The logs of KV_TARGET and of N are taken while the first Kv window runs, so the trim phase only waits for the log of the span.

## Hops

The VCO gain of an LC tank goes as f³, so a hop keeps the measured Kv and sets Icp_new = Icp_cal·(f_cal/f_new)³. In trim steps that is

level = level_cal + 96 · log2(N_cal / N_new).

level_cal is the unrounded level of the last Kv measurement and log2(N_cal) is kept beside it. Every hop computes its code from these two alone and never from the previous hop's rounded code, so a scan in single channels cannot ratchet the trim (R2-1). For example, a calibration at 1842.0 MHz with a span of 26 counts gives level −2.98 and code 29. A hop to 1879.8 MHz adds 96·log2(17.711538/18.075) = −2.81, so level −5.79 and code 26. A hop up lowers Icp. A full-band hop moves the trim by 5.6 steps.

## Lock detection

While the loop is closed, the step of the sampled divider count is exactly one per reference cycle. Any other step means that the difference between the reference and divider counts has changed, and that is a slip. Sampling on the falling edge keeps the sample 4.8 ns away from the edges that the loop aligns, so the modulator's ±1.1 ns on the divider edge never changes the sample (DR-6). With a duty cycle of 35% the margin is still 2.3 ns.

lifsynth_lock_detect counts the cycles since closure and the clean cycles since the last slip or rail. locked asserts once the settle wait and 64 further cycles have passed and no slip has occurred in the last 500 cycles of the wait or since (DR-7, R2-3). With the default SETTLE of 1150 that needs 564 clean cycles, and with SETTLE below 500 the whole wait must be clean. A slip while locked drops locked and sets lost. A slip after the settle wait also sets lost when locked never rose, so a loop that fails to lock shows it rather than leaving locked low with nothing else to read. lost stays set until the next start or power-down, and it is held clear while the sequencer has the loop open, because close stays high for a cycle after a start. locked may assert again after another 564 clean cycles. locked and lost follow a slip by at most three reference cycles (two falling edges to pass the synchroniser and the rising edge that acts on it).

A loop that runs off frequency slips once every 104 MHz·N/Δf reference cycles. Up to about 3.3 MHz of VCO error at N = 17.7 the slips come more than 564 cycles apart, so the slip count alone would show locked between two slips (DR-31). Such an error can only persist with vint at a rail, since the integrator would otherwise remove it. The rail flag covers that case. vint_rail is high while vint lies below 0.26·vdd or above 0.74·vdd (0.31 V and 0.89 V at 1.2 V), 50 to 80 mV inside the 0.25 V to vdd − 0.25 V range that the op-amp can drive, and it clears about 27 mV further in (doc/railflag.md). It is asynchronous, so it passes a two-flop synchroniser on the rising reference edge. While the synchronised flag is high and the loop is closed, every cycle counts as a slip. locked is held low, the clean count restarts, and lost is set under the same rule as for a slip. After the flag falls, locked needs another 564 clean cycles. The flag is ignored while the loop is open, where the presets at v_lo and v_hi may sit near the thresholds.

The thresholds sit inside the range, so that a comparator offset of a few tens of millivolts still sees a pinned vint, and far enough from where vint settles. The figures below were taken with set points of 0.30 V and vdd − 0.30 V, before the comparator was drawn up with ladder taps at 0.26·vdd and 0.74·vdd, which lie 6 to 27 mV further in over the corners. `lifsynth_model figures` prints the settled vint of every channel with the band that the logic chose, after cold starts and after hops, and the smallest distance to a threshold (rail_clearance_mv). On the vco bench's tuning tables (schematic, `signoff sim` at each corner, with the nominal parameter file's other values) every channel settles with vint between 0.501 and 0.700 V at tt, 0.453 and 0.663 V at slow and 0.538 and 0.729 V at fast, which leaves 200, 153 and 231 mV to the nearest threshold. At the crossings the vint of 1842 MHz ranges from 0.513 to 0.757 V (doc/crossings.md). No channel failed to lock in those sweeps.

Note that a VCO short at the rail of vint does not always slip. vprop can still hold a channel up to about 13 MHz above what vint alone reaches (nominal set), because the proportional path then acts as a type-1 loop with a static phase offset of up to about 1.1 ns. The rail flag keeps locked low in that state as well.

## Divider domain and clock crossings

The reference domain keeps the ratio for the divider (INT, FRAC, fractional) in registers that change only when the phase changes between calibration and the channel, and flips a toggle with each change. The divider domain synchronises the toggle in two flip-flops and loads all 30 bits at once when it differs from the last one taken, which is two divider cycles after the bits settled. The modulator then runs from the loaded copy, so p never sees a mixture of old and new bits. The divider domain's reset is released through its own two-flop synchroniser, so with div_clk stopped it stays in reset and p rests at 8.

The flow needs these constraints and exceptions, which are not written yet:

| Path | Constraint |
|---|---|
| div at the analog top's pin to p[4:0] at the divider's pins | p must settle no later than 0.55 ns after div rises, at every corner; the p register's clock tree and wiring must keep within it |
| ratio registers to the divider domain's copy | max delay of one divider period at ratio 8 (3.5 ns) |
| Gray register to the first falling-edge sampler | max delay well under one divider period, so that only one bit is in flight |
| toggle, reset and vint_rail into their synchronisers | asynchronous |
| falling-edge sampler to the rising-edge slip logic | half a reference cycle (3.4 ns at 35% duty), a real path |

The divider domain must be timed at 282 MHz, the ratio-8 calibration rate. The MASH's three cascaded 24-bit adders are then its longest path, although the accumulators are held cleared during calibration. If that path misses, the flow can time the modulator at the fractional rate in a mode of its own.

Yosys (generic cells, `make ctrl-synth`) gives 5403 cells for the whole block, flattened, with 642 flip-flops. The divider domain on its own is 641 cells (122 flip-flops), and the reference domain is the rest, about 4760 cells, of which the log unit and the trim take about 2200.

## Tests

`make test` lints the block with Verilator (-Wall, `make ctrl-lint`) and runs the testbenches below with Icarus, and it fails on any failed check. The unit testbenches drive the submodules directly. ctrl_tb runs the whole block around a behavioural VCO and divider: band centres 10 MHz apart from 1760 MHz, a Kv of 60 MHz/V at 1842 MHz rising as f³, vint within 0.25 to 0.95 V, and a closed loop that puts the divider edge 250 ps after a reference edge and then runs at exactly N times the reference, so that only the modulator moves it.

| Testbench | Checks | Result |
|---|---|---|
| gray_sync_tb | Gray steps of one bit, synchroniser latency on either edge, reset values, a Gray count sampled across clocks within one count of f·T | 13 passed |
| lock_detect_tb | lock at SETTLE + 64 in integer mode, fractional lock with ±1.1 ns of dither at 35, 50 and 65% duty held for 20 µs, an extra or a missing divider edge giving lost within three cycles, a slip every 74 cycles (and a steady offset with that period) never locking in 20000 cycles and setting lost, a slip late in the wait, a short wait, relock after a loss; the rail flag while locked (locked low and lost within three cycles, integer and fractional), held for 2000 cycles, from closure on (no lost within the wait, lost after it), a pulse late in the wait, with the loop open, and relock 564 cycles after it falls | 32 passed |
| band_search_tb | targets 0.95 of a step from a band's count both ways, ties, both ends of the range, the trials and their stored counts, all 376 channels on a table with uneven steps | 15 passed |
| trim_tb | log2 against $ln, trim codes on four spans, unequal spans in both orders, counts that do not rise, clamping, hop direction, a 200-channel scan up and one hop back, five full-band hops | 19 passed |
| ctrl_tb | registers and FORCE, cold start at 1842.0 MHz (band, trim, Kv·Icp within 7%, p = 8 in every window, counts against f·T, lock time), 20 µs of fractional lock, hops up and back, an extra divider cycle, integer mode, the rail flag while locked, power-down, a channel no band reaches, a band forced 25 MHz below the channel (lost set), band 6 forced 1.5 MHz short of the channel at its rail (never locked in 6000 cycles after the wait, lost set), a start during calibration, refused starts (INT 28 fractional from lock, INT 10 fractional, INT 7 integer, mode 3: cfg_err, power-down, no sequence in 3000 cycles, p never under 8 and no ratio out of range sent to the divider), cfg_err cleared by power-down and by a start | 50 passed |
| ctrl_reset_tb | unknown output bits in and after reset (signoff bench reset) | unknowns = 0 |

The reset test (tests/rtl/reset_test.sh) holds rst_n low for 2 µs with every input driven and both clocks running, releases it, programs a fractional cold start, asserts reset again in mid-sequence, then writes two refused starts (INT 28 in fractional mode and mode 3) and runs an integer start, a hop and power-down. vint_rail pulses high for 0.29 µs every 2 µs, unrelated to either clock. It samples every output bit just after each edge of both clocks and prints the number of bits that were ever x or z. `signoff sim signoff/lifsynth.toml reset` gave unknowns = 0, and so does `bash tests/rtl/reset_test.sh build/rtl` with the rail flag and cfg_err in. A copy of the logic with the reset of the trial band removed gave 8 (the band outputs and their STATUS bits), which shows that the test sees a missing reset.

The logic bench, which closes the logic's loops around the C++ model (rows logic_bench and logic_cases), is described in doc/model.md. Four of its 14 cases cover the rail flag and refused starts. In "1 to 2 MHz short at both rails" the band whose v_mid frequency lies 35 MHz under 1842 MHz is forced (band 5 in the nominal set). A first run with the channel 30 MHz above its top finds the highest vprop that the pump reaches, and the channel is placed 1.25 MHz above the frequency at that vprop with vint at its rail. The VCO then runs 1.42 MHz short on average, with a slip about every 1294 cycles, and over the 7678 cycles after the settle wait locked never asserts, vint stays at its rail and lost is set. In a copy of the model whose logic always sees the flag low, the same case failed with locked asserted 6 times, which shows that the flag and not the slip count is what holds it low. The three refused starts (INT 10 and INT 28 in fractional mode, mode 3) are written to a loop locked at 1842.0 MHz, and each must set cfg_err, power down, keep the loop open and locked low for 20 µs, and keep p and the divider domain's INT within 8 to 31. Its cases do not yet include a sweep of every channel at every corner (DR-8) or Kv counts forced two counts off (DR-10). The logic has not been through the OpenROAD flow yet.
