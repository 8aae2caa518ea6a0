#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "edges.hpp"
#include "lock.hpp"
#include "synthetic.hpp"

using lifsynth::LockResult;
using lifsynth::LockSettings;
using lifsynth::LockVerdict;

namespace {

const std::string bits = "v(p0),v(p1),v(p2),v(p3),v(p4)";

test::MashRecord mash()
{
    return test::read_mash_record(test::cases() + "/mash_y_1842.txt");
}

test::LoopStimulus stimulus_for(const test::MashRecord& record)
{
    test::LoopStimulus stimulus;
    stimulus.integer = record.integer;
    stimulus.fraction = record.fraction;
    stimulus.start = 0.2e-6;
    return stimulus;
}

LockSettings settings_for(const test::LoopStimulus& stimulus)
{
    LockSettings settings;
    settings.integer = stimulus.integer;
    settings.fraction = stimulus.fraction;
    settings.fref = stimulus.fref;
    settings.start = stimulus.start;
    settings.latency = stimulus.latency;
    return settings;
}

struct Outcome {
    lifsynth::PhaseTrack track;
    LockResult result;
};

Outcome measure(const test::LoopScene& scene, const LockSettings& settings)
{
    const std::vector<int>& codes = scene.codes;
    const lifsynth::CodeSource source = [&codes](std::size_t period) { return codes.at(period); };
    Outcome outcome;
    outcome.track = lifsynth::track_phase(scene.ref, scene.div, scene.vco, source, settings);
    outcome.result = lifsynth::judge_lock(outcome.track.time, outcome.track.corrected, outcome.track.slip_times,
                                          outcome.track.ratio_error_times, settings);
    return outcome;
}

// First reference edge at which the 32-cycle mean of A exp(-t / tau) is within the tolerance
double expected_lock_time(const test::LoopScene& scene, const test::LoopStimulus& stimulus, double tolerance)
{
    const double ref_period = 1.0 / stimulus.fref;
    double gain = 0.0;
    for (int n = 0; n < 32; ++n)
        gain += std::exp(n * ref_period / stimulus.decay) / 32.0;
    const double threshold = stimulus.start + stimulus.decay * std::log(std::fabs(stimulus.step) * gain / tolerance);
    for (double t : scene.ref)
        if (t >= threshold)
            return t - stimulus.start;
    return -1.0;
}

// Static error plus the quantization phase at the anchor edge, which the correction keeps
double anchored_final(const test::LoopScene& scene, const test::LoopStimulus& stimulus)
{
    std::size_t first = 0;
    while (scene.ref[first] < stimulus.start)
        ++first;
    const double error = scene.div[lifsynth::nearest_edge(scene.div, scene.ref[first])] - scene.ref[first];
    return error - stimulus.step * std::exp(-(scene.ref[first] - stimulus.start) / stimulus.decay);
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(17);
    text << value;
    return text.str();
}

std::vector<std::string> arguments(const std::string& path, const test::LoopStimulus& stimulus)
{
    return {"lock", "--record", path, "--ref", "v(ref)", "--div", "v(div)", "--vco-p", "v(outp)",
            "--vco-n", "v(outn)", "--p", bits, "--latency", std::to_string(stimulus.latency),
            "--threshold", "0.6", "--int", std::to_string(stimulus.integer),
            "--frac", std::to_string(stimulus.fraction), "--fref", "104e6", "--start", number(stimulus.start)};
}

test::Register sequence("lock: recorded MASH sequence", [](test::Checker& check) {
    const test::MashRecord record = mash();
    check.equal(record.integer, 17, "INT");
    check(record.y.size() >= 1000, "length " + std::to_string(record.y.size()));
    double sum = 0.0;
    for (int y : record.y) {
        check(y >= lifsynth::lowest_y && y <= lifsynth::highest_y, "y in range");
        sum += y;
    }
    check.near(sum / static_cast<double>(record.y.size()), record.fraction / 16777216.0, 0.01, "mean of y");
});

test::Register decaying_step("lock: decaying step locks at its cycle", [](test::Checker& check) {
    const test::MashRecord record = mash();
    for (const double step : {250e-12, -250e-12, 125e-12}) {
        test::LoopStimulus stimulus = stimulus_for(record);
        stimulus.step = step;
        const test::LoopScene scene = test::make_loop(record.y, stimulus);
        const Outcome outcome = measure(scene, settings_for(stimulus));
        const std::string label = "step " + std::to_string(step * 1e12) + " ps: ";
        check(outcome.result.verdict == LockVerdict::locked, label + lifsynth::verdict_text(outcome.result.verdict));
        check.near(outcome.result.lock_time, expected_lock_time(scene, stimulus, 20e-12), 1.01 / stimulus.fref,
                   label + "lock time");
        check.near(outcome.result.final_error, anchored_final(scene, stimulus), 0.5e-12, label + "final error");
        check(outcome.track.slip_times.empty() && outcome.track.ratio_error_times.empty(), label + "clean run");
    }
});

test::Register uncorrected("lock: no lock without the correction", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    const test::LoopScene scene = test::make_loop(record.y, stimulus);
    LockSettings settings = settings_for(stimulus);
    settings.correction = false;
    const Outcome outcome = measure(scene, settings);
    check(outcome.result.verdict == LockVerdict::not_settled, lifsynth::verdict_text(outcome.result.verdict));

    // The dither itself, without any step, is also never settled
    test::LoopStimulus quiet = stimulus;
    quiet.step = 0.0;
    const Outcome dither = measure(test::make_loop(record.y, quiet), settings);
    check(dither.result.verdict == LockVerdict::not_settled, "no step: " + std::string(lifsynth::verdict_text(dither.result.verdict)));
});

test::Register wrong_fraction("lock: correction with another FRAC", [](test::Checker& check) {
    // FRAC 4096 off leaves a ramp of 0.13 ps a cycle, so the mean holds within 20 ps for less than 2 us
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    LockSettings settings = settings_for(stimulus);
    settings.fraction += 4096;
    const Outcome outcome = measure(test::make_loop(record.y, stimulus), settings);
    check(outcome.result.verdict == LockVerdict::not_settled, lifsynth::verdict_text(outcome.result.verdict));
});

test::Register slip("lock: a slip restarts the window", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    test::LoopScene scene = test::make_loop(record.y, stimulus);

    // Drop the divider edge near reference edge 250 after the start
    std::size_t first = 0;
    while (scene.ref[first] < stimulus.start)
        ++first;
    const double lost = scene.ref[first + 250];
    std::size_t j = 0;
    while (std::fabs(scene.div[j] - lost) > 2e-9)
        ++j;
    scene.div.erase(scene.div.begin() + static_cast<std::ptrdiff_t>(j));
    scene.codes.erase(scene.codes.begin() + static_cast<std::ptrdiff_t>(j));

    const Outcome outcome = measure(scene, settings_for(stimulus));
    check.equal(static_cast<long long>(outcome.track.slip_times.size()), 2, "reference and divider windows");
    check(outcome.result.verdict == LockVerdict::locked, lifsynth::verdict_text(outcome.result.verdict));
    check(outcome.result.lock_cycle >= 250 + 31 && outcome.result.lock_cycle <= 250 + 34,
          "lock cycle " + std::to_string(outcome.result.lock_cycle));
});

test::Register late_slip("lock: a slip near the end leaves no lock", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    test::LoopScene scene = test::make_loop(record.y, stimulus);
    const double lost = stimulus.start + stimulus.after - 1e-6;
    std::size_t j = 0;
    while (scene.div[j] < lost)
        ++j;
    scene.div.erase(scene.div.begin() + static_cast<std::ptrdiff_t>(j));
    scene.codes.erase(scene.codes.begin() + static_cast<std::ptrdiff_t>(j));
    const Outcome outcome = measure(scene, settings_for(stimulus));
    check(outcome.result.verdict == LockVerdict::slip, lifsynth::verdict_text(outcome.result.verdict));
});

test::Register y_range("lock: y outside -3 to +4 fails", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    for (const int y : {-4, 5}) {
        test::LoopScene scene = test::make_loop(record.y, stimulus);
        scene.codes[100] = stimulus.integer + y;
        std::string message;
        try {
            measure(scene, settings_for(stimulus));
        } catch (const lifsynth::MeasureError& error) {
            message = error.what();
        }
        check(message.find("outside") != std::string::npos, "y = " + std::to_string(y) + ": " + message);
    }
});

// Judge on plain sequences, window of one so the mean is the error itself
LockResult judge(const std::vector<double>& error, const std::vector<double>& slips = {})
{
    LockSettings settings;
    settings.window = 1;
    settings.final_cycles = 64;
    const double ref_period = 1.0 / settings.fref;
    settings.hold = 99.5 * ref_period;
    std::vector<double> time;
    for (std::size_t k = 0; k < error.size(); ++k)
        time.push_back(static_cast<double>(k) * ref_period);
    return lifsynth::judge_lock(time, error, slips, {}, settings);
}

std::vector<double> flat_with(std::vector<std::pair<std::size_t, double>> changes)
{
    std::vector<double> error(400, 5e-12);
    for (const auto& [k, value] : changes)
        error[k] = 5e-12 + value;
    return error;
}

test::Register excursions("lock: excursions of either sign, in either order", [](test::Checker& check) {
    check.equal(static_cast<long long>(judge(flat_with({{100, 25e-12}, {150, -25e-12}})).lock_cycle), 151, "+ then -");
    check.equal(static_cast<long long>(judge(flat_with({{100, -25e-12}, {150, 25e-12}})).lock_cycle), 151, "- then +");
    check.equal(static_cast<long long>(judge(flat_with({{150, 21e-12}})).lock_cycle), 151, "+21 ps");
    check.equal(static_cast<long long>(judge(flat_with({{150, -21e-12}})).lock_cycle), 151, "-21 ps");
    check.equal(static_cast<long long>(judge(flat_with({{150, 19e-12}})).lock_cycle), 0, "+19 ps is inside");
    check.equal(static_cast<long long>(judge(flat_with({{150, -19e-12}})).lock_cycle), 0, "-19 ps is inside");
});

test::Register spread("lock: settled spread in either order", [](test::Checker& check) {
    const LockResult rising = judge(flat_with({{200, 8e-12}, {300, -5e-12}}));
    const LockResult falling = judge(flat_with({{200, -5e-12}, {300, 8e-12}}));
    check.near(rising.settled_spread, 13e-12, 1e-18, "+8 then -5");
    check.near(falling.settled_spread, 13e-12, 1e-18, "-5 then +8");
    check.near(rising.final_error, 5e-12, 1e-18, "final value");
});

test::Register event_window("lock: slip at the window start", [](test::Checker& check) {
    const LockResult result = judge(flat_with({}), {120.4 / 104e6});
    check(result.verdict == LockVerdict::locked, lifsynth::verdict_text(result.verdict));
    check.equal(static_cast<long long>(result.lock_cycle), 121, "first window after the slip");
});

test::Register short_record("lock: too short a record", [](test::Checker& check) {
    const LockResult few = judge(std::vector<double>(63, 0.0));
    check(few.verdict == LockVerdict::too_short, lifsynth::verdict_text(few.verdict));
    const LockResult unheld = judge(std::vector<double>(100, 0.0));
    check(unheld.verdict == LockVerdict::too_short, lifsynth::verdict_text(unheld.verdict));
    const LockResult held = judge(std::vector<double>(101, 0.0));
    check(held.verdict == LockVerdict::locked, lifsynth::verdict_text(held.verdict));
});

// Command runs on records

test::Register command_lock("lock command: record locks at its cycle", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    const test::LoopScene scene = test::make_loop(record.y, stimulus);
    const std::string path = test::scratch() + "/lock.txt";
    test::write_scene_record(path, scene, 1.2);

    const test::RunOutput result = test::run(arguments(path, stimulus));
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("lock_us"), expected_lock_time(scene, stimulus, 20e-12) * 1e6,
               1.01 / stimulus.fref * 1e6, "lock_us");
    check.near(result.figure("slips"), 0.0, 0.0, "slips");
    check.near(result.figure("ratio_errors"), 0.0, 0.0, "ratio_errors");
    check.near(result.figure("final_error_ps"), anchored_final(scene, stimulus) * 1e12, 0.5, "final_error_ps");
    check(result.figure("settled_error_ps") > 0.0 && result.figure("settled_error_ps") < 40.0,
          "settled_error_ps " + std::to_string(result.figure("settled_error_ps")));
    check.near(result.figure("cycles"), std::floor(stimulus.after * stimulus.fref), 2.0, "cycles");

    std::vector<std::string> plain = arguments(path, stimulus);
    plain.push_back("--no-correction");
    const test::RunOutput uncorrected = test::run(plain);
    check.equal(uncorrected.status, 0, "uncorrected exit status");
    check.near(uncorrected.figure("lock_us"), 1000.0, 0.0, "uncorrected lock_us");
    check(uncorrected.out.find("no lock: not settled") != std::string::npos, "reason: " + uncorrected.out);
});

test::Register command_missing("lock command: missing p column fails", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    std::vector<std::string> missing = arguments(test::scratch() + "/lock.txt", stimulus);
    for (std::size_t i = 0; i + 1 < missing.size(); ++i)
        if (missing[i] == "--p")
            missing[i + 1] = "v(p0),v(p1),v(p2),v(y3),v(p4)";
    const test::RunOutput result = test::run(missing);
    check.equal(result.status, 2, "exit status");
    check(!test::has_figure_line(result.out), "no figures: " + result.out);
    check(result.err.find("no column 'v(y3)'") != std::string::npos, "message: " + result.err);
});

test::Register command_garbled("lock command: bit at mid-rail fails", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    const test::LoopScene scene = test::make_loop(record.y, stimulus);
    const std::string path = test::scratch() + "/lock_garbled.txt";
    test::overwrite_column(test::scratch() + "/lock.txt", path, 6, scene.div[300] + 1e-9, scene.div[301] - 1e-9, 0.6);
    const test::RunOutput result = test::run(arguments(path, stimulus));
    check.equal(result.status, 2, "exit status");
    check(!test::has_figure_line(result.out), "no figures: " + result.out);
    check(result.err.find("v(p1)") != std::string::npos && result.err.find("garbled") != std::string::npos,
          "message: " + result.err);
});

test::Register command_shifted("lock command: y shifted by one cycle", [](test::Checker& check) {
    const test::MashRecord record = mash();
    test::LoopStimulus stimulus = stimulus_for(record);
    stimulus.shift = 1;
    const std::string path = test::scratch() + "/lock_shifted.txt";
    test::write_scene_record(path, test::make_loop(record.y, stimulus), 1.2);
    const test::RunOutput result = test::run(arguments(path, stimulus));
    check.equal(result.status, 0, "exit status, " + result.err);
    check(result.figure("ratio_errors") > 0.5 * result.figure("cycles"),
          "ratio_errors " + std::to_string(result.figure("ratio_errors")));
    check.near(result.figure("lock_us"), 1000.0, 0.0, "lock_us");
    check(result.out.find("no lock: ratio error") != std::string::npos, "reason: " + result.out);
});

test::Register command_unlocked("lock command: frequency error never locks", [](test::Checker& check) {
    const test::MashRecord record = mash();
    test::LoopStimulus stimulus = stimulus_for(record);
    stimulus.step = 0.0;
    stimulus.frequency_error = 2e-5;
    const std::string path = test::scratch() + "/lock_drift.txt";
    test::write_scene_record(path, test::make_loop(record.y, stimulus), 1.2);
    const test::RunOutput result = test::run(arguments(path, stimulus));
    check.equal(result.status, 0, "exit status, " + result.err);
    check(result.figure("lock_us") > 5.0, "lock_us " + std::to_string(result.figure("lock_us")));
    check(result.out.find("no lock: not settled") != std::string::npos, "reason: " + result.out);
    check.near(result.figure("slips"), 0.0, 0.0, "slips");
});

}  // namespace

namespace {

test::Register command_trace("lock command: trace holds raw and corrected errors", [](test::Checker& check) {
    const test::MashRecord record = mash();
    const test::LoopStimulus stimulus = stimulus_for(record);
    const test::LoopScene scene = test::make_loop(record.y, stimulus);
    const std::string path = test::scratch() + "/lock_trace_record.txt";
    const std::string trace = test::scratch() + "/lock_trace.txt";
    test::write_scene_record(path, scene, 1.2);

    std::vector<std::string> traced = arguments(path, stimulus);
    traced.push_back("--trace");
    traced.push_back(trace);
    const test::RunOutput result = test::run(traced);
    check.equal(result.status, 0, "exit status, " + result.err);

    std::ifstream file(trace);
    std::string header;
    std::getline(file, header);
    check(header == "time_us error_ps corrected_ps", "header: " + header);
    std::vector<double> time, raw, corrected;
    double t = 0, e = 0, c = 0;
    while (file >> t >> e >> c) {
        time.push_back(t);
        raw.push_back(e);
        corrected.push_back(c);
    }
    check.near(static_cast<double>(time.size()), result.figure("cycles"), 0.0, "rows");
    if (time.size() < 100)
        return;

    // the modulator's dither stays in the raw column only
    double dither = 0;
    for (std::size_t k = 0; k < raw.size(); ++k)
        dither += (raw[k] - corrected[k]) * (raw[k] - corrected[k]);
    dither = std::sqrt(dither / raw.size());
    check(dither > 100.0 && dither < 2000.0, "rms of raw less corrected, ps: " + std::to_string(dither));
    check.near(corrected.back(), result.figure("final_error_ps"), 5.0, "last corrected sample, ps");
    check(time.back() > time.front(), "time increases");
});

}  // namespace
