#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "check.hpp"
#include "figures.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

ChannelResult calibrated(double frequency, int band, int trim)
{
    ChannelResult result;
    result.frequency = frequency;
    result.calibration.done = true;
    result.calibration.band = band;
    result.calibration.trim = trim;
    return result;
}

ChannelResult locked_after(double frequency, long cycles)
{
    ChannelResult result = calibrated(frequency, 8, 32);
    result.locked = true;
    result.lock_cycles = cycles;
    return result;
}

// trim code of the logic for a Kv span in counts, against its Q.4 target of 390
int trim_for_span(int span)
{
    const int steps = static_cast<int>(std::floor(32.0 * std::log2(24.375 / span) + 0.5));
    return std::max(0, std::min(63, 32 + steps));
}

}  // namespace

test::Register sweep_lock("model sweep: every cold start waits for locked", [](test::Checker& check) {
    const std::vector<ChannelResult> results = sweep_channels(nominal(), {1805.0e6, 1842.0e6, 1880.0e6}, false);
    for (const ChannelResult& result : results) {
        const std::string at = std::to_string(result.frequency / 1e6) + " MHz";
        check(result.calibration.done, "calibrated at " + at);
        check(result.locked, "locked at " + at);
        // SETTLE of 1150 and 64 quiet cycles, from the edge that raised cal_done
        check(result.lock_cycles >= 1214 && result.lock_cycles <= 1220,
              "locked " + std::to_string(result.lock_cycles) + " cycles after closure at " + at);
    }
    const ChannelFailures failures = channel_failures(results);
    check.equal(failures.cal_fail, 0, "cal_fail");
    check.equal(failures.lock_fail, 0, "failed locks");

    // the hop sweep leaves lock alone
    const std::vector<ChannelResult> hopped = sweep_channels(nominal(), {1805.0e6, 1880.0e6}, true);
    check(!hopped[0].locked && hopped[0].lock_cycles < 0, "no lock judged after hops");
});

test::Register sweep_failures("model sweep: cal_fail and a failed lock are counted", [](test::Checker& check) {
    // no band reaches 1976 MHz, whose calibration fails and which never locks
    const std::vector<ChannelResult> out_of_reach = sweep_channels(nominal(), {1842.0e6, 1976.0e6}, false);
    check(out_of_reach[0].locked, "1842 MHz locks");
    check(!out_of_reach[1].calibration.done && out_of_reach[1].calibration.failed, "1976 MHz sets cal_fail");
    ChannelFailures failures = channel_failures(out_of_reach);
    check.equal(failures.cal_fail, 1, "cal_fail of the unreachable channel");
    check.equal(failures.lock_fail, 1, "and it counts as a failed lock");

    // Pumps a thousand times too weak leave the VCO at its preset, 5 MHz off the
    // channel, so the calibration passes and locked never rises.
    LoopParameters weak = nominal();
    for (PumpCurrents& current : weak.pump_prop)
        current = {current.up * 1e-3, current.down * 1e-3};
    for (PumpCurrents& current : weak.pump_int)
        current = {current.up * 1e-3, current.down * 1e-3};
    const std::vector<ChannelResult> slipping = sweep_channels(weak, {1845.0e6}, false);
    check(slipping[0].calibration.done, "weak pumps still calibrate");
    check(!slipping[0].locked && slipping[0].lock_cycles < 0, "and never lock");
    failures = channel_failures(slipping);
    check.equal(failures.cal_fail, 0, "no cal_fail with weak pumps");
    check.equal(failures.lock_fail, 1, "one failed lock");
});

test::Register failure_counts("model sweep: failure counts in both orders", [](test::Checker& check) {
    ChannelResult failed = calibrated(1810.0e6, 3, 32);
    failed.calibration.done = false;
    failed.calibration.failed = true;
    const ChannelResult unlocked = calibrated(1820.0e6, 4, 32);
    const std::vector<ChannelResult> forward = {locked_after(1805.0e6, 1217), failed, unlocked,
                                                locked_after(1830.0e6, 1300)};
    const std::vector<ChannelResult> backward(forward.rbegin(), forward.rend());
    for (const auto& list : {forward, backward}) {
        const ChannelFailures failures = channel_failures(list);
        check.equal(failures.cal_fail, 1, "cal_fail");
        check.equal(failures.lock_fail, 2, "failed locks");
        check.equal(failures.latest_lock_cycles, 1300, "latest lock");
    }
});

test::Register trim_offset("model sweep: margins with the trim two codes either side", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const ChannelResult middle = calibrated(1842.0e6, 8, 32);
    const ChannelResult lower = with_trim_offset(p, {middle}, -2)[0];
    const ChannelResult same = with_trim_offset(p, {middle}, 0)[0];
    const ChannelResult higher = with_trim_offset(p, {middle}, 2)[0];
    check.equal(lower.point.trim, 30, "two codes down");
    check.equal(higher.point.trim, 34, "two codes up");
    check(lower.margins.found && same.margins.found && higher.margins.found, "margins at every code");

    // the nominal pumps step by 2^(1/32), so 1.0905 in Icp from code 30 to 34,
    // and fc follows the proportional path's gain a little less than linearly
    check.near(higher.point.icp_prop / lower.point.icp_prop, std::pow(2.0, 4.0 / 32.0), 1e-6, "Icp from 30 to 34");
    check.near(higher.margins.bandwidth / lower.margins.bandwidth, 1.08, 0.01, "fc from 30 to 34");
    check(lower.margins.bandwidth < same.margins.bandwidth && same.margins.bandwidth < higher.margins.bandwidth,
          "fc rises with the code");
    check(higher.margins.phase_margin < same.margins.phase_margin, "a wider loop has less PM");

    // codes beyond the table and failed channels count as failures
    ChannelResult failed = middle;
    failed.calibration.done = false;
    const std::vector<ChannelResult> edges = {calibrated(1805.0e6, 4, 62), calibrated(1880.0e6, 12, 1), failed};
    check.equal(extremes(with_trim_offset(p, edges, 2)).failures, 2, "code 64 and the failed channel");
    check.equal(extremes(with_trim_offset(p, edges, -2)).failures, 2, "code -1 and the failed channel");

    // lowest PM with its channel, in both orders
    const std::vector<ChannelResult> forward = {calibrated(1842.0e6, 8, 20), calibrated(1843.0e6, 8, 44)};
    const std::vector<ChannelResult> backward = {forward[1], forward[0]};
    for (const auto& list : {forward, backward}) {
        const Extremes worst = extremes(with_trim_offset(p, list, 2));
        check.equal(worst.failures, 0, "both channels have margins");
        check.near(worst.phase_margin_low.channel, 1843.0e6, 1.0, "lowest PM at the higher code");
        check.near(worst.bandwidth_low.channel, 1842.0e6, 1.0, "lowest fc at the lower code");
    }
});

test::Register kv_offset("model sweep: Kv count two counts either side", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const KvTrial lower = kv_trial(p, 1805.2e6, -2);
    const KvTrial same = kv_trial(p, 1805.2e6, 0);
    const KvTrial higher = kv_trial(p, 1805.2e6, 2);
    check(lower.calibration.done && same.calibration.done && higher.calibration.done, "every trial calibrates");
    check.equal(lower.count_low, same.count_low, "v_lo count untouched, -2");
    check.equal(higher.count_low, same.count_low, "v_lo count untouched, +2");
    check.equal(lower.count_high - same.count_high, -2, "v_hi count two low");
    check.equal(higher.count_high - same.count_high, 2, "v_hi count two high");
    check.equal(same.calibration.band, lower.calibration.band, "same band, -2");
    check.equal(same.calibration.band, higher.calibration.band, "same band, +2");
    for (const KvTrial* trial : {&lower, &same, &higher})
        check.equal(trial->calibration.trim, trim_for_span(trial->count_high - trial->count_low),
                    "trim of span " + std::to_string(trial->count_high - trial->count_low));
    check(lower.calibration.trim > same.calibration.trim && same.calibration.trim > higher.calibration.trim,
          "a lower count raises the trim");
    check(lower.margins.bandwidth > same.margins.bandwidth && same.margins.bandwidth > higher.margins.bandwidth,
          "and the bandwidth");
});

test::Register kv_bad("model sweep: a Kv trial that cannot run fails", [](test::Checker& check) {
    const LoopParameters p = nominal();
    bool refused = false;
    try {
        kv_trial(p, 1805.2e6, kv_offset_limit + 1);
    } catch (const ModelError& error) {
        refused = std::string(error.what()).find("Kv offset of 9") != std::string::npos;
    }
    check(refused, "an offset beyond the window must fail");
    const KvTrial unreachable = kv_trial(p, 1976.0e6, -2);
    check(!unreachable.calibration.done && unreachable.calibration.failed, "no band reaches 1976 MHz");
    check(!unreachable.margins.found, "and it has no margins");
});
