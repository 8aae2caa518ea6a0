#include <cmath>
#include <complex>
#include <string>
#include <vector>

#include "check.hpp"
#include "record.hpp"
#include "spur.hpp"
#include "synthetic.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double fref = 104e6;
constexpr double period = 1.0 / fref;
constexpr double first_edge = 10e-9;

// a control voltage: the ripple at fref on a large slow wander and a drift
double control(double t, double ripple, double phase)
{
    return 0.6 + 0.03 * std::sin(2.0 * pi * 3.1e6 * t) + 2e4 * t + ripple * std::cos(2.0 * pi * fref * t + phase);
}

void write_control_record(const std::string& path, double vprop_ripple, double vint_ripple, std::size_t periods,
                          bool still_vint = false)
{
    std::vector<double> rising;
    std::vector<double> falling;
    for (std::size_t k = 0; k < periods; ++k) {
        rising.push_back(first_edge + static_cast<double>(k) * period);
        falling.push_back(first_edge + (static_cast<double>(k) + 0.5) * period);
    }
    test::Waveform vprop;
    test::Waveform vint;
    const double end = first_edge + static_cast<double>(periods) * period;
    for (double t = 0.0; t <= end; t += period / 40.0) {
        vprop.push_back({t, control(t, vprop_ripple, 0.4)});
        vint.push_back({t, still_vint ? 0.6 : control(t, vint_ripple, -1.1)});
    }
    test::write_record(path, {"v(ref_pfd)", "v(vprop)", "v(vint)"},
                       {test::logic_wave(rising, falling, 0.0, 1.2, 50e-12), vprop, vint});
}

std::vector<std::string> command(const std::string& record, const std::string& kp, const std::string& ki)
{
    return {"spur", "--record", record, "--ref", "v(ref_pfd)", "--vprop", "v(vprop)", "--vint", "v(vint)",
            "--threshold", "0.6", "--fref", "104e6", "--lead", "2", "--cycles", "16",
            "--kp-mhz-per-v", kp, "--ki-mhz-per-v", ki, "--gain-band-mhz", "1842", "--channel-mhz", "1842"};
}

test::Register ripple_known("spur: a ripple under a slow wander keeps its amplitude and phase", [](test::Checker& check) {
    std::vector<double> time;
    std::vector<double> value;
    for (double t = 0.0; t <= 200e-9; t += period / 40.0) {
        time.push_back(t);
        value.push_back(control(t, 250e-6, 0.7));
    }
    const double begin = first_edge + 1.5 * period;
    const std::complex<double> amplitude =
        lifsynth::windowed_amplitude(time, value, begin, begin + 16.0 * period, fref);
    check.near(std::abs(amplitude), 250e-6, 2.5e-6, "amplitude");
    check.near(std::arg(amplitude), 0.7, 0.01, "phase");

    // the 3.1 MHz wander alone leaves almost nothing in the bin
    std::vector<double> wander;
    for (double t : time)
        wander.push_back(control(t, 0.0, 0.0));
    check(std::abs(lifsynth::windowed_amplitude(time, wander, begin, begin + 16.0 * period, fref)) < 2e-6,
          "wander kept out");
    bool refused = false;
    try {
        lifsynth::windowed_amplitude(time, value, begin, begin + 6.0 * period, fref);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "a window of six periods is refused");
});

test::Register sideband_known("spur: narrow-band FM sidebands, both gains in both orders", [](test::Checker& check) {
    // 30 MHz/V x 200 uV = 6 kHz and 65 MHz/V x 50 uV = 3.25 kHz, 9.25 kHz over 2 x 104 MHz
    const lifsynth::SpurEstimate spur = lifsynth::reference_spur(200e-6, 50e-6, 30e6, 65e6, fref);
    check.near(spur.prop_deviation, 6000.0, 1e-6, "proportional deviation");
    check.near(spur.int_deviation, 3250.0, 1e-6, "integral deviation");
    check.near(spur.spur_dbc, 20.0 * std::log10(9250.0 / 208e6), 1e-9, "spur");
    check.near(spur.spur_dbc, -87.04, 0.01, "spur in dBc");
    check.near(spur.prop_dbc, -90.80, 0.01, "proportional alone");
    const lifsynth::SpurEstimate swapped = lifsynth::reference_spur(200e-6, 50e-6, 65e6, 30e6, fref);
    check.near(swapped.spur_dbc, 20.0 * std::log10(14500.0 / 208e6), 1e-9, "gains swapped");
    bool refused = false;
    try {
        lifsynth::reference_spur(1e-12, 50e-6, 30e6, 65e6, fref);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "no ripple is refused");
    refused = false;
    try {
        lifsynth::reference_spur(200e-6, 50e-6, -30e6, 65e6, fref);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "a negative gain is refused");
});

test::Register channel_gain("spur: gains move to the channel as the cube of frequency", [](test::Checker& check) {
    check.near(lifsynth::gain_at_channel(30e6, 1792e6, 1842e6), 30e6 * 1.08606, 100.0, "up from a lower band");
    check.near(lifsynth::gain_at_channel(30e6, 1892e6, 1842e6), 30e6 * 0.922796, 100.0, "down from a higher band");
    bool refused = false;
    try {
        lifsynth::gain_at_channel(30e6, 1600e6, 1842e6);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "a band 13% away is refused");
});

test::Register spur_command("spur: the command reads both pins", [](test::Checker& check) {
    const std::string path = test::scratch() + "/spur_record.txt";
    write_control_record(path, 200e-6, 50e-6, 20);
    const test::RunOutput result = test::run(command(path, "30", "65"));
    check.equal(result.status, 0, "status, stderr: " + result.err);
    check.near(result.figure("vprop_ripple_uv"), 200.0, 2.0, "vprop ripple");
    check.near(result.figure("vint_ripple_uv"), 50.0, 0.5, "vint ripple");
    check.near(result.figure("ref_spur_dbc"), -87.04, 0.1, "spur");
    const test::RunOutput swapped = test::run(command(path, "65", "30"));
    check.near(swapped.figure("ref_spur_dbc"), 20.0 * std::log10(14500.0 / 208e6), 0.1, "gains swapped");
    std::vector<std::string> lower_band = command(path, "30", "65");
    lower_band[lower_band.size() - 3] = "1792";
    const test::RunOutput moved = test::run(lower_band);
    check.near(moved.figure("kp_mhz_per_v"), 30.0 * 1.0860, 0.01, "Kp at the channel");
    check.near(moved.figure("ref_spur_dbc"), -87.04 + 20.0 * std::log10(1.0860), 0.1, "spur at the channel");
});

test::Register spur_refused("spur: missing and garbled inputs fail", [](test::Checker& check) {
    const std::string missing = test::scratch() + "/no_such_spur.txt";
    const test::RunOutput absent = test::run(command(missing, "30", "65"));
    check.equal(absent.status, 2, "missing record");
    check(!test::has_figure_line(absent.out), "no figures");

    const std::string path = test::scratch() + "/spur_short.txt";
    write_control_record(path, 200e-6, 50e-6, 12);
    check.equal(test::run(command(path, "30", "65")).status, 2, "too few reference edges");

    const std::string flat = test::scratch() + "/spur_flat.txt";
    write_control_record(flat, 200e-6, 0.0, 20, true);
    check.equal(test::run(command(flat, "30", "65")).status, 2, "a vint with no ripple at all");
    check.equal(test::run(command(path, "thirty", "65")).status, 2, "a gain that is no number");
    std::vector<std::string> no_vint = command(flat, "30", "65");
    no_vint[8] = "v(nothing)";
    check.equal(test::run(no_vint).status, 2, "a missing column");
});

}  // namespace
