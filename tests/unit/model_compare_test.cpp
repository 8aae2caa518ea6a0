#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"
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

// the nominal file with band 8 alone in its tuning and kp tables, written to the scratch folder
std::string one_band_file()
{
    std::ifstream input(test::cases() + "/model_nominal.params");
    const std::string path = test::scratch() + "/one_band.params";
    std::ofstream output(path);
    std::string line;
    bool cutting = false;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string first, name;
        words >> first >> name;
        if (first == "table")
            cutting = name == "tuning" || name == "kp";
        else if (first == "end")
            cutting = false;
        else if (cutting && first != "8")
            continue;
        output << line << "\n";
    }
    return path;
}

struct Run {
    int status = 0;
    std::string out;
    std::string err;
};

Run model(const std::vector<std::string>& arguments)
{
    std::ostringstream out, err;
    Run run;
    run.status = run_model(arguments, out, err);
    run.out = out.str();
    run.err = err.str();
    return run;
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
    check.equal(static_cast<long long>(result.model.corrected.size()), static_cast<long long>(result.cycles),
                "the model's trace holds every compared cycle");
    double largest = 0.0;
    for (std::size_t k = 0; k < result.cycles; ++k)
        largest = std::max(largest, std::abs(result.model.corrected[k] - run.corrected[k]));
    check.near(largest, 0.0, 1e-15, "the model's trace is the run's, cycle by cycle");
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

test::Register short_record("model compare: a record that closes soon after reset", [](test::Checker& check) {
    // a microsecond of this channel's codes from cycle 10 recurs 104 cycles on
    const LoopParameters p = nominal();
    const PhaseTrace run = model_start(p, start_at_1842(), 10, 110);
    check(fails([&] { compare_runs(p, start_at_1842(), run, 1e-6); }, "appear at modulator cycles 10 and 114"),
          "the full search finds the codes twice");
    const Comparison result = compare_runs(p, start_at_1842(), run, 1e-6, 64);
    check.equal(static_cast<long long>(result.first_code), 10, "aligned within the first 64 cycles");
    check.near(result.error_pct, 0.0, 1e-6, "model error");
    check(fails([&] { compare_runs(p, start_at_1842(), run, 1e-6, 8); }, "appear nowhere"),
          "a search that stops short of the run fails");
    check(fails([&] { compare_runs(p, start_at_1842(), run, 1e-6, 0); }, "at least one"), "an empty search fails");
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

test::Register one_band_compare("model compare: a file with the settling run's band alone", [](test::Checker& check) {
    const LoopParameters full = nominal();
    const LoopParameters one = LoopParameters::read(one_band_file());
    check(one.has_band(8) && one.bands().size() == 1, "band 8 alone");
    const PhaseTrace run = stand_in(full, 700);
    const Comparison result = compare_runs(one, start_at_1842(), run, 2e-6);
    check.equal(static_cast<long long>(result.first_code), 700, "aligned on the run's modulator cycle");
    check.near(result.error_pct, 0.0, 1e-6, "the one-band model matches the full one");
});

test::Register one_band_commands("model compare: commands on a one-band file", [](test::Checker& check) {
    const std::string path = one_band_file();
    const Run figures = model({"figures", "--params", path});
    check.equal(figures.status, 2, "figures exit status");
    check(figures.err.find("figures needs all 16 bands") != std::string::npos
              && figures.err.find("lacks bands 0 to 7 and 9 to 15") != std::string::npos,
          "figures said '" + figures.err + "'");
    check(figures.out.empty(), "figures printed nothing");

    const Run logic = model({"logic", "--params", path});
    check.equal(logic.status, 2, "logic exit status");
    check(logic.err.find("the logic bench needs all 16 bands") != std::string::npos, "logic said '" + logic.err + "'");

    // the band is checked before the trace and record are read
    auto compare = [&](const std::string& band) {
        return model({"compare", "--params", path, "--trace", test::scratch() + "/none.txt", "--record",
                      test::scratch() + "/none.raw", "--div", "v(div)", "--p", "v(p0),v(p1),v(p2),v(p3),v(p4)",
                      "--threshold", "0.6", "--int", "17", "--frac", "11937634", "--band", band, "--trim", "34",
                      "--vint", "0.63"});
    };
    const Run missing = compare("7");
    check.equal(missing.status, 2, "compare on band 7 exit status");
    check(missing.err.find("no tuning curve of band 7, which compare --band needs") != std::string::npos,
          "compare on band 7 said '" + missing.err + "'");
    const Run present = compare("8");
    check.equal(present.status, 2, "compare on band 8 stops at the missing trace");
    check(present.err.find("cannot open trace") != std::string::npos, "compare on band 8 said '" + present.err + "'");
});
