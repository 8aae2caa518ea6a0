#include <functional>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "compare.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

StartSettings start_at_1842()
{
    StartSettings start;
    start.channel = channel_of(1842.0e6, 104e6);
    start.band = 8;
    start.trim = 34;
    start.vint = 0.63;
    start.early = 250e-12;
    return start;
}

// a settling run stood in for by the model itself, closed at modulator cycle first
PhaseTrace stand_in(const LoopParameters& p, std::size_t first)
{
    return model_start(p, start_at_1842(), first, 230);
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

test::Register identical("model compare: an identical run scores 0", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const PhaseTrace run = stand_in(p, 700);
    const Comparison result = compare_runs(p, start_at_1842(), run, 2e-6);
    check.equal(static_cast<long long>(result.first_code), 700, "aligned on the run's modulator cycle");
    check.near(result.error_pct, 0.0, 1e-6, "model error");
    check(result.reference_rms > 20e-12, "the step gives a corrected error to compare");
});

test::Register realigned("model compare: a shifted sequence is realigned", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const PhaseTrace run = stand_in(p, 1337);
    const Comparison result = compare_runs(p, start_at_1842(), run, 2e-6);
    check.equal(static_cast<long long>(result.first_code), 1337, "aligned on the run's modulator cycle");
    check.near(result.error_pct, 0.0, 1e-6, "model error after realignment");

    // one cycle off, the same run scores far above the limit
    const PhaseTrace off = model_start(p, start_at_1842(), 1338, 230);
    double final = 0.0;
    for (std::size_t k = run.corrected.size() - 64; k < run.corrected.size(); ++k)
        final += run.corrected[k] / 64;
    double difference = 0.0, reference = 0.0;
    for (std::size_t k = 0; k < 208; ++k) {
        difference += std::pow(off.corrected[k] - run.corrected[k], 2.0);
        reference += std::pow(run.corrected[k] - final, 2.0);
    }
    check(std::sqrt(difference / reference) > 0.2, "a one-cycle misalignment scores above 20%");
});

test::Register stronger_kp("model compare: Kp x 1.5 scores above 20%", [](test::Checker& check) {
    const LoopParameters p = nominal();
    LoopParameters stronger = p;
    for (double& kp : stronger.kp)
        kp *= 1.5;
    const PhaseTrace run = stand_in(p, 700);
    const Comparison result = compare_runs(stronger, start_at_1842(), run, 2e-6);
    check(result.error_pct > 20.0, "Kp x 1.5 scored " + std::to_string(result.error_pct) + "%");
    LoopParameters same = p;
    const Comparison unchanged = compare_runs(same, start_at_1842(), run, 2e-6);
    check(unchanged.error_pct < 1e-6, "the unchanged model still scores 0");
});

test::Register alignment("model compare: codes that are absent or repeated fail", [](test::Checker& check) {
    const std::vector<int> sequence = {17, 18, 16, 17, 19, 17, 18, 16, 17, 20};
    check.equal(static_cast<long long>(align_codes(sequence, {19, 17, 18})), 4, "unique match");
    check(fails([&] { align_codes(sequence, {21, 17}); }, "appear nowhere"), "absent codes fail");
    check(fails([&] { align_codes(sequence, {17, 18, 16}); }, "appear at modulator cycles 0 and 5"),
          "repeated codes fail");
});

test::Register traces("model compare: trace files", [](test::Checker& check) {
    const std::string path = test::scratch() + "/trace.txt";
    auto write = [&](const std::string& text) {
        std::ofstream file(path);
        file << text;
    };
    write("time_us error_ps corrected_ps\n1.0 250 250\n1.0096 240 238\n");
    const PhaseTrace trace = read_trace(path);
    check.equal(static_cast<long long>(trace.time.size()), 2, "cycles");
    check.near(trace.corrected[1], 238e-12, 1e-18, "corrected error in seconds");
    check(fails([&] { read_trace(test::scratch() + "/none.txt"); }, "cannot open"), "a missing trace fails");
    write("time error corrected\n1.0 250 250\n1.1 240 238\n");
    check(fails([&] { read_trace(path); }, "does not start"), "a wrong header fails");
    write("time_us error_ps corrected_ps\n1.0 250 250\n1.1 240 x\n");
    check(fails([&] { read_trace(path); }, "not three numbers"), "a garbled line fails");
    write("time_us error_ps corrected_ps\n1.0 250 250\n0.9 240 238\n");
    check(fails([&] { read_trace(path); }, "does not rise"), "time that falls fails");
});
