#include <cmath>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "record.hpp"
#include "synthetic.hpp"
#include "vco_noise.hpp"

using lifsynth::IsfSample;
using lifsynth::KickTrain;
using lifsynth::MeasureError;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double frequency = 1.8e9;
constexpr double charge = 4e-15;

// Response used to build the kicked run, rad/C
double true_response(double phase) { return (0.8 * std::sin(phase) + 0.3) * 1e12; }

KickTrain train(int count)
{
    KickTrain kicks;
    kicks.delay = 5e-9;
    kicks.period = (10.0 + 1.0 / count) / frequency;
    kicks.rise = 2e-12;
    kicks.width = 6e-12;
    kicks.charge = charge;
    kicks.count = count;
    kicks.alternate = true;
    return kicks;
}

// outp and outn of a tank whose phase steps at each kick centre by charge times the
// response, or stays clean when kicked is false. drift ramps the phase in rad/s from
// the first kick on.
void write_tank(const std::string& path, const KickTrain& kicks, bool kicked, double scale = 1.0,
                double drift = 0.0)
{
    std::vector<double> steps;
    std::vector<double> centres;
    for (int k = 0; k < kicks.count; ++k) {
        const double centre = kicks.centre(k);
        const double phase = std::fmod(2.0 * pi * frequency * centre, 2.0 * pi);
        centres.push_back(centre);
        steps.push_back(kicked ? scale * kicks.charge_of(k) * true_response(phase) : 0.0);
    }
    const double end = kicks.start(kicks.count - 1) + kicks.period;
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fprintf(file, " time v(outp) v(outn)\n");
    std::uint32_t state = 7;
    const double step = 1.0 / frequency / 200.0;
    double shift = 0.0;
    std::size_t next = 0;
    for (double t = 0.0; t < end;) {
        while (next < centres.size() && t >= centres[next])
            shift += steps[next++];
        const double ramp = kicked && t > centres.front() ? drift * (t - centres.front()) : 0.0;
        const double swing = 0.35 * std::sin(2.0 * pi * frequency * t + shift + ramp);
        std::fprintf(file, "%.15e %.12e %.12e\n", t, 0.6 + swing, 0.6 - swing);
        state = state * 1664525u + 1013904223u;
        t += step * (0.6 + 0.8 * static_cast<double>(state >> 8) / 16777216.0);
    }
    std::fclose(file);
}

std::vector<double> crossings(const std::string& path)
{
    const lifsynth::Record record = lifsynth::Record::read(path);
    std::vector<double> result;
    const auto& time = record.time();
    const auto& p = record.column("v(outp)");
    const auto& n = record.column("v(outn)");
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double a = p[i - 1] - n[i - 1];
        const double b = p[i] - n[i];
        if (a < 0.0 && b >= 0.0)
            result.push_back(time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a));
    }
    return result;
}

std::string listing(double total, const std::vector<std::pair<std::string, double>>& entries)
{
    std::ostringstream text;
    text << "frequency = 1.0000000000e+06\n";
    text << "inoise_spectrum = 1.0e-09\n";
    for (const auto& [name, value] : entries)
        text << name << " = " << value << "\n";
    text << "onoise_spectrum = " << total << "\n";
    return text.str();
}

void write_text(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

const std::string core = "onoise_n.xdut.xn_p.nsg13_lv_nmos";

// wrdata file of an FM sweep, 5 points a decade from 1 kHz to 100 MHz: flat at fm
// from 1 MHz up and rising as 1/f below it by the given factor a decade
std::string fm_sweep(double fm, double rise_per_decade)
{
    std::ostringstream text;
    text << " frequency onoise_spectrum\n";
    for (int k = 0; k <= 25; ++k) {
        const double f = 1e3 * std::pow(10.0, k / 5.0);
        const double decades_below = f < 1e6 ? std::log10(1e6 / f) : 0.0;
        text << f << " " << fm * std::pow(rise_per_decade, 0.5 * decades_below) << "\n";
    }
    return text.str();
}

// Noise bench folder: every bias point has independent white noise of density white
// on each node, and flicker of density flicker from xn_p into outp alone.
std::string write_folder(const std::string& name, int kicks_count, int bias_count, double white, double flicker,
                         double fm)
{
    const std::string folder = test::scratch() + "/" + name;
    std::filesystem::create_directories(folder);
    const KickTrain kicks = train(kicks_count);
    write_tank(folder + "/isf_reference.txt", kicks, false);
    write_tank(folder + "/isf_kicked.txt", kicks, true);
    std::ostringstream setup;
    setup << "kick_delay = " << kicks.delay << "\nkick_period = " << kicks.period << "\nkick_rise = " << kicks.rise
          << "\nkick_width = " << kicks.width << "\nkick_charge = " << kicks.charge
          << "\nkick_count = " << kicks.count << "\nkick_alternate = 1\noffset = 1e6\nbias_points = "
          << bias_count << "\n";
    write_text(folder + "/noise_setup.txt", setup.str());
    for (int j = 0; j < bias_count; ++j) {
        const std::string stem = folder + "/bias_" + std::to_string(j) + "_";
        for (const char* band : {"rf", "lf"}) {
            const bool low = std::string(band) == "lf";
            const double f = low ? flicker : 0.0;
            const double p = std::sqrt(white * white + f * f);
            write_text(stem + "p_" + band + ".txt",
                       listing(p, {{core, p}, {core + "_flicker", f}, {core + "_idid", white}}));
            write_text(stem + "n_" + band + ".txt",
                       listing(white, {{core, 0.0}, {core + "_flicker", 0.0}, {"onoise_r.xcoil.r1", white}}));
            const double d = std::sqrt(p * p + white * white);
            write_text(stem + "d_" + band + ".txt",
                       listing(d, {{core, p}, {core + "_flicker", f}, {"onoise_r.xcoil.r1", white}}));
        }
    }
    write_text(folder + "/fm_noise.txt", listing(fm, {{"onoise_n.xdut.xki1.xrp.nr1", fm}}));
    write_text(folder + "/fm_spectrum.txt", fm_sweep(fm, 1.0));
    return folder;
}

std::vector<std::string> arguments(const std::string& folder)
{
    return {"vco-noise", "--folder", folder, "--flicker-devices", "xdut.xn_p."};
}

test::Register kick_known("vco noise: kicks recover a known response", [](test::Checker& check) {
    const KickTrain kicks = train(24);
    const std::string reference = test::scratch() + "/kick_reference.txt";
    const std::string kicked = test::scratch() + "/kick_kicked.txt";
    write_tank(reference, kicks, false);
    write_tank(kicked, kicks, true);
    const std::string drifting = test::scratch() + "/kick_drifting.txt";
    write_tank(drifting, kicks, true, 1.0, 2.0 * pi * 100e3);
    const std::vector<IsfSample> drifted = lifsynth::kick_response(crossings(reference), crossings(drifting), kicks, 6);
    for (const IsfSample& sample : drifted)
        check.near(sample.response, true_response(sample.phase), 0.01e12, "response under a 100 kHz drift");
    const std::vector<IsfSample> isf = lifsynth::kick_response(crossings(reference), crossings(kicked), kicks, 6);
    check.equal(static_cast<long long>(isf.size()), 24, "one sample a kick");
    for (const IsfSample& sample : isf) {
        const double expected = true_response(sample.phase);
        check.near(sample.response, expected, 0.01e12, "response at phase " + std::to_string(sample.phase));
        check(sample.drift < 1e-5, "no drift after a step");
    }
    // Phases spread over the cycle in steps of 2 pi / 24
    check.near(isf.back().phase - isf.front().phase, 2.0 * pi * 23.0 / 24.0, 0.01, "phase span");
    check.near(lifsynth::isf_mean(isf), 0.3e12, 0.01e12, "mean");
    check.near(lifsynth::isf_rms(isf), std::sqrt(0.3 * 0.3 + 0.5 * 0.8 * 0.8) * 1e12, 0.02e12, "rms");
});

test::Register kick_scaled("vco noise: twice the step reads twice the response", [](test::Checker& check) {
    const KickTrain kicks = train(12);
    const std::string reference = test::scratch() + "/scaled_reference.txt";
    const std::string kicked = test::scratch() + "/scaled_kicked.txt";
    write_tank(reference, kicks, false);
    write_tank(kicked, kicks, true, 2.0);
    const std::vector<IsfSample> isf = lifsynth::kick_response(crossings(reference), crossings(kicked), kicks, 6);
    for (const IsfSample& sample : isf)
        check.near(sample.response, 2.0 * true_response(sample.phase), 0.02e12, "doubled response");
    // Swapping the runs swaps the sign.
    const std::vector<IsfSample> swapped = lifsynth::kick_response(crossings(kicked), crossings(reference), kicks, 6);
    for (std::size_t i = 0; i < swapped.size() && i < isf.size(); ++i)
        check.near(swapped[i].response, -isf[i].response, 0.06e12, "swapped runs give the opposite sign");
});

test::Register kick_short("vco noise: too few crossings between kicks fails", [](test::Checker& check) {
    KickTrain kicks = train(6);
    const std::string reference = test::scratch() + "/short_reference.txt";
    write_tank(reference, kicks, false);
    kicks.period = 2.0 / frequency;
    bool failed = false;
    try {
        lifsynth::kick_response(crossings(reference), crossings(reference), kicks, 6);
    } catch (const MeasureError&) {
        failed = true;
    }
    check(failed, "kicks two periods apart with three crossings to read");
});

test::Register interpolation("vco noise: periodic interpolation, mean and rms", [](test::Checker& check) {
    const std::vector<IsfSample> isf = {{0.0, 1.0, 0.0}, {0.5 * pi, 0.0, 0.0}, {pi, -1.0, 0.0}, {1.5 * pi, 0.0, 0.0}};
    check.near(lifsynth::isf_at(isf, 0.25 * pi), 0.5, 1e-12, "inside");
    check.near(lifsynth::isf_at(isf, 1.75 * pi), 0.5, 1e-12, "across the wrap");
    check.near(lifsynth::isf_at(isf, -0.25 * pi), 0.5, 1e-12, "negative phase");
    check.near(lifsynth::isf_at(isf, 2.5 * pi), 0.0, 1e-12, "beyond 2 pi");
    check.near(lifsynth::isf_mean(isf), 0.0, 1e-12, "mean");
    check.near(lifsynth::isf_rms(isf), std::sqrt(1.0 / 3.0), 1e-12, "rms of a triangle");
    check.near(lifsynth::response_n(isf, 0.0), -1.0, 1e-12, "outn half a cycle later");
});

test::Register weighting("vco noise: correlation of the two node currents", [](test::Checker& check) {
    // independent, opposite and equal currents of unit PSD, weights 2 and 1
    check.near(lifsynth::weighted_psd(2.0, 1.0, 1.0, 1.0, 2.0), 5.0, 1e-12, "independent");
    check.near(lifsynth::weighted_psd(2.0, 1.0, 1.0, 1.0, 4.0), 1.0, 1e-12, "in = -ip");
    check.near(lifsynth::weighted_psd(2.0, 1.0, 1.0, 1.0, 0.0), 9.0, 1e-12, "in = ip");
});

test::Register listing_parse("vco noise: noise listing", [](test::Checker& check) {
    std::istringstream text(listing(5.0, {{core, 4.0},
                                          {core + "_flicker", 0.0},
                                          {core + "_flicker", 3.0},
                                          {core + "_idid", 2.0},
                                          {"onoise_n.xdut.xl1.nr1", 1.0},
                                          {"onoise_n.xdut.xl1.nr1_body 1/f noise", 0.5},
                                          {"onoise_n.xdut.xl1.nr1_body thermal noise", 0.8},
                                          {"onoise_r.xcoil.r1", 2.0},
                                          {"onoise_r.xcoil.r1_thermal", 2.0}}));
    const lifsynth::NoiseListing parsed = lifsynth::parse_noise_listing(text, "sample");
    check.near(parsed.total, 25.0, 1e-12, "total squared");
    check.equal(static_cast<long long>(parsed.devices.size()), 3, "three devices");
    check.near(parsed.devices.at("n.xdut.xn_p.nsg13_lv_nmos"), 16.0, 1e-12, "device total squared");
    check.near(parsed.flicker.at("n.xdut.xn_p.nsg13_lv_nmos"), 9.0, 1e-12, "flicker parts summed");
    check.near(parsed.flicker.at("n.xdut.xl1.nr1"), 0.25, 1e-12, "resistor 1/f part");
    check(parsed.flicker.count("r.xcoil.r1") == 0, "thermal part is no flicker");

    std::istringstream missing("frequency = 1e6\n" + core + " = 4.0\n");
    bool failed = false;
    try {
        lifsynth::parse_noise_listing(missing, "missing");
    } catch (const MeasureError& error) {
        failed = std::string(error.what()).find("onoise_spectrum") != std::string::npos;
    }
    check(failed, "no total fails by name");

    std::istringstream garbled("onoise_spectrum = 1e-9\nonoise_r1 = nan\n");
    failed = false;
    try {
        lifsynth::parse_noise_listing(garbled, "garbled");
    } catch (const MeasureError&) {
        failed = true;
    }
    check(failed, "a density that is not a number fails");
});

test::Register flicker_dominant("vco noise: flicker reads the node that carries it", [](test::Checker& check) {
    const std::vector<IsfSample> isf = {{0.0, 3.0, 0.0}, {pi, 1.0, 0.0}};
    lifsynth::BiasNoise on_p;
    on_p.phase = 0.0;
    on_p.p.flicker["m"] = 4.0;
    on_p.n.flicker["m"] = 0.0;
    on_p.d.flicker["m"] = 4.0;
    lifsynth::BiasNoise on_n = on_p;
    std::swap(on_n.p, on_n.n);
    on_n.d.flicker["m"] = 4.0;
    // outp's response at phase 0 is 3, outn's is 1; amplitude 2
    const double p_rate = lifsynth::flicker_rate_by_device(isf, {on_p}, {"m"}).at("m");
    const double n_rate = lifsynth::flicker_rate_by_device(isf, {on_n}, {"m"}).at("m");
    check.near(p_rate, 36.0, 1e-12, "flicker into outp");
    check.near(n_rate, 4.0, 1e-12, "flicker into outn");

    // a device on both nodes in opposite directions, in either order of size
    lifsynth::BiasNoise both = on_p;
    both.n.flicker["m"] = 1.0;
    both.d.flicker["m"] = 9.0;
    check.near(lifsynth::flicker_rate_by_device(isf, {both}, {"m"}).at("m"), 25.0, 1e-12, "p larger");
    std::swap(both.p, both.n);
    check.near(lifsynth::flicker_rate_by_device(isf, {both}, {"m"}).at("m"), 1.0, 1e-12, "n larger");
});

test::Register command_known("vco noise: command reads a known folder", [](test::Checker& check) {
    const double white = 2e-12;
    const double flicker = 1e-12;
    const double fm = 30.0;
    const std::string folder = write_folder("known", 24, 16, white, flicker, fm);
    const test::RunOutput result = test::run(arguments(folder));
    check.equal(result.status, 0, "status");
    if (result.status != 0)
        check(false, result.err);

    // Expected: cycle mean of (hp^2 + hn^2) white^2, and (mean hp)^2 flicker^2 for xn_p
    double white_rate = 0.0;
    double mean_p = 0.0;
    for (int j = 0; j < 16; ++j) {
        const double phase = 2.0 * pi * j / 16.0;
        const double hp = true_response(phase);
        const double hn = true_response(phase + pi);
        white_rate += (hp * hp + hn * hn) * white * white / 16.0;
        mean_p += hp / 16.0;
    }
    const double flicker_rate = mean_p * mean_p * flicker * flicker;
    const double w = 2.0 * pi * 1e6;
    const double expected = 10.0 * std::log10(0.5 * ((white_rate + flicker_rate) / (w * w) + fm * fm / 1e12));
    check.near(result.figure("phase_noise_dbc"), expected, 0.1, "phase_noise_dbc");
    check.near(result.figure("phase_noise_fm_dbc"), 10.0 * std::log10(0.5 * fm * fm / 1e12), 0.01, "fm term");
    check.near(result.figure("phase_noise_white_dbc"), 10.0 * std::log10(0.5 * white_rate / (w * w)), 0.1,
               "white term");
    check.near(result.figure("kicks"), 24.0, 0.0, "kicks");
    check.near(result.figure("isf_mean_rad_per_pc"), 0.3, 0.01, "mean response");

    // the model's parameters, with the FM sweep squared and rising ten times a
    // decade below 1 MHz
    write_text(folder + "/fm_spectrum.txt", fm_sweep(fm, 10.0));
    const std::string params = folder + "/vco.params";
    std::vector<std::string> with_params = arguments(folder);
    with_params.push_back("--params");
    with_params.push_back(params);
    const test::RunOutput written = test::run(with_params);
    check.equal(written.status, 0, "status with --params");
    std::ifstream input(params);
    std::map<std::string, double> values;
    std::vector<std::pair<double, double>> rows;
    bool table = false;
    for (std::string line; std::getline(input, line);) {
        std::istringstream words(line);
        std::string first, second;
        double value = 0.0;
        words >> first;
        if (first == "table") {
            table = true;
        } else if (first == "end") {
            table = false;
        } else if (table) {
            rows.emplace_back(std::stod(first), (words >> value, value));
        } else if (!first.empty() && words >> second >> value && second == "=") {
            values[first] = value;
        }
    }
    check.near(values["vco_white_dbc_hz"], 10.0 * std::log10(0.5 * white_rate / (w * w)), 0.1, "white parameter");
    check.near(values["vco_flicker_dbc_hz"], 10.0 * std::log10(0.5 * flicker_rate / (w * w)), 0.1,
               "flicker parameter");
    check.near(values["vco_noise_offset_hz"], 1e6, 1e-6, "offset parameter");
    check.equal(static_cast<long long>(rows.size()), 26, "FM rows");
    if (rows.size() == 26) {
        check.near(rows[15].first, 1e6, 1e-3, "row 15 at 1 MHz");
        check.near(rows[15].second / (fm * fm), 1.0, 1e-6, "FM density squared at 1 MHz");
        check.near(rows[5].second / (fm * fm * 1e2), 1.0, 1e-6, "FM density at 10 kHz, two decades up");
        check.near(rows[25].second / (fm * fm), 1.0, 1e-6, "FM density at 100 MHz");
    }
});

test::Register command_broken("vco noise: missing or broken inputs fail", [](test::Checker& check) {
    const std::string folder = write_folder("broken", 12, 8, 1e-12, 1e-12, 10.0);
    std::remove((folder + "/bias_3_d_lf.txt").c_str());
    test::RunOutput result = test::run(arguments(folder));
    check(result.status != 0, "missing listing fails");
    check(result.err.find("bias_3_d_lf") != std::string::npos, "names the missing listing");
    check(!test::has_figure_line(result.out), "no figures");

    const std::string other = write_folder("uneven", 12, 8, 1e-12, 1e-12, 10.0);
    write_tank(other + "/isf_kicked.txt", train(14), true);
    result = test::run(arguments(other));
    check(result.status != 0, "runs of different length fail");

    write_text(other + "/noise_setup.txt", "kick_delay = 5e-9\n");
    result = test::run(arguments(other));
    check(result.status != 0 && result.err.find("kick_period") != std::string::npos, "missing setting named");

    result = test::run({"vco-noise", "--folder", other});
    check(result.status != 0, "no flicker devices fails");

    // the FM sweep: missing, garbled, or not the FM run's density at the offset
    const struct {
        std::string text;
        std::string says;
    } sweeps[] = {
        {"", "cannot open FM spectrum"},
        {" frequency onoise_total\n1e3 10\n1e9 10\n", "expected the header"},
        {" frequency onoise_spectrum\n1e3 10\n1e6 x\n1e9 10\n", "not two numbers"},
        {" frequency onoise_spectrum\n1e3 10\n1e6 0\n1e9 10\n", "must be positive"},
        {" frequency onoise_spectrum\n1e3 10\n1e3 10\n1e9 10\n", "must be positive and rise"},
        {" frequency onoise_spectrum\n1e3 10\n", "fewer than two points"},
        {" frequency onoise_spectrum\n1e7 10\n1e9 10\n", "outside the sweep"},
        {fm_sweep(20.0, 1.0), "the FM sweep gives"},
        {fm_sweep(10.0 * std::sqrt(2.0), 1.0), "the FM sweep gives"},
    };
    for (const auto& sweep : sweeps) {
        const std::string folder = write_folder("sweep", 12, 8, 1e-12, 1e-12, 10.0);
        if (sweep.text.empty())
            std::remove((folder + "/fm_spectrum.txt").c_str());
        else
            write_text(folder + "/fm_spectrum.txt", sweep.text);
        result = test::run(arguments(folder));
        check(result.status != 0, "sweep '" + sweep.says + "' was accepted");
        check(result.err.find(sweep.says) != std::string::npos,
              "sweep failed with '" + result.err + "', not '" + sweep.says + "'");
    }
});

}  // namespace
