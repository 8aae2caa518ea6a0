#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "compare.hpp"
#include "cycles.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

StartSettings start_early(double early)
{
    StartSettings start;
    start.channel = channel_of(1842.0e6, 104e6);
    start.band = 8;
    start.trim = 34;
    start.vint = 0.4;
    start.early = early;
    return start;
}

bool fails(const std::function<void()>& run, const std::string& says)
{
    try {
        run();
    } catch (const ModelError& error) {
        return std::string(error.what()).find(says) != std::string::npos;
    }
    return false;
}

}  // namespace

test::Register predicted("model predict: ten cycles from a start on the channel", [](test::Checker& check) {
    const LoopParameters p = nominal();
    StartSettings on_channel = start_early(250e-12);
    on_channel.vint = p.curve(8).solve(on_channel.channel.ratio() * p.fref);
    const PhaseTrace known = model_start(p, on_channel, 3, 10);

    // the given vint is replaced by the one on the channel
    const Prediction result = predict_change(p, start_early(250e-12), known.codes, 3, 64);
    check.near(result.vint, on_channel.vint, 1e-9, "vint on the channel");
    check.equal(static_cast<long long>(result.first_code), 3, "closed on the run's modulator cycle");
    check.near(result.model.corrected.front(), 250e-12, 1e-12, "first corrected offset");
    check.near(result.change, lifsynth::offset_change(known.corrected, 10, 3), 1e-15, "change of the known run");
    check(result.change < 0.0, "an early reference falls: " + std::to_string(result.change * 1e12) + " ps");

    // The loop is linear, so an early and a late start of the same size move the
    // offset apart from the change that the dither alone gives, by equal amounts.
    StartSettings late_start = on_channel;
    late_start.early = -250e-12;
    const PhaseTrace late_run = model_start(p, late_start, 3, 10);
    const Prediction late = predict_change(p, start_early(-250e-12), late_run.codes, 3, 64);
    StartSettings aligned = on_channel;
    aligned.early = 0.0;
    const double dither = lifsynth::offset_change(model_start(p, aligned, 3, 10).corrected, 10, 3);
    const double step = late.change - result.change;
    check(step > 40e-12, "the step moves the change: " + std::to_string(step * 1e12) + " ps");
    check.near(result.change + late.change, 2.0 * dither, 0.05 * step, "early and late about the dither's change");
});

test::Register unknown_codes("model predict: codes that the modulator never gives fail", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const std::vector<int> codes(10, 31);
    check(fails([&] { predict_change(p, start_early(250e-12), codes, 3, 64); }, "appear nowhere"), "codes of 31");
    check(fails([&] { predict_change(p, start_early(250e-12), codes, 3, 0); }, "at least one"), "empty search");
    StartSettings far = start_early(250e-12);
    far.band = 0;
    check(fails([&] { predict_change(p, far, codes, 3, 64); }, "does not reach"), "band that misses the channel");
});
