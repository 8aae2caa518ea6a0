#include <cmath>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cycles.hpp"
#include "synthetic.hpp"

using lifsynth::OscillatorFit;

namespace {

const std::string bits = "v(p0),v(p1),v(p2),v(p3),v(p4)";
constexpr double vdd = 1.2;

OscillatorFit plain_fit()
{
    OscillatorFit fit;
    fit.vint0 = 0.6;
    fit.vprop0 = 0.6;
    fit.f0 = 104e6 * (17 + 11937634 / 16777216.0);
    fit.ki = 65e6;
    fit.kp = 30e6;
    fit.kii = -20e6;
    fit.kpp = 10e6;
    fit.kip = 5e6;
    return fit;
}

void write_fit(const std::string& path, const OscillatorFit& fit)
{
    std::ofstream file(path);
    file.precision(12);
    file << "band = 8\ntstep_s = 5e-12\n";
    file << "vint0_v = " << fit.vint0 << "\nvprop0_v = " << fit.vprop0 << "\nf0_hz = " << fit.f0 << "\n";
    file << "ki_hz_per_v = " << fit.ki << "\nkp_hz_per_v = " << fit.kp << "\n";
    file << "kii_hz_per_v2 = " << fit.kii << "\nkpp_hz_per_v2 = " << fit.kpp << "\nkip_hz_per_v2 = " << fit.kip << "\n";
    file << "ki_hf_ratio = " << fit.ki_hf_ratio << "\nki_tau_s = " << fit.ki_tau << "\n";
    file << "kp_hf_ratio = " << fit.kp_hf_ratio << "\nkp_tau_s = " << fit.kp_tau << "\n";
    file << "cint_f = 1.4e-12\ncprop_f = 3e-13\ndiv_delay_s = 5e-10\n";
}

// A loop held in lock: the tank follows the fit (through its lag) from vint and vprop,
// the divider counts the recorded MASH ratios, and each reference edge sits where the
// corrected offset of its cycle asks. The pumps drive rectangular pulses between the edges.
struct Scene {
    OscillatorFit fit = plain_fit();
    std::function<double(double)> vint = [](double t) { return 0.6 + 0.02 * t / 100e-9; };
    std::function<double(double)> vprop = [](double t) { return 0.6 + 0.05 * std::sin(2 * M_PI * t / 40e-9); };
    std::function<double(double)> tank_error = [](double) { return 0.0; };
    bool ignore_vprop = false;
    std::vector<double> corrected;
    double prop_current = 320e-6;
    double int_current = 40e-6;
    double prop_sign = 1.0;
    double int_sign = 1.0;
    int cycles = 10;
    double lead = 30e-9;

    // filled by make()
    std::vector<double> ref;
    std::vector<double> offsets;
    double start = 0.0;
};

Scene linear_fall(double first_ps, double step_ps)
{
    Scene scene;
    for (int k = 0; k <= scene.cycles; ++k)
        scene.corrected.push_back((first_ps + step_ps * k) * 1e-12);
    return scene;
}

void make(Scene& scene, const std::string& path)
{
    const test::MashRecord mash = test::read_mash_record(test::cases() + "/mash_y_1842.txt");
    const double fref = 104e6;
    const double ratio = mash.integer + mash.fraction / 16777216.0;
    const double vco_period = 1.0 / (fref * ratio);
    const double end = scene.lead + (scene.cycles + 3) / fref;

    // Tank edges from the phase, with the gate-bias lag of the fit
    std::vector<double> vco;
    const double dt = 1e-12;
    double phase = 0.3;
    double slow_int = scene.vint(0.0);
    double slow_prop = scene.vprop(0.0);
    for (double t = 0.0; t < end; t += dt) {
        const double vint = scene.vint(t);
        const double vprop = scene.vprop(t);
        slow_int += (vint - slow_int) * dt / scene.fit.ki_tau;
        slow_prop += (vprop - slow_prop) * dt / scene.fit.kp_tau;
        const double seen_int = scene.fit.ki_hf_ratio * vint + (1 - scene.fit.ki_hf_ratio) * slow_int;
        const double seen_prop = scene.fit.kp_hf_ratio * vprop + (1 - scene.fit.kp_hf_ratio) * slow_prop;
        const double f = scene.fit.frequency(seen_int, scene.ignore_vprop ? scene.fit.vprop0 : seen_prop)
                         + scene.tank_error(t);
        const double next = phase + f * dt;
        if (std::floor(next) > std::floor(phase))
            vco.push_back(t + (std::floor(next) - phase) / f);
        phase = next;
    }

    // Divider
    std::vector<double> div;
    std::vector<int> codes;
    std::size_t count = 3;
    for (std::size_t j = 0; count < vco.size(); ++j) {
        div.push_back(vco[count] + 150e-12);
        codes.push_back(mash.integer + mash.y.at(j));
        count += static_cast<std::size_t>(codes.back());
    }
    std::size_t anchor = 0;
    while (div[anchor] < scene.lead)
        ++anchor;

    // Reference edges from the corrected offsets
    scene.ref.clear();
    scene.offsets.clear();
    double accumulated = 0.0;
    for (int k = 0; k <= scene.cycles; ++k) {
        const double offset = scene.corrected.at(static_cast<std::size_t>(k)) + vco_period * accumulated;
        accumulated += codes[anchor + static_cast<std::size_t>(k)] - ratio;
        scene.offsets.push_back(offset);
        scene.ref.push_back(div[anchor + static_cast<std::size_t>(k)] - offset);
    }
    scene.ref.insert(scene.ref.begin(), scene.ref.front() - 1 / fref);
    scene.ref.insert(scene.ref.begin(), scene.ref.front() - 1 / fref);
    scene.start = scene.ref[2] - 0.5 / fref;

    // Pump pulses, currents from each pump into the filter
    test::Waveform iprop = {{0.0, 0.0}};
    test::Waveform iint = {{0.0, 0.0}};
    for (int k = 0; k <= scene.cycles; ++k) {
        const double offset = scene.offsets[static_cast<std::size_t>(k)];
        const double ref = scene.ref[static_cast<std::size_t>(k) + 2];
        const double begin = std::min(ref, ref + offset);
        const double finish = std::max(ref, ref + offset);
        const double sign = offset > 0 ? 1.0 : -1.0;
        const double ramp = 5e-12;
        const double prop = scene.prop_sign * sign * scene.prop_current;
        const double integ = -scene.int_sign * sign * scene.int_current;
        iprop.push_back({begin - ramp / 2, 0.0});
        iprop.push_back({begin + ramp / 2, prop});
        iprop.push_back({finish - ramp / 2, prop});
        iprop.push_back({finish + ramp / 2, 0.0});
        iint.push_back({begin - ramp / 2, 0.0});
        iint.push_back({begin + ramp / 2, integ});
        iint.push_back({finish - ramp / 2, integ});
        iint.push_back({finish + ramp / 2, 0.0});
    }

    std::vector<double> ref_fall;
    for (double t : scene.ref)
        ref_fall.push_back(t + 0.5 / fref);
    std::vector<double> div_fall;
    for (double t : div)
        div_fall.push_back(t + 2.5e-9);
    std::vector<double> vco_fall;
    for (std::size_t i = 0; i + 1 < vco.size(); ++i)
        vco_fall.push_back(0.5 * (vco[i] + vco[i + 1]));
    test::Waveform vint;
    test::Waveform vprop;
    for (double t = 0.0; t < end; t += 20e-12) {
        vint.push_back({t, scene.vint(t)});
        vprop.push_back({t, scene.vprop(t)});
    }

    std::vector<std::string> names = {"v(ref)", "v(div)", "v(lp)", "v(ln)", "v(vint)", "v(vprop)", "i(vmprop)",
                                      "i(vmint)"};
    std::vector<test::Waveform> columns = {
        test::logic_wave(scene.ref, ref_fall, 0.0, vdd, 50e-12),
        test::logic_wave(div, div_fall, 0.0, vdd, 50e-12),
        test::logic_wave(vco, vco_fall, 0.3, 0.9, 40e-12),
        test::logic_wave(vco_fall, vco, 0.3, 0.9, 40e-12),
        vint,
        vprop,
        iprop,
        iint,
    };
    for (int bit = 0; bit < 5; ++bit) {
        names.push_back("v(p" + std::to_string(bit) + ")");
        columns.push_back(test::bit_wave(div, codes, bit, 200e-12, vdd, 30e-12));
    }
    test::write_record(path, names, columns);
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(17);
    text << value;
    return text.str();
}

std::vector<std::string> arguments(const std::string& record, const std::string& fit, double start,
                                   double predicted_ps = -64.0, double quantization_ps = 0.0, double early_ps = 250.0)
{
    return {"cycles", "--record", record, "--fit", fit, "--predicted-change-ps", number(predicted_ps),
            "--quantization-ps", number(quantization_ps), "--early-ps", number(early_ps), "--ref", "v(ref)", "--div", "v(div)", "--vco-p", "v(lp)", "--vco-n", "v(ln)", "--p", bits,
            "--vint", "v(vint)", "--vprop", "v(vprop)", "--iprop", "i(vmprop)", "--iint", "i(vmint)",
            "--latency", "0", "--threshold", "0.6", "--int", "17", "--frac", "11937634", "--fref", "104e6",
            "--start", number(start)};
}

// Run a scene through the command
test::RunOutput measure(Scene& scene, const std::string& name, double predicted_ps = -64.0,
                        double quantization_ps = 0.0, double early_ps = 250.0)
{
    const std::string record = test::scratch() + "/" + name + ".txt";
    const std::string fit = test::scratch() + "/" + name + "_fit.txt";
    make(scene, record);
    write_fit(fit, scene.fit);
    return test::run(arguments(record, fit, scene.start, predicted_ps, quantization_ps, early_ps));
}

long long large_offsets(const Scene& scene)
{
    long long count = 0;
    for (int k = 0; k < scene.cycles; ++k)
        count += std::fabs(scene.offsets[static_cast<std::size_t>(k)]) > 100e-12 ? 1 : 0;
    return count;
}

test::Register known("cycles: a loop in lock passes with its known offsets", [](test::Checker& check) {
    Scene scene = linear_fall(250, -8);
    const test::RunOutput result = measure(scene, "cycles_known");
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("cycle_count_errors"), 0, 0, "cycle_count_errors");
    check.near(result.figure("correction_sign_errors"), 0, 0, "correction_sign_errors");
    check.near(result.figure("tracking_errors"), 0, 0, "tracking_errors");
    check.near(result.figure("cycles"), 10, 0, "cycles");
    check.near(result.figure("judged_cycles"), static_cast<double>(large_offsets(scene)), 0, "judged_cycles");
    check.near(result.figure("start_offset_ps"), 250.0, 0.5, "start_offset_ps");
    check.near(result.figure("end_offset_ps"), 186.0, 0.5, "end_offset_ps");
    check.near(result.figure("offset_change_ps"), -64.0, 0.5, "offset_change_ps");
    check.near(result.figure("predicted_change_ps"), -64.0, 0.01, "predicted_change_ps");
    check(std::fabs(result.figure("worst_tracking_mhz")) < 0.05,
          "worst_tracking_mhz " + std::to_string(result.figure("worst_tracking_mhz")));
    check(large_offsets(scene) >= 5, "the dither gives large raw offsets");
});

test::Register table("cycles: table holds the charges and the frequencies", [](test::Checker& check) {
    Scene scene = linear_fall(250, -8);
    const std::string record = test::scratch() + "/cycles_table.txt";
    const std::string fit = test::scratch() + "/cycles_table_fit.txt";
    const std::string table_path = test::scratch() + "/cycles_table_out.txt";
    make(scene, record);
    write_fit(fit, scene.fit);
    std::vector<std::string> options = arguments(record, fit, scene.start);
    options.push_back("--table");
    options.push_back(table_path);
    const test::RunOutput result = test::run(options);
    check.equal(result.status, 0, "exit status, " + result.err);
    std::ifstream file(table_path);
    std::string header;
    std::getline(file, header);
    int k = 0;
    double time = 0, offset = 0, corrected = 0, prop = 0, integ = 0, vint = 0, vprop = 0, tank = 0, fitted = 0;
    int ratio = 0, counted = 0;
    while (file >> k >> time >> offset >> corrected >> prop >> integ >> vint >> vprop >> tank >> fitted >> ratio
           >> counted) {
        const double expected = scene.offsets[static_cast<std::size_t>(k)];
        const std::string label = "cycle " + std::to_string(k);
        check.near(offset, expected * 1e12, 0.2, label + " offset");
        check.near(prop, 320e-6 * expected * 1e15, 0.5, label + " proportional charge");
        check.near(integ, -40e-6 * expected * 1e15, 0.2, label + " integral charge");
        check.near(tank, fitted, 0.05, label + " tank against fit");
        check.equal(counted, ratio, label + " count");
    }
    check.equal(k, 9, "rows");
});

test::Register swapped("cycles: a pump of the wrong sign is caught, either pump", [](test::Checker& check) {
    for (const bool proportional : {true, false}) {
        Scene scene = linear_fall(250, -8);
        (proportional ? scene.prop_sign : scene.int_sign) = -1.0;
        const test::RunOutput result = measure(scene, proportional ? "cycles_prop_swapped" : "cycles_int_swapped");
        const std::string label = proportional ? "proportional: " : "integral: ";
        check.equal(result.status, 0, label + "exit status, " + result.err);
        check.near(result.figure("correction_sign_errors"), static_cast<double>(large_offsets(scene)), 0,
                   label + "correction_sign_errors");
        check.near(result.figure("cycle_count_errors"), 0, 0, label + "cycle_count_errors");
    }
});

// Cancels the dither so that the raw offsets alternate about +-90 ps, with the
// first `large` cycles at +-150 ps. The first offset's quantization is given so
// that the start sits 250 ps ahead of the mean div phase.
Scene quiet_scene(int large)
{
    Scene scene;
    scene.corrected.assign(11, 0.0);
    make(scene, test::scratch() + "/cycles_probe.txt");
    for (int k = 0; k <= scene.cycles; ++k) {
        const std::size_t index = static_cast<std::size_t>(k);
        const double size = k < large ? 150e-12 : 90e-12;
        scene.corrected[index] = (k % 2 ? -size : size) - scene.offsets[index];
    }
    return scene;
}

test::Register small_offsets("cycles: offsets under 100 ps are not judged, and five must be", [](test::Checker& check) {
    Scene none = quiet_scene(0);
    none.prop_sign = -1.0;
    none.int_sign = -1.0;
    const double quantization_ps = none.corrected[0] * 1e12 - 250.0;
    const test::RunOutput result = measure(none, "cycles_small", -64.0, quantization_ps);
    check.equal(large_offsets(none), 0, "raw offsets within 100 ps");
    check.near(result.figure("judged_cycles"), 0, 0, "judged_cycles");
    check(result.err.find("proportional charge") == std::string::npos, "no sign errors: " + result.err);
    check.equal(result.status, 1, "exit status with none judged");
    check(result.err.find("judged 0 cycles") != std::string::npos, "message: " + result.err);

    for (const int large : {4, 5}) {
        Scene scene = quiet_scene(large);
        const test::RunOutput few = measure(scene, "cycles_few", -64.0, scene.corrected[0] * 1e12 - 250.0);
        const std::string label = std::to_string(large) + " large offsets: ";
        check.equal(large_offsets(scene), large, label + "raw offsets over 100 ps");
        check.near(few.figure("judged_cycles"), large, 0, label + "judged_cycles");
        check.equal(few.status, large < 5 ? 1 : 0, label + "exit status, " + few.err);
    }
});

test::Register start_place("cycles: the start must sit within 20 ps of 250 ps", [](test::Checker& check) {
    // the first corrected offset is 250 ps, so the given quantization moves the start
    for (const double quantization_ps : {-25.0, -15.0, 15.0, 25.0}) {
        Scene scene = linear_fall(250, -8);
        const test::RunOutput result = measure(scene, "cycles_start", -64.0, quantization_ps);
        const std::string label = std::to_string(quantization_ps) + " ps of quantization: ";
        check.near(result.figure("start_offset_ps"), 250.0 - quantization_ps, 0.5, label + "start_offset_ps");
        check.near(result.figure("offset_change_ps"), -64.0, 0.5, label + "offset_change_ps");
        const bool misplaced = std::fabs(quantization_ps) > 20.0;
        check.equal(result.status, misplaced ? 1 : 0, label + "exit status, " + result.err);
        check((result.err.find("ahead of the mean div phase") != std::string::npos) == misplaced,
              label + "message: " + result.err);
    }

    // a start 250 ps late is misplaced for an early start
    Scene late = linear_fall(-250, 8);
    const test::RunOutput result = measure(late, "cycles_late_misplaced", 64.0);
    check.equal(result.status, 1, "late start, exit status");
    check.near(result.figure("start_offset_ps"), -250.0, 0.5, "late start, start_offset_ps");
});

test::Register late_start("cycles: a late reference with the right signs passes", [](test::Checker& check) {
    Scene scene = linear_fall(-250, 8);
    const test::RunOutput result = measure(scene, "cycles_late", 64.0, 0.0, -250.0);
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("correction_sign_errors"), 0, 0, "correction_sign_errors");
    check.near(result.figure("start_offset_ps"), -250.0, 0.5, "start_offset_ps");
    check.near(result.figure("offset_change_ps"), 64.0, 0.5, "offset_change_ps");
});

test::Register change("cycles: a change under half the prediction adds one", [](test::Checker& check) {
    // changes of 24, 36 and 0 ps against a prediction of 64 ps, from either side of zero
    for (const double sign : {1.0, -1.0}) {
        Scene shallow = linear_fall(250 * sign, -3 * sign);
        Scene enough = linear_fall(250 * sign, -4.5 * sign);
        Scene flat = linear_fall(250 * sign, 0);
        const std::string label = sign > 0 ? "early: " : "late: ";
        const double predicted = -64.0 * sign;
        const double early = 250 * sign;
        const test::RunOutput a = measure(shallow, "cycles_shallow", predicted, 0.0, early);
        const test::RunOutput b = measure(enough, "cycles_enough", predicted, 0.0, early);
        const test::RunOutput c = measure(flat, "cycles_flat", predicted, 0.0, early);
        check.near(a.figure("offset_change_ps"), -24.0 * sign, 0.5, label + "shallow change");
        check.near(a.figure("correction_sign_errors"), 1, 0, label + "shallow");
        check.near(b.figure("offset_change_ps"), -36.0 * sign, 0.5, label + "change");
        check.near(b.figure("correction_sign_errors"), 0, 0, label + "enough");
        check.near(c.figure("correction_sign_errors"), 1, 0, label + "flat");
    }

    // a move against the prediction fails, a rise that follows a predicted rise passes
    Scene rising = linear_fall(250, 8);
    const test::RunOutput d = measure(rising, "cycles_rising");
    check.near(d.figure("offset_change_ps"), 64.0, 0.5, "rise");
    check.near(d.figure("correction_sign_errors"), 1, 0, "rise against a predicted fall");
    const test::RunOutput e = measure(rising, "cycles_rising", 100.0);
    check.near(e.figure("correction_sign_errors"), 0, 0, "rise after a predicted rise");
    const test::RunOutput f = measure(rising, "cycles_rising", 140.0);
    check.near(f.figure("correction_sign_errors"), 1, 0, "rise under half of a predicted rise");
});

test::Register tracking("cycles: the tank must follow both control voltages", [](test::Checker& check) {
    Scene deaf = linear_fall(250, -8);
    deaf.ignore_vprop = true;
    const test::RunOutput result = measure(deaf, "cycles_deaf");
    check.equal(result.status, 0, "exit status, " + result.err);
    check(result.figure("tracking_errors") >= 3, "tracking_errors " + std::to_string(result.figure("tracking_errors")));

    for (const double error : {0.6e6, 1.4e6, -1.4e6}) {
        Scene off = linear_fall(250, -8);
        off.tank_error = [error](double) { return error; };
        const test::RunOutput shifted = measure(off, "cycles_off");
        const std::string label = std::to_string(error * 1e-6) + " MHz: ";
        check.near(shifted.figure("worst_tracking_mhz"), error * 1e-6, 0.05, label + "worst_tracking_mhz");
        check.near(shifted.figure("tracking_errors"), std::fabs(error) > 1e6 ? 10 : 0, 0, label + "tracking_errors");
    }
});

test::Register worst("cycles: worst tracking in either order", [](test::Checker& check) {
    for (const bool positive_first : {true, false}) {
        Scene scene = linear_fall(250, -8);
        const double middle = scene.lead + 5 / 104e6;
        scene.tank_error = [positive_first, middle](double t) {
            return (t < middle) == positive_first ? 0.8e6 : -0.5e6;
        };
        const test::RunOutput result = measure(scene, "cycles_worst");
        check.near(result.figure("worst_tracking_mhz"), 0.8, 0.05,
                   std::string(positive_first ? "+0.8 first" : "-0.5 first") + " worst");
    }
});

test::Register lag("cycles: the fit's gate-bias lag is applied", [](test::Checker& check) {
    Scene scene = linear_fall(250, -8);
    scene.fit.kp = 60e6;
    scene.fit.kp_hf_ratio = 0.5;
    scene.fit.kp_tau = 30e-9;
    scene.vprop = [](double t) { return 0.6 + 0.1 * std::sin(2 * M_PI * t / 30e-9); };
    const test::RunOutput lagged = measure(scene, "cycles_lag");
    check.near(lagged.figure("tracking_errors"), 0, 0, "with the lag");
    check(std::fabs(lagged.figure("worst_tracking_mhz")) < 0.1, "worst with the lag");

    const std::string fit = test::scratch() + "/cycles_lag_static_fit.txt";
    OscillatorFit plain = scene.fit;
    plain.kp_hf_ratio = 1.0;
    write_fit(fit, plain);
    const test::RunOutput ignored = test::run(arguments(test::scratch() + "/cycles_lag.txt", fit, scene.start));
    check(ignored.figure("tracking_errors") >= 3, "static fit: " + std::to_string(ignored.figure("tracking_errors")));
});

test::Register count("cycles: a lost tank edge breaks one count", [](test::Checker& check) {
    Scene scene = linear_fall(250, -8);
    const std::string record = test::scratch() + "/cycles_count.txt";
    const std::string fit = test::scratch() + "/cycles_count_fit.txt";
    make(scene, record);
    write_fit(fit, scene.fit);
    // hold the tank columns in the middle of cycle 4 so that one edge disappears
    const double t = scene.ref[6] + 3e-9;
    const std::string broken = test::scratch() + "/cycles_count_broken.txt";
    const std::string half = test::scratch() + "/cycles_count_half.txt";
    test::overwrite_column(record, half, 3, t, t + 0.55e-9, 0.9);
    test::overwrite_column(half, broken, 4, t, t + 0.55e-9, 0.3);
    const test::RunOutput result = test::run(arguments(broken, fit, scene.start));
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("cycle_count_errors"), 1, 0, "cycle_count_errors");
    check(result.err.find("cycle 4:") != std::string::npos, "message: " + result.err);
});

test::Register bad_inputs("cycles: a missing or garbled record, fit or trace fails", [](test::Checker& check) {
    Scene scene = linear_fall(250, -8);
    const std::string record = test::scratch() + "/cycles_inputs.txt";
    const std::string fit = test::scratch() + "/cycles_inputs_fit.txt";
    make(scene, record);
    write_fit(fit, scene.fit);

    auto fails = [&](const std::vector<std::string>& options, const std::string& expected, const std::string& label) {
        const test::RunOutput result = test::run(options);
        check.equal(result.status, 2, label + " exit status");
        check(!test::has_figure_line(result.out), label + " no figures: " + result.out);
        check(result.err.find(expected) != std::string::npos, label + " message: " + result.err);
    };

    fails(arguments(test::scratch() + "/none.txt", fit, scene.start), "cannot open record", "missing record");
    fails(arguments(record, test::scratch() + "/none_fit.txt", scene.start), "cannot open fit", "missing fit");

    std::vector<std::string> no_meter = arguments(record, fit, scene.start);
    for (std::size_t i = 0; i + 1 < no_meter.size(); ++i)
        if (no_meter[i] == "--iint")
            no_meter[i + 1] = "i(vmint2)";
    fails(no_meter, "no column 'i(vmint2)'", "missing column");

    const std::string garbled = test::scratch() + "/cycles_inputs_garbled.txt";
    {
        std::ifstream in(record);
        std::ofstream file(garbled);
        file << in.rdbuf() << " 1e-6 0.1\n";
    }
    fails(arguments(garbled, fit, scene.start), "fields", "short row");

    const std::string fit_text = [&] {
        std::ifstream file(fit);
        std::ostringstream text;
        text << file.rdbuf();
        return text.str();
    }();
    auto broken_fit = [&](const std::string& name, const std::string& text) {
        const std::string path = test::scratch() + "/" + name;
        std::ofstream(path) << text;
        return path;
    };
    fails(arguments(record, broken_fit("fit_no_kp.txt", std::regex_replace(fit_text, std::regex("kp_hz_per_v = [^\n]*\n"), "")),
                    scene.start),
          "no 'kp_hz_per_v'", "missing fit key");
    fails(arguments(record, broken_fit("fit_garbled.txt", fit_text + "kp_tau_s 2e-8\n"), scene.start),
          "not a 'name = value' line", "garbled fit line");
    fails(arguments(record, broken_fit("fit_twice.txt", fit_text + "ki_hz_per_v = 1e6\n"), scene.start),
          "appears twice", "repeated fit key");
    fails(arguments(record, broken_fit("fit_word.txt", std::regex_replace(fit_text, std::regex("f0_hz = [^\n]*\n"), "f0_hz = high\n")),
                    scene.start),
          "is not a number", "non-numeric fit value");
    fails(arguments(record, broken_fit("fit_empty.txt", ""), scene.start), "no 'vint0_v'", "empty fit");

    std::vector<std::string> late = arguments(record, fit, scene.ref.back() - 3 / 104e6);
    fails(late, "reference edges after the start", "too few cycles");

    std::vector<std::string> flat = arguments(record, fit, scene.start, 0.0);
    fails(flat, "predicted change", "no predicted change");

    std::vector<std::string> no_quantization = arguments(record, fit, scene.start);
    for (std::size_t i = 0; i + 1 < no_quantization.size(); ++i)
        if (no_quantization[i] == "--quantization-ps")
            no_quantization[i + 1] = "late";
    fails(no_quantization, "quantization-ps", "garbled quantization");
});

}  // namespace

namespace {

test::Register examples("cycles: example fit", [](test::Checker& check) {
    const OscillatorFit fit = OscillatorFit::read(test::cases() + "/cycles_fit.txt");
    check.near(fit.frequency(0.6319, 0.6), 1842e6, 0.05e6, "fit at the example's settled state");
    check.near(fit.frequency(0.6319, 0.7) - fit.frequency(0.6319, 0.6), 3.4e6, 0.2e6, "100 mV of vprop");
});

test::Register change_of_offsets("cycles: change from the first cycle to the last three", [](test::Checker& check) {
    const std::vector<double> offsets = {250e-12, 240e-12, 230e-12, 220e-12, 210e-12, 200e-12, 190e-12,
                                         130e-12, 140e-12, 120e-12, 0.0};
    check.near(lifsynth::offset_change(offsets, 10, 3) * 1e12, -120.0, 0.01, "change, ps");
    bool threw = false;
    try {
        lifsynth::offset_change(std::vector<double>(offsets.begin(), offsets.begin() + 5), 10, 3);
    } catch (const std::exception&) {
        threw = true;
    }
    check(threw, "too few cycles fail");
});

}  // namespace
