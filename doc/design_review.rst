Design review
=============

The architecture was reviewed before any circuit work by reviewers who had no part in it
and who were given only the specification and the architecture. They worked concrete
cases by arithmetic and a per-cycle loop model, without circuit simulation. The
table keeps every fault they could show, the fix taken into the architecture, and the
test or run that covers it today. A second reading of the architecture, again without
simulation, added the cases R2-1 to R2-3. A review of the first closed loop, made with
copies of its decks, added DR-12 to DR-20, and a second review of those repairs added
DR-21 to DR-25. A third review of the landed loop, logic and model, with three small
decks of its own (30 kit-mismatch samples of both pumps at slow, the first divider
cell at slow with best-case passives, the detector with each input driven through its
loop path), added DR-26 to DR-36.

Severity is *serious* where the fault breaks a row of the specification or hides
a broken one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - In fractional lock the per-cycle phase error carries the modulator's own
       dither (about 380 ps rms at 1842 MHz), and its 32-cycle mean still swings
       by about 10 ps rms, so a plain "within 20 ps for 2 us" test never passes,
       even for a perfect loop.
     - serious
     - The lock measurement subtracts the accumulated quantization phase
       T_vco·Σ(y[k] − FRAC/2^24), with y taken from the logged p register.
       The loop runs at 1842.0 MHz, which crosses ratio 16.
     - Unit tests of ``lifsynth_measure lock``: a recorded modulator sequence
       with a decaying 250 ps step locks at its known cycle, the uncorrected
       error does not lock, a missing, garbled or shifted record fails. The
       transistor loop bench uses the same code.
   * - DR-2
     - The model comparison divided by an RMS that is almost all dither, so
       models with half or twice the loop gain passed.
     - serious
     - Compare corrected errors of DR-1, aligned by the logged y, over the RMS of
       the transistor's corrected error in its first 2 us.
     - The comparison is built (``lifsynth_model compare``) with the unit tests of
       this case: an identical run scores 0, a shifted sequence is realigned, and
       Kp × 1.5 scores above 20% (model_compare_test). The loop bench runs it at
       every corner on its settling run (model_error_pct 17.8, 26.4 and 14.7% at tt, slow and
       fast in the whole CI runs of 8a10f3e and fac1a90, slow pending),
       and the pump fault that doubles the mirror moves the model's jitter at slow
       from 1.31 to 1.82 ps (the fault run of the whole CI run of fac1a90; 1.28
       to 1.75 ps and the bandwidth to 1.58 to 1.62 MHz in that of 8a10f3e).
   * - DR-3
     - R4p loads the Rp-Cp node, which moved the proportional poles and left
       46° of phase margin at tt.
     - serious
     - Poles placed with the loaded second-order term and the varactor counted
       in C4 (Cp 2.0 pF, R4p 40 kOhm with 0.3 pF, R4i 15 kOhm with 2.2 pF,
       Ci 29 pF).
     - The lfac bench prints the filter's transimpedances with the VCO's varactors
       attached at three corners against Zp (with Rv and the buffer in series) and
       Zi: fc 1.008, 0.995 and 1.021 MHz, PM 60.9°, 58.7° and 62.3° (tt, slow,
       fast, schematic). The model bench prints the phase margin over all channels
       (58.8°, 57.3° and 60.0° at tt, slow and fast) and again with the trim
       forced two codes under and over the logic's choice (59.4° and 58.1° at tt,
       57.9° and 56.7° at slow, 60.5° and 59.4° at fast; model, parameters from
       the schematic decks, model bench runs outside signoff). Unit tests cover
       the trim offset, codes beyond 0 to 63 failing, and both orders.
   * - DR-4
     - Pump up/dn mismatch folds the ±1 ns modulator phase swing into the
       band; 5% on the proportional pump gives 1.5 ps of jitter at slow.
     - serious
     - Proportional pump within 1.5% and integral pump within 5% at 3σ, no
       bleed current.
     - The pumpdc bench prints up/dn mismatch over 0.2 to 1.0 V at both pumps
       (schematic). The model bench prints jitter with the 3σ mismatch and again
       with none: 1.47 and 1.35 ps at slow, where the row is judged (estimate
       from simulated sensitivities and device noise).
   * - DR-5
     - Modulator ratio changes cross the range-extension boundary at 16. If p
       changes inside a 2/3 cell's read window, that period is wrong by one
       VCO cycle and nothing else would see it.
     - serious
     - A load window is defined, div is tapped where it is longest, and p comes
       from a register clocked by div.
     - Row divider_ratios (mmd bench at every corner, static ratios 8 to 31 and
       all 81 ordered changes among 14 to 22, p from kit flip-flops clocked by
       div). The loop measurement checks every divider period against its
       logged ratio.
   * - DR-6
     - The lock detector sampled the Gray count on the edge the loop aligns
       with the divider edge, so in fractional mode locked never asserted.
     - serious
     - Sample on the falling reference edge through a two-flop synchroniser and
       treat any change of the count difference as a slip.
     - lock_detect_tb (fractional lock with ±1.1 ns of dither held for 20 µs, an
       extra or missing divider edge), ctrl_tb and the logic bench's fractional and
       integer lock cases (rows logic_bench and logic_cases).
   * - DR-7
     - Lock was declared 0.6 us after closure while the VCO was still up to
       6.7 MHz off.
     - serious
     - locked needs the SETTLE wait (1150 cycles) and 64 slip-free cycles.
     - lock_detect_tb and the logic bench's case of a 10 MHz residual at closure,
       in which locked must not assert before the twin run is within 1 kHz.
   * - DR-8
     - Binary search at v_mid ends in the band above the target, not the
       nearest, and sets cal_fail where a neighbour band would reach.
     - serious
     - Keep every trial count and pick the nearer of the two bracketing bands.
       Aim at 40% overlap and reach from v_mid with 2 MHz to spare.
     - band_search_tb (0.95 of a step both ways, ties, all 376 channels on a table
       with uneven steps) and the logic bench's case of 0.95 of a step above and
       below a band. The vco bench prints overlap_pct and the reach margin. The
       model bench's cold start at all 376 channels waits for locked:
       channel_cal_fail 0 and channel_lock_fail 0 at tt, slow and fast (model,
       schematic decks). The sweep at the crossings is not run, and the vco deck
       at the crossings gives a reach margin of -1.3 MHz at slow_bcs and
       -15.6 MHz at fast_wcs (crossings run, pending).
   * - DR-9
     - Bandwidth and phase margin were checked at two channels only with one Ki
       per band, and a hop scaled Icp the wrong way.
     - serious
     - All 376 channels with the local slope, five full-band hops,
       Icp_new = Icp_old·(f_old/f_new)³, local Ki within ×1.5.
     - The model bench sweeps all 376 channels after a cold start and again after
       five full-band hops (bandwidth_low, bandwidth_high, phase_margin). trim_tb
       checks the hop rescale. With the Kp section sized for 30 MHz/V the
       bandwidth is 0.972 to 1.062, 0.881 to 0.964 and 1.047 to 1.146 MHz at tt,
       slow and fast (model, schematic decks).
   * - DR-10
     - Unaligned Kv windows and a linear trim gave more gain error than the
       loop tolerated.
     - serious
     - Kv windows on divider edges, exponential trim of 2.2% a step.
     - trim_tb (log2 against $ln, trim codes on four spans, unequal spans in both
       orders) and ctrl_tb (Kv windows counted on divider edges, Kv·Icp within 7%).
       The pumpdc bench prints the current at trim codes 0 to 63 in steps of 8.
       The model bench at 1805.2 MHz with the Kv count forced two counts low and
       high, on the model's side of the counter: bandwidth 1.062 and 0.910 MHz at
       tt, 0.988 and 0.851 at slow, 1.200 and 1.029 at fast, phase margin 57.9°
       and 60.4° at slow (model, schematic decks). The 1.200 MHz at fast is at the
       row's edge (pending).
   * - DR-11
     - Kit cells give a 0.35 to 0.76 ns reset pulse with no added delay, so a
       150 to 400 ps budget was impossible.
     - serious with a delay cell
     - Budget 0.3 to 0.8 ns, no delay beyond a full reset at fast, and
       pulse × integral-pump mismatch + skew within 50 ps.
     - The pfd bench prints up and dn pulse widths at tt, slow and fast
       (schematic, 0.29 to 0.58 ns), and at the four crossings of `make
       crossings` 0.29 to 0.58 ns, with 298 and 293 ps at fast_wcs as at fast
       (pending). The extracted pfdcp bench with 10 samples is pending with the
       drawn pump.
   * - R2-1
     - Hops of mixed sizes ratchet the pump trim upwards: a scan up in single
       channels rounds every step to no change, and one hop back applies the
       whole factor, so the gain creeps up with every scan.
     - serious
     - Keep the frequency and the unrounded Icp of the last Kv measurement and
       compute every hop's trim code from those.
     - trim_tb (a 200-channel scan up and one hop back, five full-band hops) and
       the logic bench's hop up the band and back, which checks the trim code.
   * - R2-2
     - A static phase error bench that reads the proportional pump, or sums both
       pumps, passes while the loop misses the row, because only the integral
       pump sets the offset in lock.
     - serious
     - The figure is the ref-to-div offset at which the integral pump, at its
       40 uA bias with its output held at vcm, delivers zero net charge, mismatch
       included.
     - The extracted pfdcp bench is not built (pending). On the schematic the
       detector and pump transfer (pdgain bench, no mismatch) now puts the
       integral pump's zero net charge at 3.0 ps at tt and 13.6 ps at slow,
       after its switches were cut to one eighth (DR-15).
   * - R2-3
     - With a forced band 25 MHz below the channel the loop keeps slipping, but
       slips come 74 reference cycles apart, so 64 slip-free cycles let locked
       assert on a loop that never locked.
     - serious
     - Also require the last 500 cycles of the settle wait to be slip-free.
     - lock_detect_tb (a slip every 74 cycles never locks in 20000 cycles),
       ctrl_tb and the logic bench's forced out-of-reach band, in which locked
       never asserts in 100 µs.
   * - DR-12
     - The proportional pump's equalizing amplifier compared the replica with out
       itself, and on the Rp-Cp load the pump was a relaxation oscillator at about
       3.4 MHz. This was the first closed loop's oscillation.
     - blocks lock
     - The amplifier compares the replica with out through a 0.3 µs low-pass
       (0.6 MΩ of rhigh and 0.5 pF), so the up current is fixed within a
       reference cycle (doc/pfd_pump.md).
     - The pumptf bench (PFD and both pumps into the real loop filter, three
       corners, schematic): a constant 100 ps offset gives a tone of 1.0, 1.7
       and 0.5% of the mean charge, the modulator sequence a charge error of
       5.2, 3.5 and 7.8% rms, and a 3.1 MHz sine of 200 ps a gain of 1.03, 1.01
       and 1.03 with -4.0°, -5.0° and -2.7° (tt, slow, fast). The settling run locks at every corner (rows lock and
       lock_typical).
   * - DR-13
     - Rp-Cp returned to vcm, the integrator's + input, so every pump pulse
       kicked vcm and the op-amp copied it onto vint.
     - blocks lock
     - Rp-Cp return to vcmp (25 pF of MIM) through Rv (500 Ω of rppd) from vcm,
       10 pF on vcm, and the op-amp's + input takes vcm through 100 kΩ and 20 pF.
     - The vcmkick bench loads vcm as the loop does: peak v(vcm)/v(iprop) up to
       1 GHz 0.037, 0.040 and 0.034, and 0.019, 0.024 and 0.015 mV at the
       op-amp's + input under 320 µA for 1 ns (tt, slow, fast, schematic).
   * - DR-14
     - The proportional pump's output spans 0.34 to 0.98 V under the modulator,
       and at slow the up current collapsed below 0.35 V. The benches held out at
       vdd/2 and could not show it.
     - misses rows
     - The equalizer adds NMOS-pair and PMOS-pair difference currents to a fixed
       unit, so a pair out of range loses gain but never moves the up current.
       Smaller source and switch devices cut the charge sharing.
     - pumpdc sweeps out from 0.2 to 1.0 V and prints the window of 1.5%:
       0.20 to 0.94 V, 0.20 to 0.87 V and 0.20 to 1.00 V (tt, slow, fast), and
       at the four crossings it stays within 1.5% over vdd/2 ± 0.25 V (worst
       0.90% at slow_bcs, crossings run). pdgain drives the real filter and reads
       the current through a 0 V meter.
   * - DR-15
     - Both pumps had the same switches, so the integral pump's switch charge put
       its zero net charge at +90 ps.
     - misses a row
     - The integral pump is the proportional one scaled to one eighth, switches
       included, inside the same cell.
     - pdgain prints the zero-net-charge offset: 3.0 ps at tt and 13.6 ps
       at slow for the integral pump (schematic, no mismatch). The extracted
       pfdcp bench is pending with the drawn pump.
   * - DR-16
     - The loop deck stepped at 20 ps, where trap runs the tank about 8 MHz slow,
       and the step changes when the loop closes.
     - weakens lock and model figures
     - Every deck with the tank in the loop bench runs at a 5 ps maximum step, and
       the fit is made at that step.
     - The vco_step bench measures the frequency error against 2.5 ps: -0.33 MHz
       at 4 ps, about -0.5 MHz at 5 ps and -2.05 MHz at 10 ps, and the change when
       the loop's edges cut the step stays under 0.05 MHz (tt, schematic,
       doc/vco.md).
   * - DR-17
     - The vco bench and the loop's presets read frequencies 4 to 42 ns after a
       step while the gate-bias nodes settle over 22 to 54 ns, and Kp and Ki fall
       above a few MHz.
     - weakens figures
     - Frequencies are read from a settled state (the vco bench's settled start
       values, the fit's secant start), and the fit and the model carry a
       lead-lag for Kp and Ki.
     - The vco bench (settled tuning table, three corners), the oscillator fit of
       the loop bench (lead-lag of each control), and the model's Kp(s) and
       Ki(s) from its own decks.
   * - DR-18
     - The varactor gate taps had no capacitor, which alone gave about
       -121 dBc/Hz at 1 MHz, over the -122 budget.
     - weakens jitter
     - 20 pF of MIM on each tap, and the tap network in the VCO's noise estimate.
     - vco_noise bench: L(1 MHz) -123.0 dBc/Hz at tt and -122.1 at slow
       (estimate from .noise at the cycle's bias points and the simulated impulse
       sensitivity, schematic).
   * - DR-19
     - The whole transistor loop cost 34 CPU minutes per µs, and its free operating
       point failed in a third of the runs.
     - blocks CI
     - The two runs: a settling run with the oscillator and divider behavioural
       and fitted at the corner, and ten cycles of the whole transistor loop from
       the settled state. Every latch starts from an explicit state
       (mmd_start for the divider and p register, .ic for the PFD).
     - Rows lock, lock_typical, lock_cycles_count and lock_cycles_correction in
       the loop bench at every corner. ``make loop-transistor`` runs the whole
       transistor loop outside CI (doc/loop.md).
   * - DR-20
     - Bench slips: a duty figure that could not fail, a failed meas printing the
       previous value, a 0.6 V threshold at slow, ideal PWL close and hold.
     - weakens figures
     - Single-ended duty and the crossing of lo_p and lo_n, every meas guarded,
       the threshold at vdd/2 of the corner, close and hold through rppd and kit
       buffers.
     - The lobuf, pdgain, mmd, settle and ten-cycle decks themselves.
   * - DR-21
     - With the tank's vprop pin on a wrong net, or a tank 30 MHz off its fit, the
       count and sign rows still pass, since they see only the divider and the
       pumps.
     - serious
     - The ten cycles start 250 ps early and the corrected offset must fall by at
       least half of the prediction, and the tank must stay within 1 MHz of the
       fit at each cycle's vint and vprop.
     - Rows lock_cycles_correction and lock_cycles_tracking, and the unit tests of
       ``lifsynth_measure cycles``: a known answer, a swapped pump sign that is
       caught, a tank that ignores vprop, which fails tracking, and garbled
       records and fits that fail.
   * - DR-22
     - Switch widths as parameters of one pump cell would not survive extraction,
       which gives a flat netlist without parameters.
     - serious
     - One cell, chargepump, holds both pumps with fixed sizes.
     - The cell is in place and every bench uses it. Its layout, LVS and the
       extracted pfdcp bench are not built (pending).
   * - DR-23
     - With vcmp, the low-frequency pump current still flows through Rv and the
       buffer, which raised fc to 1.18 to 1.25 MHz at tt.
     - misses bandwidth_high
     - The op-amp's + input takes vcm through its own RC, the buffer stays under
       500 Ω to 10 MHz, and Zp carries Rv and the buffer's impedance in series
       with Rp (Rp 11.4 kΩ).
     - bias bench: buffer output impedance at 10 MHz 182, 322 and 91 Ω (tt, slow,
       fast). lfac with the formula of Zp: fc 1.008, 0.995 and 1.021 MHz. The
       model's filter holds Rv, vcmp and the buffer.
   * - DR-24
     - Even without a tank the settling run would cost 80 to 190 minutes a corner
       with a 10 ps cap, and the ten cycles from an operating point need 250 ns
       of VCO settling first.
     - blocks CI
     - No 10 ps cap in the settling run (0.5 ns), div edges as d_osc events, the
       ten cycles from a saved settled state, and both runs measured on a 0.5 µs
       trial first.
     - doc/loop.md, Run time: on a quiet machine the settling run takes about
       0.8 CPU minutes per simulated µs and stops 2 µs after lock (1.9 to 3.1
       minutes a corner), and the ten cycles, now from the fit's settled start
       (DR-29), about 25 to 30 CPU minutes per simulated µs (3.3 to 4.1 minutes
       a corner). Under the full load of CI both take three to four times their
       quiet CPU (doc/run_time.md). The trials gave 2.0 (settling) and 95 to 104
       (whole loop) CPU minutes per µs at tt and slow on a loaded machine.
   * - DR-25
     - A settling run with a static f(vint, vprop) has no varactor capacitance and
       no gate-bias lag, so it overstates the phase margin, and the comparison
       cannot see fit errors.
     - misses model_agreement or hides PM
     - The behavioural oscillator carries the fitted varactor capacitance and a
       lead-lag on each control. The model is to be compared once with the whole
       transistor run at tt.
     - The loop bench's fit (cint, cprop and the lead-lags at each corner) and its
       comparison with the model, which takes the same fit (model_error_pct
       17.8, 26.4 and 14.7% at tt, slow and fast in the whole CI run of
       8a10f3e, slow over the 20% row and pending; 32.4, 43.7 and 24.9% before
       the equal detector edges of DR-27).
       Against the recorded whole transistor run at tt (1.0 µs, 103 cycles, no
       lock verdict yet) the same model gives 13.5%, with codes searched over
       the modulator's first 64 cycles (doc/loop.md, Whole transistor loop).

   * - DR-26
     - The equalizer makes the replica's up and down currents equal, so each main
       pump matches only as well as its devices match replicas one eighth their
       size: 30 kit-mismatch samples at slow gave a 3σ of 4.6% for the
       proportional pump (budget 1.5%) and 10.4% for the integral pump (budget
       5%). The model types in the budgets.
     - misses rows
     - Replicas as full copies of the devices they mirror, NMOS sinks about
       2 µm long, larger follower pairs, σ of about 0.5% for the proportional
       pump; the model takes each pump's 3σ from the samples.
     - Not built. It comes with the drawn pumps and their pumpmm bench
       (signoff/pending: dr26_pump_matching, pump_mismatch_3sigma,
       mismatch_run).
   * - DR-27
     - The reference reached the detector through two buf_4 (18 ps edges at
       tt) and div through a buf_2 into 23 fF (62 ps), so dn fired 14 to 37 ps
       after up and the settling run ended 30 to 40 ps from the model's ideal
       detector.
     - misses model_agreement, adds static phase error
     - The divider's output stage is its own subcircuit (mmd_output), and a copy
       of it drives ref into the detector inside lifsynth_control, with the same
       load as div: the PFD pin, 8 fF of wire and a kit buf_4 input that stands
       for the logic's clock root. The settling run drives div_pfd through the
       divider's output stage with that load, the whole-loop deck clocks the p
       register through a kit buffer, and the model's detector takes the input
       skew that the pfd_skew bench measures at its corner.
     - One settling run at tt with div through the reference's own cells:
       model_error_pct 32.4 to 15.0%, the model's end offset from +27.2 to
       +5.5 ps (doc/failures.md, Unequal edges into the detector). pfd_skew
       −0.19, 0.31 and −0.67 ps at tt, slow and fast. model_agreement in the loop
       bench at every corner in the whole CI run of 8a10f3e: 17.8, 26.4
       and 14.7% at tt, slow and fast (the 20% row is still missed at slow,
       pending).
   * - DR-28
     - The detector-and-pump fixture drives both inputs through the same cells
       at constant offsets, so a static phase error bench on it would see
       neither the input skew of DR-27 nor the modulator.
     - hides a miss
     - pfdcp drives ref from the loop's reference buffer and div from the
       divider's output stage with its load, with the recorded modulator
       sequence.
     - Not built. It comes with the drawn pumps (signoff/pending:
       static_phase_error, dr28_pfdcp_drive).
   * - DR-29
     - The ten cycles started with the reference trimmed for vprop's later
       move, which ramped the offset by about −2 ps a cycle with the loop
       open, and took their prediction from the settling run's own cycles. The
       sign check printed no count of judged cycles and the 250 ps start was
       not checked.
     - weakens three rows
     - The ten cycles start from the oscillator fit's settled start mapped onto
       the whole top (tank nodes with the coil's current, tail, tail gate,
       varactor gates, taps, bank plates), vint at the fit's vint0 less the step
       that the tank's start puts on it and vprop at vcm, with a 20 ns lead-in.
       The fit carries the top's loads on its control pins. The reference is
       trimmed to the open tank at those controls with no allowance for a later
       move. The measurement checks the start within ±20 ps of 250 ps, prints
       judged_cycles and fails below five, and takes the predicted change from
       ``lifsynth_model predict`` run from the same start.
     - Rows lock_cycles_correction and lock_cycles_tracking at every corner,
       with the unit tests of ``lifsynth_measure cycles`` (a start 15 ps off
       passes and 25 ps off fails, four judged cycles fail and five pass) and
       of ``lifsynth_model predict``. A run at tt with the VCO's vprop pin on a
       dead net (tests/faults/vco_vprop_dead.patch on a copy, outside CI):
       correction_sign_errors 1 (the
       offset moved 1.5 ps against a predicted fall of 68.4 ps) and
       tracking_errors 9 (worst −2.87 MHz), against 0 and 0 as built
       (doc/loop.md).
   * - DR-30
     - The jitter row runs on typed-in inputs: the VCO's noise, the edge jitter
       and the pump mismatch are written into the model bench's parameters,
       and the pump noise is read at 1 MHz only.
     - the row is not what the specification asks
     - The model bench runs the VCO's sensitivity and noise decks, the edge
       jitter from .noise of the detector's and divider's output stages, the
       pump noise over 10 kHz to 40 MHz and the mismatch from DR-26's samples.
     - Not built. It comes with the drawn pumps and their samples
       (signoff/pending: dr30_jitter_inputs).
   * - DR-31
     - Only a slip reset the lock detector's count, so a VCO at a rail less
       than about 3.3 MHz short of the channel slipped less often than every
       564 cycles and locked rose between slips.
     - false lock
     - A synchronised rail flag (vint within 50 mV of either end of its range)
       holds locked low and sets lost. A start with an INT that the divider
       cannot follow, or mode 3, powers down and sets cfg_err.
     - Logic bench cases "1 to 2 MHz short at both rails" (1.42 MHz short,
       locked never asserts in 7678 cycles, lost set; with the flag held low in
       a copy the case fails), INT 10, INT 28 and mode 3 refused; RTL
       testbenches lock_detect_tb and ctrl_tb; the reset test with vint_rail
       toggling. The window comparator on vint is not built, and the model
       stands for it (signoff/pending: rail_comparator).
   * - DR-32
     - The VCO's tail-filter bypass timer discharged only through its own
       resistor when en fell, so after a power-down under about 8 µs no bypass
       fired and the tail gate climbed through 1 MΩ and 100 pF.
     - breaks a mode change
     - A minimum NMOS on en_b empties the bypass timer while en is low. The tail
       gate filter's resistor is halved to 0.5 MΩ, because the tail's gate
       leakage across 1 MΩ left the tail 1.3% high 10 µs after an enable at
       fast.
     - Restart case of the powerdown bench at every corner (en low for 3 µs;
       the deck fails above 1%): 0.27, 0.08 and 0.59% at tt, slow and fast
       (``signoff sim``, schematic), and 99.8 to 99.99% on a copy without the
       reset (doc/vco.md, Restart after power-down).
   * - DR-33
     - Band coverage misses at the crossings of passive and device corners
       (fmin 1806.3 MHz at slow with best-case passives, fmax 1864.4 MHz at
       fast with worst-case), and xki2's bias comes from raw vdd through 5 kΩ.
     - misses coverage off CI's corners
     - A band step about 1.35 times larger with overlap kept at 40% or more,
       and xki2's bias through a kit resistor and MIM.
     - Not built (signoff/pending: dr33_band_step, crossings_vco_band_edges).
   * - DR-34
     - In power-down the VCO tail is the only off device between vdd and vss,
       27.5 µA at fast, 85 °C and 1.14 V against 10 µA.
     - misses a row off CI's corners
     - A PMOS header in series with the PMOS pair's sources, driven from en_b.
     - Not built (signoff/pending: dr34_powerdown_header, crossings_powerdown).
   * - DR-35
     - Each LO buffer side switches at its own input's mean, so the single-ended
       duty is 44.7% at slow and 40.8% at slow and cold.
     - degrades the receiver's IQ balance
     - A duty-correction loop on each side.
     - Not built (signoff/pending: dr35_lobuf_duty_loop, lobuf_duty_crossing,
       crossings_lobuf_duty).
   * - DR-36
     - CI took 95 to 108 of its 120 minutes on eight cores, the three loop
       benches started behind shorter ones, each loop bench ran the model's
       block decks beside itself, and the ten cycles spent 10 of their 26
       minutes in a 90 ns lead-in.
     - blocks every later landing
     - The locked rows stand longest bench first. The loop bench takes settled
       band trials, starts the ten cycles from the fit's settled start with a
       20 ns lead-in and runs them beside the fit and the settling run in a
       folder of their own, runs the divider delay at 10 ps (within 1.2 ps of
       5 ps at every corner), starts the ten cycles as soon as the fit's
       settled start exists and the block decks, one at a time, after the band
       search, and runs at most four ngspice processes at once. The model bench
       runs the detector deck at 8 ps (its reset 0.3 to 0.6 ps longer than at
       2 ps), the vco deck in three parts, and the loop filter deck given the
       channel without its search and presets; the vco deck stops each run
       after the last period it reads and keeps its first operating point as
       the nodeset of the others (366 s of CPU against 560 s at tt); the
       detector skew deck runs to 22 ns at 4 ps (within 0.02 ps of 2 ps); and
       make test builds in parallel.
     - doc/run_time.md, from a whole .ci/run on a fresh clone of f2ad980:
       1623 s (spec 1210 s, faults 343 s), against 2839 s for fac1a90, 3729 s
       for 8a10f3e and 6476 s before. The loop bench took 19.3 to 19.6
       minutes a corner in it.
   * - Preset
     - Nothing drove the loop filter's vpre pin, so every preset came from an
       undriven node.
     - serious
     - A selector on vpre_sel takes the bias cell's own preset taps onto vpre.
     - preset bench, rows preset_error and preset_span.
   * - p timing
     - Nothing bounded when p must reach the divider after div, so the
       flow's clock tree could miscount ratios.
     - serious
     - A requirement for the flow: p settled at the divider within 0.55 ns
       of div, every corner.
     - Flow timing, pending.
