#include <cmath>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "pump.hpp"
#include "record.hpp"
#include "synthetic.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double fref = 104e6;
constexpr double period = 1.0 / fref;
constexpr double vdd = 1.2;
constexpr double icp = 300e-6;
constexpr double first_edge = 20e-9;

// A pump scene: per-cycle offsets of div and the charge that the pump delivers
struct PumpScene {
    std::vector<double> offsets;
    std::vector<double> charges;
};

// ref, div and a current of one rectangular pulse a cycle, each pulse starting at the
// earlier of the two edges and carrying the charge of its cycle
void write_pump_record(const std::string& path, const PumpScene& scene, bool with_current = true,
                       std::size_t drop_div = SIZE_MAX)
{
    std::vector<double> ref_rise;
    std::vector<double> ref_fall;
    std::vector<double> div_rise;
    std::vector<double> div_fall;
    test::Waveform current{{0.0, 0.0}};
    const double ramp = 10e-12;
    for (std::size_t k = 0; k < scene.offsets.size(); ++k) {
        const double edge = first_edge + static_cast<double>(k) * period;
        ref_rise.push_back(edge);
        ref_fall.push_back(edge + 0.5 * period);
        if (k != drop_div) {
            div_rise.push_back(edge + scene.offsets[k]);
            div_fall.push_back(edge + scene.offsets[k] + 0.5 * period);
        }
        // 1 ns wide, so that the ramps never overlap; the height sets the charge
        const double start = edge + std::min(0.0, scene.offsets[k]);
        const double width = 1e-9;
        const double height = scene.charges[k] / width;
        current.push_back({start - 0.5 * ramp, 0.0});
        current.push_back({start + 0.5 * ramp, height});
        current.push_back({start + width - 0.5 * ramp, height});
        current.push_back({start + width + 0.5 * ramp, 0.0});
    }
    const double end = first_edge + static_cast<double>(scene.offsets.size()) * period;
    current.push_back({end, 0.0});
    std::vector<std::string> names{"v(ref)", "v(div)"};
    std::vector<test::Waveform> columns{test::logic_wave(ref_rise, ref_fall, 0.0, vdd, 50e-12),
                                        test::logic_wave(div_rise, div_fall, 0.0, vdd, 50e-12)};
    if (with_current) {
        names.push_back("i(vmprop)");
        columns.push_back(current);
    }
    test::write_record(path, names, columns);
}

PumpScene scene_from(const std::vector<double>& offsets, const std::function<double(std::size_t)>& charge)
{
    PumpScene scene;
    scene.offsets = offsets;
    for (std::size_t k = 0; k < offsets.size(); ++k)
        scene.charges.push_back(charge(k));
    return scene;
}

double edge_time(std::size_t k)
{
    return first_edge + static_cast<double>(k) * period;
}

// Open-loop offsets of the recorded modulator output at 1842 MHz, with the mean removed
std::vector<double> mash_offsets(std::size_t count)
{
    const test::MashRecord mash = test::read_mash_record(test::cases() + "/mash_y_1842.txt");
    const double ratio = mash.integer + static_cast<double>(mash.fraction) / 16777216.0;
    const double vco_period = 1.0 / (fref * ratio);
    std::vector<double> offsets;
    double sum = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        sum += mash.y.at(k + 100) - static_cast<double>(mash.fraction) / 16777216.0;
        offsets.push_back(vco_period * sum);
    }
    double mean = 0.0;
    for (double offset : offsets)
        mean += offset / static_cast<double>(count);
    for (double& offset : offsets)
        offset -= mean;
    return offsets;
}

std::vector<std::string> arguments(const std::string& record, const std::string& test_case)
{
    return {"pump", "--record", record, "--ref", "v(ref)", "--div", "v(div)", "--current", "i(vmprop)",
            "--threshold", "0.6", "--fref", "104e6", "--icp", "300e-6", "--case", test_case,
            "--limit-pct", "10", "--limit-deg", "10", "--tone-limit-pct", "5"};
}

std::vector<std::string> with(std::vector<std::string> base, const std::vector<std::string>& more)
{
    base.insert(base.end(), more.begin(), more.end());
    return base;
}

test::Register integral("pump: integral between samples", [](test::Checker& check) {
    const std::vector<double> time{0.0, 1.0, 2.0, 4.0};
    const std::vector<double> value{0.0, 2.0, 2.0, -2.0};
    check.near(lifsynth::integrate(time, value, 0.0, 4.0), 3.0, 1e-12, "whole record");
    check.near(lifsynth::integrate(time, value, 0.5, 1.5), 1.75, 1e-12, "window inside two rows");
    check.near(lifsynth::integrate(time, value, 3.0, 4.0), -1.0, 1e-12, "falling part");
    bool refused = false;
    try {
        lifsynth::integrate(time, value, -1.0, 1.0);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "window before the record is refused");
});

test::Register constant_known("pump: constant offset gives its charge", [](test::Checker& check) {
    const PumpScene scene = scene_from(std::vector<double>(64, 100e-12), [](std::size_t) { return icp * 100e-12; });
    const std::string path = test::scratch() + "/pump_constant.txt";
    write_pump_record(path, scene);
    const test::RunOutput result = test::run(arguments(path, "constant"));
    check.equal(result.status, 0, "status, stderr: " + result.err);
    check.near(result.figure("constant_charge_fc"), 30.0, 0.01, "charge");
    check.near(result.figure("constant_offset_ps"), 100.0, 0.1, "offset");
    check.near(result.figure("constant_gain"), 1.0, 1e-3, "gain");
    check.near(result.figure("tone_pct"), 0.0, 0.01, "tone");
    check.equal(static_cast<long long>(result.figure("constant_cycles")), 64, "whole cycles");
});

test::Register constant_tone("pump: a tone on a constant offset is caught", [](test::Checker& check) {
    // 10% at 3.25 MHz, bin 2 of 64 cycles
    const PumpScene scene = scene_from(std::vector<double>(64, 100e-12), [](std::size_t k) {
        return icp * 100e-12 * (1.0 + 0.1 * std::sin(2.0 * pi * 3.25e6 * edge_time(k)));
    });
    const std::string path = test::scratch() + "/pump_tone.txt";
    write_pump_record(path, scene);
    const test::RunOutput result = test::run(arguments(path, "constant"));
    check.equal(result.status, 1, "status");
    check.near(result.figure("tone_pct"), 10.0, 0.2, "tone");
    check.near(result.figure("tone_mhz"), 3.25, 0.01, "tone frequency");
});

test::Register tone_largest("pump: the larger of two tones, in both orders", [](test::Checker& check) {
    const std::size_t n = 64;
    for (int order = 0; order < 2; ++order) {
        const double first = order == 0 ? 0.05 : 0.08;
        const double second = order == 0 ? 0.08 : 0.05;
        std::vector<double> charge;
        for (std::size_t i = 0; i < n; ++i) {
            const double x = static_cast<double>(i) / static_cast<double>(n);
            charge.push_back(1.0 + first * std::cos(2.0 * pi * 3.0 * x) + second * std::sin(2.0 * pi * 7.0 * x));
        }
        const lifsynth::Steadiness steady = lifsynth::steadiness(charge, fref);
        const double bin = fref / static_cast<double>(n);
        check.near(steady.tone, 0.08, 1e-9, "tone, order " + std::to_string(order));
        check.near(steady.tone_frequency, (order == 0 ? 7.0 : 3.0) * bin, 1.0, "frequency, order " + std::to_string(order));
        check.near(steady.mean, 1.0, 1e-12, "mean");
    }
});

test::Register sequence_known("pump: modulator sequence at its charge", [](test::Checker& check) {
    const std::vector<double> offsets = mash_offsets(80);
    const std::string path = test::scratch() + "/pump_sequence.txt";
    const PumpScene scene = scene_from(offsets, [&](std::size_t k) { return icp * offsets[k] + 5e-15; });
    write_pump_record(path, scene);
    const test::RunOutput result = test::run(arguments(path, "sequence"));
    check.equal(result.status, 0, "status, stderr: " + result.err);
    check.near(result.figure("charge_rms_error_pct"), 0.0, 0.05, "error");
    check.near(result.figure("static_charge_fc"), 5.0, 0.01, "static charge");
    check(result.figure("offset_rms_ps") > 200.0, "offset rms is the modulator's");
});

test::Register sequence_gain("pump: a pump of twice the current is caught", [](test::Checker& check) {
    const std::vector<double> offsets = mash_offsets(80);
    const std::string path = test::scratch() + "/pump_double.txt";
    write_pump_record(path, scene_from(offsets, [&](std::size_t k) { return 2.0 * icp * offsets[k]; }));
    const test::RunOutput result = test::run(arguments(path, "sequence"));
    check.equal(result.status, 1, "status");
    check.near(result.figure("charge_rms_error_pct"), 100.0, 0.1, "error");
});

test::Register sequence_sign("pump: a swapped sign is caught", [](test::Checker& check) {
    const std::vector<double> offsets = mash_offsets(80);
    const std::string path = test::scratch() + "/pump_swapped.txt";
    write_pump_record(path, scene_from(offsets, [&](std::size_t k) { return -icp * offsets[k]; }));
    const test::RunOutput plain = test::run(arguments(path, "sequence"));
    check.equal(plain.status, 1, "status");
    check.near(plain.figure("charge_rms_error_pct"), 200.0, 0.1, "error");
    const test::RunOutput inverted = test::run(with(arguments(path, "sequence"), {"--inverted"}));
    check.equal(inverted.status, 0, "inverted pump, status");
    check.near(inverted.figure("charge_rms_error_pct"), 0.0, 0.05, "inverted pump, error");
});

std::vector<double> sine_offsets(std::size_t count, double amplitude)
{
    std::vector<double> offsets;
    for (std::size_t k = 0; k < count; ++k)
        offsets.push_back(amplitude * std::sin(2.0 * pi * 3.1e6 * edge_time(k)));
    return offsets;
}

test::Register sine_known("pump: sine transfer, known gain and phase", [](test::Checker& check) {
    const std::vector<double> offsets = sine_offsets(80, 200e-12);
    const std::string path = test::scratch() + "/pump_sine.txt";
    write_pump_record(path, scene_from(offsets, [](std::size_t k) {
        return 0.8 * icp * 200e-12 * std::sin(2.0 * pi * 3.1e6 * edge_time(k) - pi / 6.0) + 3e-15;
    }));
    const test::RunOutput result = test::run(with(arguments(path, "sine"), {"--frequency", "3.1e6"}));
    check.equal(result.status, 1, "status, a gain of 0.8 is out");
    check.near(result.figure("gain"), 0.8, 1e-3, "gain");
    check.near(result.figure("phase_deg"), -30.0, 0.05, "phase");
    check.near(result.figure("sine_amplitude_ps"), 200.0, 0.2, "amplitude");
});

test::Register sine_flipped("pump: sine transfer, a swapped sign is 180 degrees", [](test::Checker& check) {
    const std::vector<double> offsets = sine_offsets(80, 200e-12);
    const std::string path = test::scratch() + "/pump_sine_flipped.txt";
    write_pump_record(path, scene_from(offsets, [&](std::size_t k) { return -icp * offsets[k]; }));
    const test::RunOutput result = test::run(with(arguments(path, "sine"), {"--frequency", "3.1e6"}));
    check.equal(result.status, 1, "status");
    check.near(result.figure("gain"), 1.0, 1e-3, "gain");
    check.near(std::fabs(result.figure("phase_deg")), 180.0, 0.05, "phase");
    const test::RunOutput same = test::run(with(arguments(path, "sine"), {"--frequency", "3.1e6", "--inverted"}));
    check.equal(same.status, 0, "inverted pump, status");
    check.near(same.figure("phase_deg"), 0.0, 0.05, "inverted pump, phase");
});

test::Register sine_fit("pump: sine fit coefficients", [](test::Checker& check) {
    std::vector<double> time;
    std::vector<double> value;
    for (int i = 0; i < 50; ++i) {
        time.push_back(i * period);
        value.push_back(2.0 + 3.0 * std::sin(2.0 * pi * 3.1e6 * time.back() + 1.0));
    }
    const lifsynth::Sinusoid fit = lifsynth::fit_sinusoid(time, value, 3.1e6);
    check.near(fit.amplitude, 3.0, 1e-9, "amplitude");
    check.near(fit.phase, 1.0, 1e-9, "phase");
    check.near(fit.offset, 2.0, 1e-9, "offset");
    bool refused = false;
    try {
        lifsynth::fit_sinusoid(std::vector<double>(time.begin(), time.begin() + 10),
                               std::vector<double>(value.begin(), value.begin() + 10), 3.1e6);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "less than one period is refused");
});

test::Register broken_records("pump: missing or garbled records fail", [](test::Checker& check) {
    const PumpScene scene = scene_from(std::vector<double>(40, 100e-12), [](std::size_t) { return 30e-15; });

    const test::RunOutput absent = test::run(arguments(test::scratch() + "/pump_absent.txt", "constant"));
    check.equal(absent.status, 2, "missing file");
    check(absent.out.empty(), "no figures for a missing file");

    const std::string no_current = test::scratch() + "/pump_no_current.txt";
    write_pump_record(no_current, scene, false);
    const test::RunOutput column = test::run(arguments(no_current, "constant"));
    check.equal(column.status, 2, "missing current column");
    check(column.err.find("no column 'i(vmprop)'") != std::string::npos, "message: " + column.err);

    const std::string good = test::scratch() + "/pump_good.txt";
    write_pump_record(good, scene);
    std::ifstream input(good);
    std::ofstream output(test::scratch() + "/pump_garbled.txt");
    std::string line;
    for (int i = 0; std::getline(input, line); ++i)
        output << (i == 200 ? line.substr(0, line.size() / 2) + " x" : line) << "\n";
    output.close();
    const test::RunOutput garbled = test::run(arguments(test::scratch() + "/pump_garbled.txt", "constant"));
    check.equal(garbled.status, 2, "garbled line");
    check(garbled.out.empty(), "no figures for a garbled record");

    const std::string slipped = test::scratch() + "/pump_slipped.txt";
    write_pump_record(slipped, scene, true, 20);
    const test::RunOutput slip = test::run(arguments(slipped, "constant"));
    check.equal(slip.status, 2, "missing div edge");
    check(slip.err.find("div edges") != std::string::npos, "message: " + slip.err);

    const test::RunOutput short_run = test::run(with(arguments(good, "constant"), {"--start", "0.35e-6"}));
    check.equal(short_run.status, 2, "too few cycles after the start");
});

}  // namespace
