#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "analysis.hpp"
#include "check.hpp"
#include "loop_parameters.hpp"

using lifsynth::model::LoopParameters;
using lifsynth::model::ModelError;
using lifsynth::model::ParameterFile;

namespace {

std::string nominal_path() { return test::cases() + "/model_nominal.params"; }

std::string nominal_text()
{
    std::ifstream input(nominal_path());
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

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

// the nominal file with the rows of the tuning and kp tables cut to the given bands
std::string with_bands(const std::vector<int>& bands)
{
    std::istringstream input(nominal_text());
    std::ostringstream output;
    std::string line;
    bool cutting = false;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "table") {
            std::string name;
            words >> name;
            cutting = name == "tuning" || name == "kp";
        } else if (first == "end") {
            cutting = false;
        } else if (cutting && !first.empty() && first[0] != '#') {
            if (std::find(bands.begin(), bands.end(), std::stoi(first)) == bands.end())
                continue;
        }
        output << line << "\n";
    }
    return output.str();
}

LoopParameters parsed(const std::string& text)
{
    std::istringstream input(text);
    return LoopParameters::from(ParameterFile::parse(input, "case"));
}

// error text of a call that must fail, empty when it did not fail
std::string thrown(const std::function<void()>& run)
{
    try {
        run();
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

}  // namespace

test::Register nominal("model parameters: nominal file", [](test::Checker& check) {
    const LoopParameters p = LoopParameters::read(nominal_path());
    check.near(p.rp, 11.42e3, 1e-6, "rp");
    check.near(p.preset_tau, 38e-9, 1e-18, "preset time constant");
    check.near(p.c4i_total(), 3.0e-12, 1e-18, "C4i'");
    check.near(p.c4p_total(), 0.7e-12, 1e-18, "C4p'");
    check.near(p.tuning[8].at(0.6), 1840e6, 1.0, "band 8 at v_mid");
    check.near(p.ki(8, 0.6) / 1e6, 65.0 * std::pow(1840.0 / 1842.0, 3.0), 1e-6, "local Ki of band 8 at v_mid");
    check.near(p.kp[8] / 1e6, 30.0 * std::pow(1840.0 / 1842.0, 3.0), 1e-6, "Kp of band 8");
    check.near(p.pump_prop[32].up, 320e-6, 1e-12, "proportional pump at code 32");
    check.near(p.pump_int[0].down, 20e-6, 1e-12, "integral pump at code 0");
});

test::Register tuning_inverse("model parameters: tuning curve and its inverse", [](test::Checker& check) {
    const LoopParameters p = LoopParameters::read(nominal_path());
    const double v = p.tuning[8].solve(1845e6);
    check.near(p.tuning[8].at(v), 1845e6, 1.0, "f(solve(f))");
    check(v > 0.6 && v < 0.75, "1845 MHz lies above v_mid in band 8");
    check(std::isnan(p.tuning[8].solve(1900e6)), "a frequency out of the band's reach gives NaN");
});

test::Register pump_interpolation("model parameters: pump currents between given codes", [](test::Checker& check) {
    std::string text = nominal_text();
    const auto begin = text.find("table pump code");
    const auto end = text.find("end", begin);
    text.replace(begin, end - begin,
                 "table pump code prop_up_a prop_dn_a int_up_a int_dn_a\n"
                 "0 100e-6 100e-6 10e-6 10e-6\n"
                 "32 400e-6 300e-6 40e-6 40e-6\n"
                 "63 800e-6 800e-6 80e-6 80e-6\n");
    std::istringstream input(text);
    const LoopParameters p = LoopParameters::from(ParameterFile::parse(input, "case"));
    check.near(p.pump_prop[16].up, 200e-6, 1e-12, "geometric mean between codes 0 and 32");
    check.near(p.pump_prop[32].up, 400e-6, 1e-12, "a given code is kept");
    check.near(p.pump_prop[32].down, 300e-6, 1e-12, "down differs from up");
});

test::Register missing_file("model parameters: a missing file fails", [](test::Checker& check) {
    bool failed = false;
    try {
        LoopParameters::read(test::scratch() + "/none.params");
    } catch (const ModelError& error) {
        failed = std::string(error.what()).find("cannot open") != std::string::npos;
    }
    check(failed, "a missing file must fail with 'cannot open'");
});

test::Register garbled("model parameters: garbled files fail", [](test::Checker& check) {
    const struct {
        std::string from;
        std::string to;
        std::string says;
    } cases[] = {
        {"rp_ohm = 11.42e3", "rp_ohm = 11.4k", "not a number"},
        {"rp_ohm = 11.42e3", "", "rp_ohm is missing"},
        {"rp_ohm = 11.42e3", "rp_ohms = 11.42e3", "rp_ohm is missing"},
        {"cp_f = 2.0e-12", "cp_f = 2.0e-12\ncp_f = 2.0e-12", "given twice"},
        {"cp_f = 2.0e-12", "cp_f = -2.0e-12", "must be positive"},
        {"cp_f = 2.0e-12", "cp_f 2.0e-12", "expected 'name = value'"},
        {"0 0.25 ", "0 0.25 1 ", "fields"},
        {"table kp band kp_hz_per_v", "table kp band kp_hz", "no column kp_hz_per_v"},
        {"\nend\n\ntable kp", "\n\ntable kp", "table"},
        {"8 0.60 1840000000.000000", "8 0.60 1830000000.000000", "does not rise"},
        {"pfd_skew_s = 0", "", "pfd_skew_s is missing"},
        {"pfd_skew_s = 0", "pfd_skew_s = 12ps", "not a number"},
        {"pfd_skew_s = 0", "pfd_skew_s = -0.5e-9", "smaller than the detector's reset"},
        {"preset_tau_s = 38e-9", "", "preset_tau_s is missing"},
        {"preset_tau_s = 38e-9", "preset_tau_s = 38ns", "not a number"},
        {"preset_tau_s = 38e-9", "preset_tau_s = inf", "not a number"},
        {"preset_tau_s = 38e-9", "preset_tau_s = nan", "not a number"},
        {"preset_tau_s = 38e-9", "preset_tau_s = 0", "must be positive"},
        {"preset_tau_s = 38e-9", "preset_tau_s = -38e-9", "must be positive"},
    };
    for (const auto& entry : cases) {
        const std::string text = replaced(entry.from, entry.to);
        const std::string error = failure(text);
        check(!error.empty(), "'" + entry.from + "' -> '" + entry.to + "' was accepted");
        check(error.find(entry.says) != std::string::npos,
              "'" + entry.to + "' failed with '" + error + "', not '" + entry.says + "'");
    }
    check(!failure("").empty(), "an empty file must fail");
    check(failure("extra_ohm = 1\n" + nominal_text()).find("unknown parameters extra_ohm") != std::string::npos,
          "an unknown name must fail");
});

test::Register one_band("model parameters: a file with one band", [](test::Checker& check) {
    const LoopParameters p = parsed(with_bands({8}));
    check(p.has_band(8) && !p.has_band(7) && !p.has_band(9), "band 8 alone");
    check.equal(static_cast<long long>(p.bands().size()), 1, "bands present");
    check.near(p.curve(8).at(0.6), 1840e6, 1.0, "band 8 at v_mid");
    check.near(p.kp_of(8) / 1e6, 30.0 * std::pow(1840.0 / 1842.0, 3.0), 1e-6, "Kp of band 8");
    check(thrown([&] { p.require_band(8, "compare --band"); }).empty(), "compare's band 8 is there");

    // every use of a band without a curve names the band
    const std::string curve = thrown([&] { p.curve(3); });
    check(curve.find("no tuning curve of band 3") != std::string::npos, "curve(3) failed with '" + curve + "'");
    check(thrown([&] { p.vco_frequency(7, 0.6, 0.6); }).find("band 7") != std::string::npos,
          "the VCO in band 7 must fail");
    check(thrown([&] { p.ki(9, 0.6); }).find("band 9") != std::string::npos, "Ki of band 9 must fail");
    check(thrown([&] { lifsynth::model::operating_point(p, 15, 32, 18.0); }).find("band 15") != std::string::npos,
          "an operating point in band 15 must fail");
    const std::string compare = thrown([&] { p.require_band(7, "compare --band"); });
    check(compare.find("band 7, which compare --band needs") != std::string::npos
              && compare.find("holds band 8") != std::string::npos,
          "compare's band 7 failed with '" + compare + "'");
    const std::string figures = thrown([&] { p.require_every_band("figures"); });
    check(figures.find("figures needs all 16 bands") != std::string::npos
              && figures.find("lacks bands 0 to 7 and 9 to 15") != std::string::npos,
          "figures failed with '" + figures + "'");

    const LoopParameters two = parsed(with_bands({0, 15}));
    check(two.has_band(0) && two.has_band(15) && two.bands().size() == 2, "bands 0 and 15");
    check(thrown([&] { two.require_every_band("figures"); }).find("lacks bands 1 to 14") != std::string::npos,
          "the gap between 0 and 15 is named");
    check(thrown([&] { LoopParameters::read(nominal_path()).require_every_band("figures"); }).empty(),
          "the nominal file has every band");
});

test::Register incomplete_band("model parameters: an incomplete band fails", [](test::Checker& check) {
    // band 8 cut to its first point
    std::string single = with_bands({8});
    const auto second = single.find("8 0.30 ");
    single.erase(second, single.find("\nend", second) - second + 1);
    check(thrown([&] { parsed(single); }).find("tuning band 8 has fewer than two points") != std::string::npos,
          "a band of one point must fail");

    // a Kp of band 9 for a file that tunes band 8 alone
    std::string other = with_bands({8});
    const auto kp_row = other.find("\n8 ", other.find("table kp"));
    other.insert(kp_row + 1, "9 30e6\n");
    const std::string lacking = thrown([&] { parsed(other); });
    check(lacking.find("kp has band 9, which tuning lacks") != std::string::npos,
          "a Kp without a curve failed with '" + lacking + "'");

    // band 9 tuned without its Kp
    std::string no_kp = with_bands({8, 9});
    const auto row = no_kp.find("\n9 ", no_kp.find("table kp"));
    no_kp.erase(row, no_kp.find('\n', row + 1) - row);
    const std::string missing = thrown([&] { parsed(no_kp); });
    check(missing.find("kp has no band 9") != std::string::npos, "a curve without Kp failed with '" + missing + "'");
});
