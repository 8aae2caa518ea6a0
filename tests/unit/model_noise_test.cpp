#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "analysis.hpp"
#include "check.hpp"
#include "figures.hpp"
#include "loop_parameters.hpp"

using namespace lifsynth::model;

namespace {

std::string nominal_text()
{
    std::ifstream input(test::cases() + "/model_nominal.params");
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

// error text of a parse that must fail, empty when it did not fail
std::string failure(const std::string& text)
{
    try {
        std::istringstream input(text);
        LoopParameters::from(ParameterFile::parse(input, "case"));
    } catch (const ModelError& error) {
        return error.what();
    }
    return "";
}

std::string replaced(const std::string& from, const std::string& to)
{
    std::string text = nominal_text();
    const auto at = text.find(from);
    if (at == std::string::npos)
        return "no '" + from + "' in the nominal file";
    return text.replace(at, from.size(), to);
}

// the nominal file without the lines that start with any of the names, and
// without the named tables
std::string without(const std::vector<std::string>& names, const std::vector<std::string>& tables)
{
    std::istringstream input(nominal_text());
    std::ostringstream output;
    std::string line;
    bool cutting = false;
    while (std::getline(input, line)) {
        for (const std::string& table : tables)
            cutting = cutting || line.rfind("table " + table + " ", 0) == 0;
        if (cutting) {
            if (line == "end")
                cutting = false;
            continue;
        }
        bool drop = false;
        for (const std::string& name : names)
            drop = drop || line.rfind(name + " ", 0) == 0;
        if (!drop)
            output << line << "\n";
    }
    return output.str();
}

const std::vector<std::string> group = {"vco_white_dbc_hz", "vco_flicker_dbc_hz", "vco_noise_offset_hz",
                                        "edge_ref_jitter_s", "edge_div_jitter_s"};

Spectrum flat(double density) { return Spectrum{{1e3, 1e11}, {density, density}}; }

// a parameter set whose only noise is the one that set() leaves
LoopParameters silent()
{
    LoopParameters p = nominal();
    p.pump_prop_noise = flat(1e-40);
    p.pump_int_noise = flat(1e-40);
    p.opamp_noise = 0.0;
    p.vcm_noise = 0.0;
    p.temperature = 1e-30;
    p.vco_white_dbc = -300.0;
    p.vco_flicker_dbc = -300.0;
    p.vco_fm = flat(1e-40);
    p.edge_ref_jitter = 0.0;
    p.edge_div_jitter = 0.0;
    return p;
}

// band 8 of the nominal set at v_mid, code 32
OperatingPoint point_of(const LoopParameters& p) { return operating_point(p, 8, 32, 1840e6 / p.fref); }

double dbc(double density) { return 10.0 * std::log10(0.5 * density); }

}  // namespace

test::Register spectrum_reading("model noise: a spectrum is read in log-log and held at its ends", [](test::Checker& check) {
    const Spectrum flicker{{1e3, 1e5, 1e7}, {1e-20, 1e-22, 1e-22}};
    check.near(flicker.at(1e4) / 1e-21, 1.0, 1e-9, "1/f between 1 kHz and 100 kHz");
    check.near(flicker.at(1e6) / 1e-22, 1.0, 1e-9, "flat above 100 kHz");
    check.near(flicker.at(10.0) / 1e-20, 1.0, 1e-12, "held below the first point");
    check.near(flicker.at(1e9) / 1e-22, 1.0, 1e-12, "held above the last point");
    check(flicker.covers(1e4, 1e7) && !flicker.covers(1e2, 1e7) && !flicker.covers(1e4, 1e8), "span");
});

test::Register nominal_noise("model noise: the nominal file's noise tables", [](test::Checker& check) {
    const LoopParameters p = nominal();
    check(p.has_figures_group, "the nominal file has the figures' group");
    check.near(p.pump_prop_noise.at(1e6) / 1.4e-22, 1.0, 1e-9, "proportional pump at 1 MHz");
    check.near(p.pump_int_noise.at(1e4) / 6.15e-22, 1.0, 1e-9, "integral pump at 10 kHz");
    check.near(p.vco_fm.at(1e6), 0.2, 1e-12, "FM density");
    check.near(p.edge_ref_jitter, 0.14e-12, 1e-20, "reference edge");
    check.near(p.edge_div_jitter, 0.14e-12, 1e-20, "divider edge");
});

test::Register figures_group("model noise: the figures' group is whole or absent", [](test::Checker& check) {
    // absent: read, but refused by every use
    std::istringstream input(without(group, {"vco_fm", "pump_mismatch"}));
    const LoopParameters p = LoopParameters::from(ParameterFile::parse(input, "case"));
    check(!p.has_figures_group, "a file without the group reads");
    std::string error;
    try {
        p.require_figures_group("figures");
    } catch (const ModelError& e) {
        error = e.what();
    }
    check(error.find("figures needs the pump mismatch, the VCO's phase noise and the edge jitter") != std::string::npos,
          "figures without the group failed with '" + error + "'");
    bool refused = false;
    try {
        free_running_vco(p, 1e6);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "the VCO's phase noise without the group must fail");

    // in part: each name, and the table, left out alone
    for (const std::string& name : group) {
        const std::string text = failure(without({name}, {}));
        check(text.find("given in part, without " + name) != std::string::npos,
              "without " + name + " failed with '" + text + "'");
    }
    for (const std::string name : {"vco_fm", "pump_mismatch"}) {
        const std::string text = failure(without({}, {name}));
        check(text.find("given in part, without table " + name) != std::string::npos,
              "without the table " + name + " failed with '" + text + "'");
    }
});

test::Register garbled_noise("model noise: garbled noise values fail", [](test::Checker& check) {
    const struct {
        std::string from;
        std::string to;
        std::string says;
    } cases[] = {
        {"1e5 5e-22 7.5e-23", "1e5 5e-22 -7.5e-23", "int_a2_per_hz must be positive"},
        {"1e5 5e-22 7.5e-23", "1e5 0 7.5e-23", "prop_a2_per_hz must be positive"},
        {"1e5 5e-22 7.5e-23", "1e3 5e-22 7.5e-23", "frequencies must be positive and rise"},
        {"1e5 5e-22 7.5e-23", "1e5 5e-22 7.5x-23", "not a number"},
        {"1e5 5e-22 7.5e-23", "1e5 5e-22", "fields"},
        {"1e8 1.004e-22 1.506e-23\n1e10 1e-22 1.5e-23\n", "", "pump_noise must span 10000 to 1.04e+08 Hz"},
        {"1e3 4.01e-20 6.015e-21\n1e4 4.1e-21 6.15e-22\n", "", "pump_noise must span"},
        {"table pump_noise freq_hz prop_a2_per_hz int_a2_per_hz", "table pump_noise freq_hz prop_a2_hz int_a2_hz",
         "no column prop_a2_per_hz"},
        {"1e8 0.2\n", "1e7 0.2\n", "vco_fm must span 10000 to 4e+07 Hz"},
        {"1e8 0.2\n", "1e8 -0.2\n", "fm_hz2_per_hz must be positive"},
        {"vco_white_dbc_hz = -124", "vco_white_dbc_hz = 124", "vco_white_dbc_hz must be a phase noise"},
        {"vco_flicker_dbc_hz = -136", "vco_flicker_dbc_hz = -136dB", "not a number"},
        {"vco_noise_offset_hz = 1e6", "vco_noise_offset_hz = 0", "vco_noise_offset_hz must be positive"},
        {"edge_div_jitter_s = 0.14e-12", "edge_div_jitter_s = -0.14e-12", "must not be negative"},
        {"3 0.47434 1.58114", "3 0.47434", "fields"},
        {"3 0.47434 1.58114", "2 0.47434 1.58114", "seed 2 is given twice"},
        {"3 0.47434 1.58114", "3.5 0.47434 1.58114", "not a whole number"},
        {"3 0.47434 1.58114", "3 0.47434 158.114", "not a mismatch in percent"},
        {"table pump_mismatch seed prop_pct int_pct", "table pump_mismatch seed prop int",
         "no column prop_pct"},
        {"opamp_noise_v2_hz = 2.25e-16", "", "opamp_noise_v2_hz is missing"},
        {"pump_noise", "pump_noises", "table pump_noise is missing"},
    };
    for (const auto& entry : cases) {
        const std::string text = replaced(entry.from, entry.to);
        const std::string error = failure(text);
        check(!error.empty(), "'" + entry.from + "' -> '" + entry.to + "' was accepted");
        check(error.find(entry.says) != std::string::npos,
              "'" + entry.to + "' failed with '" + error + "', not '" + entry.says + "'");
    }
    // the old single figures are unknown now
    check(failure("vco_noise_dbc_hz = -122\n" + nominal_text()).find("unknown parameters vco_noise_dbc_hz")
              != std::string::npos,
          "a typed-in VCO figure must fail");
    check(failure("edge_jitter_s = 0.2e-12\n" + nominal_text()).find("unknown parameters edge_jitter_s")
              != std::string::npos,
          "a typed-in edge jitter must fail");
});

test::Register mismatch_samples("model noise: 3 sigma of the pump mismatch samples", [](test::Checker& check) {
    // 1, 2, 3, 4: mean 2.5, standard deviation sqrt(5/3)
    check.near(three_sigma({1.0, 2.0, 3.0, 4.0}), 3.0 * std::sqrt(5.0 / 3.0), 1e-12, "four samples");
    check.near(three_sigma({4.0, 1.0, 3.0, 2.0}), 3.0 * std::sqrt(5.0 / 3.0), 1e-12, "in another order");
    check.near(three_sigma({-7.0, -7.0}), 0.0, 1e-12, "equal samples");

    // the nominal file's samples give its 1.5% and 5%, each from its own column
    const LoopParameters p = nominal();
    check.equal(static_cast<long long>(p.mismatch_prop_samples.size()), 10, "ten samples");
    check.near(p.mismatch_prop_3sigma, 0.015, 1e-6, "proportional pump");
    check.near(p.mismatch_int_3sigma, 0.05, 1e-6, "integral pump");

    // one sample is refused
    std::string text = nominal_text();
    const auto begin = text.find("2 -0.47434 -1.58114");
    const auto end = text.find("\nend", begin);
    text.erase(begin, end - begin + 1);
    check(failure(text).find("pump_mismatch needs at least two samples") != std::string::npos,
          "one sample failed with '" + failure(text) + "'");
    bool refused = false;
    try {
        three_sigma({1.0});
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "a standard deviation of one sample must fail");
});

test::Register gated("model noise: a pump's density under its conduction window", [](test::Checker& check) {
    // white: the duty times the density, for two duties
    for (double duty : {0.1, 0.25}) {
        const double density = gated_density(flat(1e-22), duty, 104e6, 1e6);
        check.near(density / (duty * 1e-22), 1.0, 2e-3, "white density at duty " + std::to_string(duty));
    }
    check.near(gated_density(flat(1e-22), 1.0, 104e6, 1e6) / 1e-22, 1.0, 1e-9, "always conducting");

    // flicker below 1 MHz over a white floor: the duty squared of the flicker part
    // and the duty of the floor
    const Spectrum flicker{{1e3, 1e6, 1e11}, {1e-19, 1e-22, 1e-22}};
    const double duty = 0.1;
    const double at_10k = gated_density(flicker, duty, 104e6, 1e4);
    const double expected = duty * duty * 1e-20 + (duty - duty * duty) * 1e-22;
    check.near(at_10k / expected, 1.0, 5e-3, "flicker at 10 kHz");
    check(at_10k < 0.2 * duty * 1e-20, "flicker is not taken times the duty");

    bool refused = false;
    try {
        gated_density(flat(1e-22), 1.5, 104e6, 1e6);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "a duty above 1 must fail");
});

test::Register free_running("model noise: the free-running VCO's parts", [](test::Checker& check) {
    LoopParameters p = silent();
    p.vco_white_dbc = -124.0;
    check.near(dbc(free_running_vco(p, 1e6)), -124.0, 1e-6, "white at its offset");
    check.near(dbc(free_running_vco(p, 1e5)), -104.0, 1e-6, "white rises 20 dB a decade");

    p = silent();
    p.vco_flicker_dbc = -136.0;
    check.near(dbc(free_running_vco(p, 1e6)), -136.0, 1e-6, "flicker at its offset");
    check.near(dbc(free_running_vco(p, 1e5)), -106.0, 1e-6, "flicker rises 30 dB a decade");

    p = silent();
    p.vco_noise_offset = 2e6;
    p.vco_white_dbc = -124.0;
    check.near(dbc(free_running_vco(p, 1e6)), -124.0 + 20.0 * std::log10(2.0), 1e-6, "white read at 2 MHz");

    // FM of 0.2 Hz^2/Hz: S_phi = 0.2 / f^2
    p = silent();
    p.vco_fm = Spectrum{{1e3, 1e5, 1e8}, {20.0, 0.2, 0.2}};
    check.near(dbc(free_running_vco(p, 1e6)), 10.0 * std::log10(0.5 * 0.2 / 1e12), 1e-6, "flat FM at 1 MHz");
    check.near(dbc(free_running_vco(p, 1e4)), 10.0 * std::log10(0.5 * 2.0 / 1e8), 1e-6, "FM read from its table");
});

test::Register through_loop("model noise: sources through the loop, by hand", [](test::Checker& check) {
    // The integral pump's noise in band: the loop answers with the integral pump, so
    // the output phase is 2 pi N i / Icp_int.
    LoopParameters p = silent();
    p.pump_int_noise = flat(1e-23);
    {
        const Filter filter(p);
        const OperatingPoint point = point_of(p);
        const LoopGain gain(filter, point);
        const double n = point.ratio;
        const double expected = std::pow(2.0 * M_PI * n / point.icp_int, 2.0) * 1e-23;
        const PhaseNoise noise = phase_noise(gain, 1.0, 1e4);
        check.near(noise.pump_int / expected, 1.0, 0.02, "integral pump at 10 kHz");
        check(noise.pump_prop < 1e-6 * noise.pump_int, "no proportional pump noise");
        // the proportional pump's noise is shaped away in band
        LoopParameters q = silent();
        q.pump_prop_noise = flat(1e-23);
        const Filter filter_q(q);
        const LoopGain gain_q(filter_q, point_of(q));
        check(phase_noise(gain_q, 1.0, 1e4).pump_prop < 0.01 * expected, "proportional pump at 10 kHz is small");
        check(noise.vco + noise.resistors + noise.opamp_buffer + noise.edges < 1e-6 * noise.pump_int,
              "the other groups are silent");
    }

    // edges in band: 2 (sigma_ref^2 + sigma_div^2) / fref of time, times (2 pi f_vco)^2
    p = silent();
    p.edge_ref_jitter = 0.1e-12;
    p.edge_div_jitter = 0.2e-12;
    {
        const Filter filter(p);
        const OperatingPoint point = point_of(p);
        const LoopGain gain(filter, point);
        const double carrier = point.ratio * p.fref;
        const double expected = std::pow(2.0 * M_PI * carrier, 2.0) * 2.0 * (0.01e-24 + 0.04e-24) / p.fref;
        check.near(phase_noise(gain, 0.1, 1e4).edges / expected, 1.0, 0.02, "edges at 10 kHz");
    }

    // the VCO far outside the loop is its free-running noise, and suppressed in band
    p = silent();
    p.vco_white_dbc = -124.0;
    {
        const Filter filter(p);
        const LoopGain gain(filter, point_of(p));
        check.near(phase_noise(gain, 0.1, 30e6).vco / free_running_vco(p, 30e6), 1.0, 0.03, "VCO at 30 MHz");
        check(phase_noise(gain, 0.1, 1e4).vco < 1e-3 * free_running_vco(p, 1e4), "VCO suppressed at 10 kHz");
    }
});

test::Register jitter_groups("model noise: jitter groups add in rms", [](test::Checker& check) {
    LoopParameters p = silent();
    p.edge_ref_jitter = 0.3e-12;
    const Filter filter(p);
    const LoopGain gain(filter, point_of(p));
    const RandomJitter alone = random_jitter(gain, 0.1, jitter_low, jitter_high);
    check(alone.edges > 0.0 && alone.edges < 0.3e-12, "edges alone reach the output below their own rms");
    check.near(alone.total(), alone.edges, 1e-18, "the total is the edges'");

    LoopParameters q = p;
    q.pump_int_noise = flat(1e-23);
    const Filter filter_q(q);
    const LoopGain gain_q(filter_q, point_of(q));
    const RandomJitter both = random_jitter(gain_q, 0.1, jitter_low, jitter_high);
    check.near(both.total(), std::hypot(both.edges, both.pump_int), 1e-18, "two groups in rms");
    check.near(both.pumps(), both.pump_int, 1e-18, "the pumps' group");
});

test::Register integration("model noise: integral of a power law", [](test::Checker& check) {
    std::vector<double> f, density;
    for (int i = 0; i <= 20; ++i) {
        f.push_back(1e4 * std::pow(100.0, i / 20.0));
        density.push_back(1e-8 / (f.back() * f.back()));
    }
    check.near(integrate(f, density, 1e4, 1e6) / (1e-8 * (1e-4 - 1e-6)), 1.0, 1e-9, "1/f^2 over two decades");
    check.near(integrate(f, density, 1e5, 1e6) / (1e-8 * (1e-5 - 1e-6)), 1.0, 1e-9, "from inside the grid");
});

test::Register band_mean_bins("model noise: a spectrum's mean about an offset", [](test::Checker& check) {
    const std::vector<double> f = {100e3, 550e3, 600e3, 650e3, 700e3};
    const std::vector<double> d = {9.0, 1.0, 2.0, 3.0, 9.0};
    check.near(band_mean(f, d, 600e3), 2.0, 1e-12, "three bins within 10%");
    check.near(band_mean(f, d, 120e3), 9.0, 1e-12, "the nearest bin where none is within 10%");
    bool refused = false;
    try {
        band_mean({}, {}, 1e6);
    } catch (const ModelError&) {
        refused = true;
    }
    check(refused, "an empty spectrum must fail");
});
