Design review
=============

The architecture was reviewed before any circuit work by reviewers who had no part in it
and who were given only the specification and the architecture. They worked concrete
cases by arithmetic and a per-cycle loop model, without circuit simulation. The
table keeps every fault they could show, the fix taken into the architecture, and the
test or run that covers it today. A second reading of the architecture, again without
simulation, added the cases R2-1 to R2-3.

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
     - None yet. The model is not built, and the row model_agreement is pending.
   * - DR-3
     - R4p loads the Rp-Cp node, which moved the proportional poles and left
       46° of phase margin at tt.
     - serious
     - Poles placed with the loaded second-order term and the varactor counted
       in C4 (Cp 2.0 pF, R4p 40 kOhm with 0.3 pF, R4i 15 kOhm with 2.2 pF,
       Ci 29 pF).
     - The lfac bench prints the filter's transimpedances at three corners
       against Zp and Zi. The model's phase margin with trim forced two steps
       each way is not built yet (pending).
   * - DR-4
     - Pump up/dn mismatch folds the ±1 ns modulator phase swing into the
       band; 5% on the proportional pump gives 1.5 ps of jitter at slow.
     - serious
     - Proportional pump within 1.5% and integral pump within 5% at 3σ, no
       bleed current.
     - The pumpdc bench prints up/dn mismatch at both pump currents (schematic).
       The model's jitter with and without mismatch is not built yet (pending).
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
     - None yet. The control logic is not built (pending).
   * - DR-7
     - Lock was declared 0.6 us after closure while the VCO was still up to
       6.7 MHz off.
     - serious
     - locked needs the SETTLE wait (1150 cycles) and 64 slip-free cycles.
     - None yet. The control logic is not built (pending).
   * - DR-8
     - Binary search at v_mid ends in the band above the target, not the
       nearest, and sets cal_fail where a neighbour band would reach.
     - serious
     - Keep every trial count and pick the nearer of the two bracketing bands.
       Aim at 40% overlap and reach from v_mid with 2 MHz to spare.
     - The vco bench prints overlap_pct and the reach margin over all channels.
       The logic case and the model sweep of 376 channels are not built yet.
   * - DR-9
     - Bandwidth and phase margin were checked at two channels only with one Ki
       per band, and a hop scaled Icp the wrong way.
     - serious
     - All 376 channels with the local slope, five full-band hops,
       Icp_new = Icp_old·(f_old/f_new)³, local Ki within ×1.5.
     - The vco bench prints the Ki spread of a band. The model sweep is not
       built yet (pending).
   * - DR-10
     - Unaligned Kv windows and a linear trim gave more gain error than the
       loop tolerated.
     - serious
     - Kv windows on divider edges, exponential trim of 2.2% a step.
     - The pumpdc bench prints the current at trim codes 0 to 63. The logic
       and model tests are not built yet (pending).
   * - DR-11
     - Kit cells give a 0.35 to 0.76 ns reset pulse with no added delay, so a
       150 to 400 ps budget was impossible.
     - serious with a delay cell
     - Budget 0.3 to 0.8 ns, no delay beyond a full reset at fast, and
       pulse × integral-pump mismatch + skew within 50 ps.
     - The pfd bench prints up and dn pulse widths at tt, slow and fast
       (schematic). The extracted pfdcp bench with 10 samples is pending.
   * - R2-1
     - Hops of mixed sizes ratchet the pump trim upwards: a scan up in single
       channels rounds every step to no change, and one hop back applies the
       whole factor, so the gain creeps up with every scan.
     - serious
     - Keep the frequency and the unrounded Icp of the last Kv measurement and
       compute every hop's trim code from those.
     - None yet. The control logic and the model are not built (pending).
   * - R2-2
     - A static phase error bench that reads the proportional pump, or sums both
       pumps, passes while the loop misses the row, because only the integral
       pump sets the offset in lock.
     - serious
     - The figure is the ref-to-div offset at which the integral pump, at its
       40 uA bias with its output held at vcm, delivers zero net charge, mismatch
       included.
     - The extracted pfdcp bench is not built (pending). The case holds on the
       schematic: the detector and pump transfer (pdgain bench, tt, no
       mismatch) puts the integral pump's zero net charge at a 90 ps offset,
       where the proportional pump's is at -25 ps, so the loop's offset is
       already above the 80 ps row before mismatch.
   * - R2-3
     - With a forced band 25 MHz below the channel the loop keeps slipping, but
       slips come 74 reference cycles apart, so 64 slip-free cycles let locked
       assert on a loop that never locked.
     - serious
     - Also require the last 500 cycles of the settle wait to be slip-free.
     - None yet. The control logic is not built (pending).
