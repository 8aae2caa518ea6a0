#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "record.hpp"
#include "sequence.hpp"
#include "synthetic.hpp"

namespace {

constexpr double fref = 104e6;

lifsynth::MashSequence parse(const std::string& text)
{
    std::istringstream input(text);
    return lifsynth::parse_mash(input, "text");
}

bool refused(const std::string& text)
{
    try {
        parse(text);
    } catch (const lifsynth::MeasureError&) {
        return true;
    }
    return false;
}

// one column of a rawfile, its scale being column 0
std::vector<double> raw_column(const std::string& path, std::size_t column, std::size_t columns)
{
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line) && line != "Values:") {
    }
    std::vector<double> values;
    double value = 0.0;
    std::size_t field = 0;
    std::string word;
    while (file >> word) {
        // each point begins with its number, then one value a column
        if (field % (columns + 1) == column + 1) {
            value = std::stod(word);
            values.push_back(value);
        }
        ++field;
    }
    return values;
}

std::vector<std::string> trains_arguments(const std::string& mash, const std::string& raw)
{
    return {"edge-trains", "--mash", mash, "--fref", "104e6", "--cycles", "16", "--lead", "2",
            "--start", "10e-9", "--edge", "100e-12", "--vdd", "1.2", "--raw", raw};
}

test::Register known_phase("sequence: quantization phase of a short record", [](test::Checker& check) {
    // FRAC = 2^23 is half a VCO period a cycle
    const lifsynth::MashSequence sequence = parse("# int_ratio 17\n# frac 8388608\n1\n0\n-1\n2\n");
    check.equal(sequence.integer, 17, "ratio");
    check.equal(static_cast<long long>(sequence.y.size()), 4, "values");
    const std::vector<double> phase = lifsynth::quantization_phase(sequence, fref);
    const double vco = 1.0 / (fref * 17.5);
    const std::vector<double> expected{0.0, 0.5 * vco, 0.0, -1.5 * vco, 0.0};
    check.equal(static_cast<long long>(phase.size()), 5, "phases");
    for (std::size_t k = 0; k < expected.size() && k < phase.size(); ++k)
        check.near(phase[k], expected[k], 1e-18, "phase " + std::to_string(k));
});

test::Register garbled_mash("sequence: garbled modulator records are refused", [](test::Checker& check) {
    check(!refused("# int_ratio 17\n# frac 11937634\n0\n2\n"), "a good record is read");
    check(refused("# frac 11937634\n0\n2\n"), "no ratio");
    check(refused("# int_ratio 17\n0\n2\n"), "no fraction");
    check(refused("# int_ratio 17\n# frac 16777216\n0\n"), "fraction out of range");
    check(refused("# int_ratio 17\n# frac 11937634\n"), "no values");
    check(refused("# int_ratio 17\n# frac 11937634\n0\n1.5\n"), "a value that is no integer");
    check(refused("# int_ratio 17\n# frac 11937634\n0\n2 1\n"), "two values on a line");
    check(refused("# int_ratio 17\n# frac 11937634\n0\n5\n"), "a value above the modulator's range");
    check(refused("# int_ratio 17\n# frac 11937634\n-4\n"), "a value below the modulator's range");
    check(refused("# int_ratio x\n# frac 11937634\n0\n"), "a ratio that is no integer");
});

test::Register window_spread("sequence: the judged window has the record's phase spread", [](test::Checker& check) {
    const lifsynth::MashSequence sequence = lifsynth::read_mash(test::cases() + "/mash_y_1842.txt");
    const std::vector<double> phase = lifsynth::quantization_phase(sequence, fref);
    const lifsynth::PhaseWindow window = lifsynth::choose_window(phase, 100, 16, 0.02);
    check(window.first >= 100, "window after the skip");
    check.near(window.mean_abs / window.record_mean_abs, 1.0, 0.02, "mean absolute phase");
    check.near(window.rms / window.record_rms, 1.0, 0.02, "rms phase");
    // the record's own spread at 1842 MHz, about 0.31 ns mean absolute and 0.38 ns rms
    check.near(window.record_mean_abs, 312.4e-12, 1e-12, "record mean absolute phase");
    check.near(window.record_rms, 376.8e-12, 1e-12, "record rms phase");
    bool refused_short = false;
    try {
        lifsynth::choose_window(phase, 4090, 16, 0.02);
    } catch (const lifsynth::MeasureError&) {
        refused_short = true;
    }
    check(refused_short, "a window past the end is refused");
});

test::Register trains_known("sequence: edge trains carry the centred phase", [](test::Checker& check) {
    const std::vector<double> phase{-300e-12, 100e-12, 200e-12};
    const double period = 1.0 / fref;
    const lifsynth::EdgeTrains trains = lifsynth::edge_trains(phase, 10e-9, period, 100e-12, 1.2);
    check.equal(static_cast<long long>(trains.ref.size()), 2 + 3 * 8, "ref entries");
    check.equal(static_cast<long long>(trains.div.size()), 2 + 3 * 8, "div entries");
    for (std::size_t k = 0; k < 3; ++k) {
        const std::size_t entry = 2 + 8 * k;
        check.near(trains.ref[entry], 10e-9 + static_cast<double>(k) * period, 1e-18, "ref edge " + std::to_string(k));
        check.near(trains.div[entry] - trains.ref[entry], phase[k], 1e-18, "div edge " + std::to_string(k));
        check.near(trains.div[entry + 3], 1.2, 0.0, "div high " + std::to_string(k));
        check.near(trains.div_shift[entry], 1.0, 0.0, "time entry shifts");
        check.near(trains.div_shift[entry + 1], 0.0, 0.0, "level entry holds");
    }
    bool refused_wide = false;
    try {
        lifsynth::edge_trains({5e-9}, 10e-9, period, 100e-12, 1.2);
    } catch (const lifsynth::MeasureError&) {
        refused_wide = true;
    }
    check(refused_wide, "a phase over half a period is refused");
});

test::Register trains_command("sequence: edge-trains writes centred trains", [](test::Checker& check) {
    const std::string raw = test::scratch() + "/trains.raw";
    const test::RunOutput result = test::run(trains_arguments(test::cases() + "/mash_y_1842.txt", raw));
    check.equal(result.status, 0, "status, stderr: " + result.err);
    check.near(result.figure("record_phase_rms_ps"), 376.8, 0.1, "record rms");
    const std::vector<double> ref = raw_column(raw, 1, 4);
    const std::vector<double> div = raw_column(raw, 2, 4);
    check.equal(static_cast<long long>(ref.size()), 2 + 18 * 8, "entries");
    if (ref.size() != div.size() || ref.size() != 2 + 18 * 8)
        return;
    double mean = 0.0;
    double mean_abs = 0.0;
    for (std::size_t k = 2; k < 18; ++k)
        mean += (div[2 + 8 * k] - ref[2 + 8 * k]) / 16.0;
    for (std::size_t k = 2; k < 18; ++k)
        mean_abs += std::fabs(div[2 + 8 * k] - ref[2 + 8 * k]) / 16.0;
    check.near(mean, 0.0, 1e-15, "judged phases centred");
    check.near(mean_abs * 1e12, result.figure("sequence_phase_mean_abs_ps"), 0.01, "judged mean absolute phase");
    check.near(ref[2], 10e-9, 1e-18, "first ref edge");
});

test::Register trains_refused("sequence: edge-trains fails on a missing or short record", [](test::Checker& check) {
    const std::string raw = test::scratch() + "/trains_missing.raw";
    const test::RunOutput missing = test::run(trains_arguments(test::scratch() + "/no_such_mash.txt", raw));
    check.equal(missing.status, 2, "missing record");
    check(!test::has_figure_line(missing.out), "no figures from a missing record");
    const std::string short_record = test::scratch() + "/mash_short.txt";
    std::ofstream(short_record) << "# int_ratio 17\n# frac 11937634\n0\n2\n1\n";
    const test::RunOutput few = test::run(trains_arguments(short_record, raw));
    check.equal(few.status, 2, "short record");
    check(!std::ifstream(raw).good(), "no trains written");
});

}  // namespace
