#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "edges.hpp"
#include "lock.hpp"
#include "record.hpp"
#include "settle.hpp"
#include "synthetic.hpp"

namespace {

const std::string bits = "v(p0),v(p1),v(p2),v(p3),v(p4)";

// ngspice eprint layout for one node, with a state change at every time given
void write_toggles(const std::string& path, const std::vector<double>& times, const std::string& extra = "")
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, "\n**** Results Data ****\n\nTime or Step\nosc\n\n\n");
    std::fprintf(file, "%.9e    0u\n", 0.0);
    int level = 1;
    for (double t : times) {
        std::fprintf(file, "%.12e    %ds\n", t, level);
        level = 1 - level;
    }
    std::fprintf(file, "%s\n\n**** Messages ****\n\n\n**** Statistics ****\n\n", extra.c_str());
    std::fprintf(file, "Transient analysis load calls:              122564\n");
    std::fclose(file);
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(17);
    text << value;
    return text.str();
}

test::LoopStimulus stimulus_for(const test::MashRecord& record)
{
    test::LoopStimulus stimulus;
    stimulus.integer = record.integer;
    stimulus.fraction = record.fraction;
    stimulus.start = 0.2e-6;
    stimulus.latency = 0;
    return stimulus;
}

// vint falls linearly and vprop holds, so their means over any window are known
constexpr double vint_begin = 0.65;
constexpr double vint_slope = -10e3;
constexpr double vprop_level = 0.58;

double vint_at(double t) { return vint_begin + vint_slope * t; }

// Analog record of the settling run and the oscillator's toggle log
void write_settling(const std::string& record_path, const std::string& toggle_path, const test::LoopScene& scene)
{
    const double vdd = 1.2;
    std::vector<double> ref_fall;
    for (std::size_t k = 0; k + 1 < scene.ref.size(); ++k)
        ref_fall.push_back(0.5 * (scene.ref[k] + scene.ref[k + 1]));
    std::vector<double> div_fall;
    for (double t : scene.div)
        div_fall.push_back(t + 1.1e-9);
    const double end = scene.ref.back() + 5e-9;

    std::vector<std::string> names = {"v(ref_pfd)", "v(div_pfd)", "v(vint)", "v(vprop)"};
    std::vector<test::Waveform> columns = {
        test::logic_wave(scene.ref, ref_fall, 0.0, vdd, 60e-12),
        test::logic_wave(scene.div, div_fall, 0.0, vdd, 60e-12),
        {{0.0, vint_at(0.0)}, {end, vint_at(end)}},
        {{0.0, vprop_level}, {end, vprop_level}},
    };
    for (int bit = 0; bit < 5; ++bit) {
        names.push_back("v(p" + std::to_string(bit) + ")");
        columns.push_back(test::bit_wave(scene.div, scene.codes, bit, 100e-12, vdd, 30e-12));
    }
    test::write_record(record_path, names, columns);
    write_toggles(toggle_path, scene.vco);
}

std::vector<std::string> arguments(const std::string& record, const std::string& toggles,
                                   const test::LoopStimulus& stimulus, const std::string& stem)
{
    return {"settle", "--record", record, "--vco-toggles", toggles, "--ref", "v(ref_pfd)", "--div", "v(div_pfd)",
            "--p", bits, "--vint", "v(vint)", "--vprop", "v(vprop)", "--threshold", "0.6",
            "--int", std::to_string(stimulus.integer), "--frac", std::to_string(stimulus.fraction),
            "--fref", "104e6", "--start", number(stimulus.start), "--trace", stem + "_trace.txt",
            "--settled", stem + "_settled.txt"};
}

double expected_lock_time(const test::LoopScene& scene, const test::LoopStimulus& stimulus)
{
    const double ref_period = 1.0 / stimulus.fref;
    double gain = 0.0;
    for (int n = 0; n < 32; ++n)
        gain += std::exp(n * ref_period / stimulus.decay) / 32.0;
    const double threshold = stimulus.start + stimulus.decay * std::log(std::fabs(stimulus.step) * gain / 20e-12);
    for (double t : scene.ref)
        if (t >= threshold)
            return t - stimulus.start;
    return -1.0;
}

// Toggle log

test::Register toggles_known("settle: toggle log gives every change of state", [](test::Checker& check) {
    std::istringstream log("junk\n\n**** Results Data ****\n\nTime or Step\nosc\n\n\n"
                           "0.000000000e+00    0u\n1.0e-9    1s\n1.5e-9    0s\n2.0e-9    0s\n2.5e-9    1s\n"
                           "\n**** Messages ****\n\n**** Statistics ****\nload calls:   12\n");
    const std::vector<double> toggles = lifsynth::parse_toggles(log, "log");
    check.equal(static_cast<long long>(toggles.size()), 3, "toggles");
    if (toggles.size() == 3) {
        check.near(toggles[0], 1.0e-9, 1e-21, "first");
        check.near(toggles[1], 1.5e-9, 1e-21, "second");
        check.near(toggles[2], 2.5e-9, 1e-21, "third, the repeated 0 is no change");
    }
});

test::Register toggles_bad("settle: missing or garbled toggle logs fail", [](test::Checker& check) {
    auto fails = [&](const std::string& text, const std::string& message) {
        std::istringstream log(text);
        try {
            lifsynth::parse_toggles(log, "log");
            check(false, "accepted: " + message);
        } catch (const lifsynth::MeasureError& error) {
            check(std::string(error.what()).find(message) != std::string::npos,
                  "message '" + std::string(error.what()) + "', expected '" + message + "'");
        }
    };
    const std::string head = "Time or Step\nosc\n\n0.0 0u\n";
    fails("", "no eprint data section");
    fails(head + "1e-9 1s\n2e-9 0s\n3e-9 Us\n", "goes unknown");
    fails(head + "1e-9 1s\n2e-9 0s\n1.5e-9 1s\n", "time goes back");
    fails(head + "1e-9 1s\n2e-9 x\n", "is not a time and a logic state");
    fails(head + "1e-9 1s\n", "fewer than two changes");
    fails("Time or Step\nosc div\n", "more than one node");
    try {
        lifsynth::read_toggles(test::scratch() + "/no_such_log.txt");
        check(false, "a missing log was read");
    } catch (const lifsynth::MeasureError&) {
    }
});

// Alignment of the oscillator's events to the divider

test::Register align_known("settle: divider edges land half a VCO period from the events", [](test::Checker& check) {
    const double period = 1.0 / 1.842e9;
    // both a short delay and one just under a period, where the raw events sit on the boundary
    for (const double delay : {0.45e-9, period - 1e-12}) {
        std::vector<double> events;
        for (int i = 0; i < 2000; ++i)
            events.push_back(1e-9 + i * period);
        std::vector<double> div;
        for (int j = 0; j * 17 + 17 < 2000; ++j)
            div.push_back(events[static_cast<std::size_t>(j * 17 + 16)] + delay + ((j % 3) - 1) * 2e-12);
        const lifsynth::Alignment alignment = lifsynth::align_events(events, div, period);
        const std::vector<double>& aligned = alignment.events;
        const std::string label = "delay " + std::to_string(delay * 1e12) + " ps: ";
        check.near(alignment.wander, 2e-12, 1e-15, label + "wander");
        double worst = 0.0;
        for (std::size_t j = 0; j + 1 < div.size(); ++j) {
            check.equal(static_cast<long long>(lifsynth::count_edges(aligned, div[j], div[j + 1])), 17,
                        label + "count of period " + std::to_string(j));
            const double gap = std::fabs(div[j] - aligned[lifsynth::nearest_edge(aligned, div[j])]);
            worst = std::max(worst, std::fabs(gap - 0.5 * period));
        }
        check(worst < 5e-12, label + "distance from half a period " + std::to_string(worst * 1e12) + " ps");
    }
});

test::Register align_wander("settle: divider edges that wander against the events fail", [](test::Checker& check) {
    const double period = 1.0 / 1.842e9;
    std::vector<double> events;
    for (int i = 0; i < 400; ++i)
        events.push_back(i * period);
    std::vector<double> div;
    for (int j = 1; j < 20; ++j)
        div.push_back(events[static_cast<std::size_t>(j * 17)] + 0.1e-9 + (j == 10 ? 0.5 * period : 0.0));
    try {
        lifsynth::align_events(events, div, period);
        check(false, "a half-period jump was accepted");
    } catch (const lifsynth::MeasureError& error) {
        check(std::string(error.what()).find("wander") != std::string::npos, error.what());
    }
});

// Settled state

test::Register settled_means("settle: settled state is the mean over the last cycles", [](test::Checker& check) {
    std::vector<double> time;
    std::vector<double> vint;
    std::vector<double> vprop;
    for (int i = 0; i <= 1000; ++i) {
        time.push_back(i * 1e-9);
        vint.push_back(0.5 + 1e6 * time.back());
        vprop.push_back(i < 900 ? 0.3 : 0.7);
    }
    std::vector<double> ref;
    for (int k = 0; k < 100; ++k)
        ref.push_back(10e-9 + k * 9.6e-9);
    const lifsynth::SettledState state = lifsynth::settled_state(time, vint, vprop, ref, 64);
    const double begin = ref[ref.size() - 65];
    const double end = ref.back();
    check.near(state.vint, 0.5 + 1e6 * 0.5 * (begin + end), 1e-9, "vint");
    check.near(state.vprop, (0.3 * (900e-9 - begin) + 0.7 * (end - 900e-9) + 0.4 * 0.5e-9) / (end - begin), 1e-3,
               "vprop");
    try {
        lifsynth::settled_state(time, vint, vprop, std::vector<double>(ref.begin(), ref.begin() + 40), 64);
        check(false, "40 reference edges accepted for 64 cycles");
    } catch (const lifsynth::MeasureError&) {
    }
});

// Command

test::Register command_settle("settle command: decaying step locks at its cycle", [](test::Checker& check) {
    const test::MashRecord record = test::read_mash_record(test::cases() + "/mash_y_1842.txt");
    const std::string stem = test::scratch() + "/settle";
    for (const double delay : {0.45e-9, 0.54e-9}) {
        test::LoopStimulus stimulus = stimulus_for(record);
        stimulus.div_delay = delay;
        const test::LoopScene scene = test::make_loop(record.y, stimulus);
        write_settling(stem + ".txt", stem + "_osc.txt", scene);
        const test::RunOutput result = test::run(arguments(stem + ".txt", stem + "_osc.txt", stimulus, stem));
        const std::string label = "delay " + std::to_string(delay * 1e12) + " ps: ";
        check.equal(result.status, 0, label + "exit status, " + result.err);
        check.near(result.figure("lock_us"), expected_lock_time(scene, stimulus) * 1e6, 1.01 / stimulus.fref * 1e6,
                   label + "lock_us");
        check.near(result.figure("ratio_errors"), 0.0, 0.0, label + "ratio_errors");
        check.near(result.figure("slips"), 0.0, 0.0, label + "slips");

        const double end = scene.ref.back();
        const double begin = scene.ref[scene.ref.size() - 1 - 64];
        const double vint = vint_at(0.5 * (begin + end));
        check.near(result.figure("vint_settled_v"), vint, 1e-5, label + "vint_settled_v");
        check.near(result.figure("vprop_settled_v"), vprop_level, 1e-5, label + "vprop_settled_v");

        std::ifstream settled(stem + "_settled.txt");
        std::string text((std::istreambuf_iterator<char>(settled)), std::istreambuf_iterator<char>());
        check(text.find("vint_v = ") == 0, "settled file starts with vint_v: " + text);
        check(text.find("\nvprop_v = ") != std::string::npos, "vprop_v in the settled file");
        check(text.find("\nlock_us = ") != std::string::npos, "lock_us in the settled file");
        check(text.find("\ntrace = " + stem + "_trace.txt\n") != std::string::npos, "trace in the settled file");
    }
});

test::Register command_lost_toggle("settle command: a lost VCO toggle is a ratio error", [](test::Checker& check) {
    const test::MashRecord record = test::read_mash_record(test::cases() + "/mash_y_1842.txt");
    const test::LoopStimulus stimulus = stimulus_for(record);
    const test::LoopScene scene = test::make_loop(record.y, stimulus);
    const std::string stem = test::scratch() + "/settle_lost";
    write_settling(stem + ".txt", stem + "_osc.txt", scene);
    std::vector<double> toggles = scene.vco;
    toggles.erase(toggles.begin() + static_cast<std::ptrdiff_t>(toggles.size() - 2000));
    write_toggles(stem + "_osc.txt", toggles);
    const test::RunOutput result = test::run(arguments(stem + ".txt", stem + "_osc.txt", stimulus, stem));
    check.equal(result.status, 0, "exit status, " + result.err);
    check(result.figure("ratio_errors") >= 1.0, "ratio_errors " + std::to_string(result.figure("ratio_errors")));
    check.near(result.figure("lock_us"), 1000.0, 0.0, "lock_us");
});

test::Register command_missing_log("settle command: missing toggle log or column fails", [](test::Checker& check) {
    const test::MashRecord record = test::read_mash_record(test::cases() + "/mash_y_1842.txt");
    const test::LoopStimulus stimulus = stimulus_for(record);
    const std::string stem = test::scratch() + "/settle_missing";
    write_settling(stem + ".txt", stem + "_osc.txt", test::make_loop(record.y, stimulus));

    const test::RunOutput no_log = test::run(arguments(stem + ".txt", stem + "_none.txt", stimulus, stem));
    check.equal(no_log.status, 2, "missing log, exit status");
    check(!test::has_figure_line(no_log.out), "missing log, no figures: " + no_log.out);
    check(no_log.err.find("cannot open event log") != std::string::npos, "message: " + no_log.err);

    std::vector<std::string> wrong = arguments(stem + ".txt", stem + "_osc.txt", stimulus, stem);
    for (std::size_t i = 0; i + 1 < wrong.size(); ++i)
        if (wrong[i] == "--vprop")
            wrong[i + 1] = "v(vprp)";
    const test::RunOutput no_column = test::run(wrong);
    check.equal(no_column.status, 2, "missing column, exit status");
    check(no_column.err.find("no column 'v(vprp)'") != std::string::npos, "message: " + no_column.err);
});

}  // namespace
