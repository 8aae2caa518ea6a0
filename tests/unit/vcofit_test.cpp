#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "record.hpp"
#include "synthetic.hpp"
#include "vcofit.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

struct Truth {
    double f0 = 1.842e9;
    double ki = 65e6;
    double kp = 30e6;
    double kii = 40e6;
    double kpp = -20e6;
    double kip = 15e6;
    double ki_ratio = 0.78;
    double ki_tau = 30e-9;
    double kp_ratio = 0.8;
    double kp_tau = 45e-9;
    double cint = 1.4e-12;
    double cint_fast = 0.5e-12;
    double cprop = 0.2e-12;
    double cprop_bend = -0.3e-12;
    double charge_tau = 5e-9;
    double leakage = 1e-9;
    double drift = 1.5e12;
    double vint0 = 0.63;
    double vprop0 = 0.6;
};

// Piecewise-linear control: (time, offset) corners
using Schedule = std::vector<std::pair<double, double>>;

double at(const Schedule& schedule, double t)
{
    if (t <= schedule.front().first)
        return schedule.front().second;
    for (std::size_t i = 1; i < schedule.size(); ++i)
        if (t <= schedule[i].first) {
            const auto& [t0, v0] = schedule[i - 1];
            const auto& [t1, v1] = schedule[i];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return schedule.back().second;
}

Schedule steps(const std::vector<std::pair<double, double>>& levels, double ramp)
{
    Schedule schedule = {{0.0, levels.front().second}};
    for (std::size_t i = 1; i < levels.size(); ++i) {
        schedule.push_back({levels[i].first, levels[i - 1].second});
        schedule.push_back({levels[i].first + ramp, levels[i].second});
    }
    return schedule;
}

// Pins fed from their sources through a resistor: the pin's settling time constant and the
// peak of its ripple at twice the tank frequency, none by default
struct Pins {
    double tau = 0.0;
    double ripple = 0.0;
};

// Columns of a fit transient from a known oscillator, with the lags integrated on a fine grid
lifsynth::VcoRecord make_record(const Truth& truth, bool rising, const Pins& pins = Pins())
{
    const double ramp = 100e-12;
    const double di = 0.03;
    const double dp = 0.3;
    const Schedule vint = steps({{0, 0}, {40e-9, di}, {100e-9, -di}, {280e-9, 0}}, ramp);
    const Schedule vprop = steps({{0, 0}, {160e-9, dp}, {220e-9, -dp}, {340e-9, dp / 2}}, ramp);

    lifsynth::VcoRecord record;
    const double row = 10e-12;
    const int fine = 20;
    double lag_i = 0.0;
    double lag_p = 0.0;
    double charge_lag = 0.0;
    double pin_i = 0.0;
    double pin_p = 0.0;
    double phase = 0.0;
    double last_frequency = 0.0;
    for (int n = 0; n <= 40000; ++n) {
        const double t = n * row;
        if (n > 0) {
            // lags and phase over the row, midpoint rule on the fine grid
            const double h = row / fine;
            for (int m = 0; m < fine; ++m) {
                const double tm = t - row + (m + 0.5) * h;
                const double source_i = at(vint, tm);
                const double source_p = at(vprop, tm);
                if (pins.tau > 0.0) {
                    pin_i += (source_i - pin_i) * (1.0 - std::exp(-h / pins.tau));
                    pin_p += (source_p - pin_p) * (1.0 - std::exp(-h / pins.tau));
                } else {
                    pin_i = source_i;
                    pin_p = source_p;
                }
                const double x_i = pin_i;
                const double x_p = pin_p;
                const double before_i = lag_i;
                const double before_p = lag_p;
                lag_i += (x_i - lag_i) * (1.0 - std::exp(-h / truth.ki_tau));
                lag_p += (x_p - lag_p) * (1.0 - std::exp(-h / truth.kp_tau));
                charge_lag += (source_i - charge_lag) * (1.0 - std::exp(-h / truth.charge_tau));
                const double a = truth.ki_ratio * x_i + (1.0 - truth.ki_ratio) * 0.5 * (before_i + lag_i);
                const double b = truth.kp_ratio * x_p + (1.0 - truth.kp_ratio) * 0.5 * (before_p + lag_p);
                double f = truth.f0 + truth.ki * a + truth.kp * b + truth.kii * a * a + truth.kpp * b * b
                           + truth.kip * a * b;
                if (!rising)
                    f = truth.f0 - (f - truth.f0);
                f += truth.drift * (tm - 20e-9);
                phase += f * h;
                last_frequency = f;
            }
        }
        const double x_i = at(vint, t);
        const double x_p = at(vprop, t);
        record.time.push_back(t);
        record.tank.push_back(0.7 * std::sin(2.0 * pi * phase));
        record.vint.push_back(truth.vint0 + x_i);
        record.vprop.push_back(truth.vprop0 + x_p);
        if (pins.tau > 0.0) {
            const double ripple = pins.ripple * std::cos(4.0 * pi * phase);
            record.vint_pin.push_back(truth.vint0 + pin_i + ripple);
            record.vprop_pin.push_back(truth.vprop0 + pin_p + 2.0 * ripple);
        }
        // charge a source delivers: on vint a fast part and a lagging rest with a leakage,
        // on vprop a capacitance that falls with vprop
        const double q_i = truth.cint_fast * x_i + (truth.cint - truth.cint_fast) * charge_lag + truth.leakage * t;
        const double q_p = truth.cprop * x_p + truth.cprop_bend * x_p * x_p;
        record.iint.push_back(q_i);
        record.iprop.push_back(q_p);
    }
    (void)last_frequency;

    // ngspice's source current is the derivative of the delivered charge, with the sign reversed
    for (std::vector<double>* column : {&record.iint, &record.iprop}) {
        std::vector<double> charge = *column;
        for (std::size_t n = 0; n < charge.size(); ++n) {
            const std::size_t low = n == 0 ? 0 : n - 1;
            const std::size_t high = n + 1 < charge.size() ? n + 1 : n;
            (*column)[n] = -(charge[high] - charge[low]) / (record.time[high] - record.time[low]);
        }
    }
    return record;
}

void write_columns(const std::string& path, const lifsynth::VcoRecord& record)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time v(vd) v(vint) v(vprop) i(vvint) i(vvprop)\n");
    for (std::size_t n = 0; n < record.time.size(); ++n)
        std::fprintf(file, " %.12e %.10e %.10e %.10e %.10e %.10e\n", record.time[n], record.tank[n], record.vint[n],
                     record.vprop[n], record.iint[n], record.iprop[n]);
    std::fclose(file);
}

std::vector<std::string> arguments(const std::string& record, const std::string& out, const Truth& truth)
{
    return {"vcofit", "--record", record, "--tank", "v(vd)", "--vint", "v(vint)", "--vprop", "v(vprop)",
            "--iint", "i(vvint)", "--iprop", "i(vvprop)", "--from", "20e-9", "--vint0", std::to_string(truth.vint0),
            "--vprop0", std::to_string(truth.vprop0), "--band", "9", "--tstep", "5e-12", "--div-delay", "4.5e-10",
            "--target", "1.8435e9", "--out", out};
}

std::map<std::string, double> read_fit(const std::string& path, std::vector<std::string>& order)
{
    std::map<std::string, double> values;
    std::ifstream file(path);
    std::string name, equals;
    double value = 0.0;
    while (file >> name >> equals >> value) {
        values[name] = value;
        order.push_back(name);
    }
    return values;
}

// the fit must refuse with a message that holds the fragment
void expect_refusal(test::Checker& check, const std::function<void()>& fit, const std::string& what,
                    const std::string& fragment)
{
    try {
        fit();
        check(false, what);
    } catch (const lifsynth::MeasureError& error) {
        check(std::string(error.what()).find(fragment) != std::string::npos, error.what());
    }
}

test::Register lowpass_step("vcofit: lowpass of a ramped step", [](test::Checker& check) {
    std::vector<double> time;
    std::vector<double> input;
    for (int n = 0; n <= 2000; ++n) {
        time.push_back(n * 0.1e-9);
        input.push_back(n >= 100 ? 1.0 : 0.0);
    }
    const std::vector<double> output = lifsynth::lowpass(time, input, 20e-9, 0);
    // input ramps from 9.9 ns to 10 ns; after it, 1 - exp(-(t - 9.95 ns) / tau) to first order in the ramp
    for (int n : {150, 300, 1000}) {
        const double expected = 1.0 - std::exp(-(time[n] - 9.95e-9) / 20e-9);
        check.near(output[n], expected, 2e-5, "output at " + std::to_string(time[n] * 1e9) + " ns");
    }
    check.near(output[50], 0.0, 0.0, "before the step");
});

test::Register known_fit("vcofit: known oscillator", [](test::Checker& check) {
    const Truth truth;
    const lifsynth::VcoFit fit = lifsynth::fit_vco(make_record(truth, true), 20e-9, truth.vint0, truth.vprop0);
    check.near(fit.f0, truth.f0, 10e3, "f0");
    check.near(fit.ki, truth.ki, 0.005 * truth.ki, "ki");
    check.near(fit.kp, truth.kp, 0.005 * truth.kp, "kp");
    check.near(fit.kii, truth.kii, 4e6, "kii");
    check.near(fit.kpp, truth.kpp, 1e6, "kpp");
    check.near(fit.kip, truth.kip, 3e6, "kip");
    check.near(fit.ki_ratio, truth.ki_ratio, 0.01, "ki ratio");
    check.near(fit.kp_ratio, truth.kp_ratio, 0.01, "kp ratio");
    check.near(fit.ki_tau, truth.ki_tau, 0.05 * truth.ki_tau, "ki tau");
    check.near(fit.kp_tau, truth.kp_tau, 0.05 * truth.kp_tau, "kp tau");
    check.near(fit.cint, truth.cint, 0.02 * truth.cint, "cint");
    check.near(fit.cprop, truth.cprop, 0.02 * truth.cprop, "cprop");
    check.equal(static_cast<long long>(fit.plateaus), 7, "plateaus");
    check(fit.rms < 20e3, "rms " + std::to_string(fit.rms));
    check.near(fit.drift, truth.drift, 0.05 * truth.drift, "drift");
});

test::Register pin_fit("vcofit: pins behind a resistor, with their ripple", [](test::Checker& check) {
    const Truth truth;
    const Pins pins{1.5e-9, 0.012};
    lifsynth::VcoRecord record = make_record(truth, true, pins);
    const lifsynth::VcoFit fit = lifsynth::fit_vco(record, 20e-9, truth.vint0, truth.vprop0);
    check.near(fit.f0, truth.f0, 10e3, "f0");
    check.near(fit.ki, truth.ki, 0.005 * truth.ki, "ki");
    check.near(fit.kp, truth.kp, 0.005 * truth.kp, "kp");
    check.near(fit.ki_ratio, truth.ki_ratio, 0.02, "ki ratio");
    check.near(fit.kp_ratio, truth.kp_ratio, 0.02, "kp ratio");
    check.near(fit.ki_tau, truth.ki_tau, 0.05 * truth.ki_tau, "ki tau");
    check.near(fit.kp_tau, truth.kp_tau, 0.05 * truth.kp_tau, "kp tau");
    check.near(fit.cint, truth.cint, 0.02 * truth.cint, "cint");
    check.equal(static_cast<long long>(fit.plateaus), 7, "plateaus");

    // read on the sources alone, the pins' settling goes into the lead-lags, here down to
    // the bottom of the ratio's range
    record.vint_pin.clear();
    record.vprop_pin.clear();
    expect_refusal(check, [&] { lifsynth::fit_vco(record, 20e-9, truth.vint0, truth.vprop0); }, "the sources alone were fitted", "bottom of its range");

    // the ripple on the sources themselves leaves every cycle out
    lifsynth::VcoRecord rippled = make_record(truth, true, pins);
    rippled.vint = rippled.vint_pin;
    rippled.vprop = rippled.vprop_pin;
    rippled.vint_pin.clear();
    rippled.vprop_pin.clear();
    expect_refusal(check, [&] { lifsynth::fit_vco(rippled, 20e-9, truth.vint0, truth.vprop0); }, "a rippled control was fitted as a step in every cycle", "without a step");

    // a short pin column fails
    lifsynth::VcoRecord short_pin = make_record(truth, true, pins);
    short_pin.vprop_pin.pop_back();
    expect_refusal(check, [&] { lifsynth::fit_vco(short_pin, 20e-9, truth.vint0, truth.vprop0); }, "a short pin column was fitted", "differ in length");
});

test::Register falling_fit("vcofit: an oscillator that falls with its controls fails", [](test::Checker& check) {
    const Truth truth;
    expect_refusal(check, [&] { lifsynth::fit_vco(make_record(truth, false), 20e-9, truth.vint0, truth.vprop0); }, "a falling oscillator was fitted", "must rise");
});

test::Register channel("vcofit: the channel's vint solves the settled fit", [](test::Checker& check) {
    lifsynth::VcoFit fit;
    fit.f0 = 1.840e9;
    fit.ki = 60e6;
    fit.kii = -80e6;
    const double offset = lifsynth::channel_offset(fit, 1.842e9);
    check.near(fit.frequency(offset, 0.0), 1.842e9, 1.0, "frequency at the channel's vint");
    check(offset > 0.0 && offset < 0.1, "offset " + std::to_string(offset));
    fit.kii = 0.0;
    check.near(lifsynth::channel_offset(fit, 1.838e9), -2e6 / 60e6, 1e-12, "linear fit, below f0");
});

test::Register command_fit("vcofit command: fit file in its fixed form", [](test::Checker& check) {
    const Truth truth;
    const std::string record = test::scratch() + "/vcofit.txt";
    const std::string out = test::scratch() + "/vcofit_fit.txt";
    write_columns(record, make_record(truth, true));
    const test::RunOutput result = test::run(arguments(record, out, truth));
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("f0_mhz"), truth.f0 * 1e-6, 0.01, "f0_mhz");
    check.near(result.figure("ki_mhz_per_v"), truth.ki * 1e-6, 0.5, "ki_mhz_per_v");
    check.near(result.figure("cint_pf"), truth.cint * 1e12, 0.03, "cint_pf");

    std::vector<std::string> order;
    const std::map<std::string, double> fit = read_fit(out, order);
    const std::vector<std::string> expected = {
        "band", "tstep_s", "vint0_v", "vprop0_v", "f0_hz", "ki_hz_per_v", "kp_hz_per_v", "kii_hz_per_v2",
        "kpp_hz_per_v2", "kip_hz_per_v2", "ki_hf_ratio", "ki_tau_s", "kp_hf_ratio", "kp_tau_s", "cint_f",
        "cprop_f", "div_delay_s"};
    check(order == expected, "names and order of the fit file");
    if (order != expected)
        return;
    check.near(fit.at("band"), 9, 0, "band");
    check.near(fit.at("tstep_s"), 5e-12, 1e-20, "tstep_s");
    check.near(fit.at("vint0_v"), truth.vint0, 1e-9, "vint0_v");
    check.near(fit.at("kp_hz_per_v"), truth.kp, 0.005 * truth.kp, "kp_hz_per_v");
    check.near(fit.at("cprop_f"), truth.cprop, 0.02 * truth.cprop, "cprop_f");
    check.near(fit.at("div_delay_s"), 4.5e-10, 1e-20, "div_delay_s");

    // the channel's vint lands on the target through the fitted polynomial
    lifsynth::VcoFit model;
    model.f0 = fit.at("f0_hz");
    model.ki = fit.at("ki_hz_per_v");
    model.kii = fit.at("kii_hz_per_v2");
    check.near(model.frequency(result.figure("vint_channel_v") - truth.vint0, 0.0), 1.8435e9, 20e3,
               "frequency at vint_channel_v");
});

test::Register command_flat("vcofit command: unstepped vprop, missing column or one pin column fails", [](test::Checker& check) {
    Truth truth;
    lifsynth::VcoRecord columns = make_record(truth, true);
    for (double& v : columns.vprop)
        v = truth.vprop0;
    const std::string record = test::scratch() + "/vcofit_flat.txt";
    write_columns(record, columns);
    const test::RunOutput flat = test::run(arguments(record, test::scratch() + "/flat_fit.txt", truth));
    check.equal(flat.status, 2, "unstepped vprop, exit status");
    check(!test::has_figure_line(flat.out), "no figures: " + flat.out);
    check(flat.err.find("not stepped") != std::string::npos, "message: " + flat.err);

    std::vector<std::string> wrong = arguments(test::scratch() + "/vcofit.txt", test::scratch() + "/x.txt", truth);
    for (std::size_t i = 0; i + 1 < wrong.size(); ++i)
        if (wrong[i] == "--iprop")
            wrong[i + 1] = "i(vprop)";
    const test::RunOutput missing = test::run(wrong);
    check.equal(missing.status, 2, "missing column, exit status");
    check(missing.err.find("no column 'i(vprop)'") != std::string::npos, "message: " + missing.err);

    std::vector<std::string> one_pin = arguments(test::scratch() + "/vcofit.txt", test::scratch() + "/y.txt", truth);
    one_pin.push_back("--vint-pin");
    one_pin.push_back("v(vint)");
    const test::RunOutput lone = test::run(one_pin);
    check.equal(lone.status, 2, "one pin column, exit status");
    check(lone.err.find("go together") != std::string::npos, "message: " + lone.err);
});

}  // namespace
