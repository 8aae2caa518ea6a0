#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <fstream>
#include <map>
#include <sstream>
#include <utility>

#include "edges.hpp"
#include "record.hpp"
#include "vco_noise.hpp"

namespace lifsynth {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double edge_hysteresis = 0.05;

const char* usage =
    "usage: lifsynth_measure vco-noise --folder DIR --flicker-devices NAME,NAME,... [--window 6] [--params FILE]\n";

// The sweep and the single run of the FM node read the same circuit, so they must
// agree at the offset.
constexpr double fm_agreement = 0.02;

std::vector<double> tank_crossings(const std::string& path)
{
    const Record record = Record::read(path);
    const std::vector<double> swing = difference(record.column("v(outp)"), record.column("v(outn)"));
    double peak = 0.0;
    for (double value : swing)
        peak = std::max(peak, std::fabs(value));
    if (peak == 0.0)
        throw MeasureError(path + ": the tank carries no swing");
    return rising_edges(record.time(), swing, 0.0, edge_hysteresis * peak);
}

double setting(const std::map<std::string, double>& settings, const std::string& name, const std::string& path)
{
    const auto found = settings.find(name);
    if (found == settings.end())
        throw MeasureError(path + ": no '" + name + "'");
    return found->second;
}

std::vector<std::pair<double, std::string>> ranked(const std::map<std::string, double>& values)
{
    std::vector<std::pair<double, std::string>> list;
    for (const auto& [name, value] : values)
        list.emplace_back(value, name);
    std::sort(list.begin(), list.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
    return list;
}

double sum_of(const std::map<std::string, double>& values)
{
    double sum = 0.0;
    for (const auto& [name, value] : values)
        sum += value;
    return sum;
}

}  // namespace

int run_vco_noise(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    std::map<std::string, std::string> options;
    for (std::size_t i = 1; i < arguments.size(); i += 2) {
        const std::string& word = arguments[i];
        if (word != "--folder" && word != "--flicker-devices" && word != "--window" && word != "--params")
            throw MeasureError("vco-noise: unknown option '" + word + "'\n" + usage);
        if (i + 1 >= arguments.size())
            throw MeasureError("vco-noise: option " + word + " needs a value");
        options[word.substr(2)] = arguments[i + 1];
    }
    if (!options.count("folder") || !options.count("flicker-devices"))
        throw MeasureError(std::string("vco-noise: --folder and --flicker-devices are required\n") + usage);
    int window = 6;
    if (options.count("window")) {
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(options["window"].c_str(), &end, 10);
        if (end == options["window"].c_str() || *end != '\0' || errno == ERANGE || value < 2 || value > 100)
            throw MeasureError("vco-noise: --window '" + options["window"] + "' is not a crossing count");
        window = static_cast<int>(value);
    }
    std::vector<std::string> devices;
    std::istringstream list(options["flicker-devices"]);
    for (std::string item; std::getline(list, item, ',');)
        if (!item.empty())
            devices.push_back(item);
    if (devices.empty())
        throw MeasureError("vco-noise: --flicker-devices names no device");

    const std::string folder = options["folder"];
    const std::string setup_path = folder + "/noise_setup.txt";
    const std::map<std::string, double> setup = read_settings(setup_path);
    KickTrain kicks;
    kicks.delay = setting(setup, "kick_delay", setup_path);
    kicks.period = setting(setup, "kick_period", setup_path);
    kicks.rise = setting(setup, "kick_rise", setup_path);
    kicks.width = setting(setup, "kick_width", setup_path);
    kicks.charge = setting(setup, "kick_charge", setup_path);
    kicks.count = static_cast<int>(std::lround(setting(setup, "kick_count", setup_path)));
    kicks.alternate = setting(setup, "kick_alternate", setup_path) != 0.0;
    const double offset = setting(setup, "offset", setup_path);
    const long bias_count = std::lround(setting(setup, "bias_points", setup_path));
    if (bias_count < 4)
        throw MeasureError(setup_path + ": at least four bias points are needed");

    const std::vector<IsfSample> isf = kick_response(tank_crossings(folder + "/isf_reference.txt"),
                                                     tank_crossings(folder + "/isf_kicked.txt"), kicks, window);

    std::vector<BiasNoise> white_points;
    std::vector<BiasNoise> flicker_points;
    for (long j = 0; j < bias_count; ++j) {
        const std::string stem = folder + "/bias_" + std::to_string(j) + "_";
        BiasNoise white;
        BiasNoise flicker;
        white.phase = flicker.phase = 2.0 * pi * static_cast<double>(j) / static_cast<double>(bias_count);
        white.p = read_noise_listing(stem + "p_rf.txt");
        white.n = read_noise_listing(stem + "n_rf.txt");
        white.d = read_noise_listing(stem + "d_rf.txt");
        flicker.p = read_noise_listing(stem + "p_lf.txt");
        flicker.n = read_noise_listing(stem + "n_lf.txt");
        flicker.d = read_noise_listing(stem + "d_lf.txt");
        white_points.push_back(white);
        flicker_points.push_back(flicker);
    }
    const NoiseListing fm = read_noise_listing(folder + "/fm_noise.txt");
    const FmSpectrum fm_sweep = read_fm_spectrum(folder + "/fm_spectrum.txt");
    const double swept = fm_sweep.at(offset);
    if (!(std::fabs(swept - fm.total) <= fm_agreement * fm.total))
        throw MeasureError(folder + ": the FM sweep gives " + std::to_string(swept) + " Hz^2/Hz at the offset, the FM run "
                           + std::to_string(fm.total));

    const double white_rate = white_rate_psd(isf, white_points);
    const std::map<std::string, double> flicker_rates = flicker_rate_by_device(isf, flicker_points, devices);
    const double flicker_rate = sum_of(flicker_rates);
    double drift = 0.0;
    for (const IsfSample& sample : isf)
        drift = std::max(drift, sample.drift);

    std::ostringstream figures;
    figures << std::fixed << std::setprecision(2);
    figures << "phase_noise_dbc = " << ssb_dbc(white_rate + flicker_rate, fm.total, offset) << "\n";
    figures << "phase_noise_white_dbc = " << ssb_dbc(white_rate, 0.0, offset) << "\n";
    if (flicker_rate > 0.0)
        figures << "phase_noise_flicker_dbc = " << ssb_dbc(flicker_rate, 0.0, offset) << "\n";
    if (fm.total > 0.0)
        figures << "phase_noise_fm_dbc = " << ssb_dbc(0.0, fm.total, offset) << "\n";
    figures << "offset_mhz = " << offset * 1e-6 << "\n";
    figures << std::setprecision(4);
    figures << "isf_rms_rad_per_pc = " << isf_rms(isf) * 1e-12 << "\n";
    figures << "isf_mean_rad_per_pc = " << isf_mean(isf) * 1e-12 << "\n";
    figures << "kick_drift_mrad = " << drift * 1e3 << "\n";
    figures << "kicks = " << isf.size() << "\n";

    // Shares, for the designer
    figures << std::setprecision(1);
    const std::map<std::string, double> white_devices = white_rate_by_device(isf, white_points);
    const double white_sum = sum_of(white_devices);
    int shown = 0;
    for (const auto& [rate, name] : ranked(white_devices)) {
        if (shown++ == 8 || white_sum <= 0.0)
            break;
        figures << "white share: " << name << " " << 100.0 * rate / white_sum << " %\n";
    }
    for (const auto& [rate, name] : ranked(flicker_rates))
        figures << "flicker: " << name << " " << ssb_dbc(rate, 0.0, offset) << " dBc/Hz\n";
    shown = 0;
    for (const auto& [power, name] : ranked(fm.devices)) {
        if (shown++ == 6 || fm.total <= 0.0)
            break;
        figures << "fm share: " << name << " " << 100.0 * power / fm.total << " %\n";
    }
    figures << "fm_sweep_points = " << fm_sweep.frequency.size() << "\n";
    figures << "phase samples (rad, rad/pC):";
    for (const IsfSample& sample : isf)
        figures << " " << std::setprecision(3) << sample.phase << " " << sample.response * 1e-12;
    figures << "\n";
    // the loop model's parameters: both parts at the offset and the FM density
    if (options.count("params")) {
        std::ofstream params(options["params"]);
        params << std::setprecision(8);
        params << "vco_white_dbc_hz = " << ssb_dbc(white_rate, 0.0, offset) << "\n";
        params << "vco_flicker_dbc_hz = " << (flicker_rate > 0.0 ? ssb_dbc(flicker_rate, 0.0, offset) : -300.0) << "\n";
        params << "vco_noise_offset_hz = " << offset << "\n";
        params << "\ntable vco_fm freq_hz fm_hz2_per_hz\n";
        for (std::size_t i = 0; i < fm_sweep.frequency.size(); ++i)
            params << fm_sweep.frequency[i] << " " << fm_sweep.density[i] << "\n";
        params << "end\n";
        if (!params)
            throw MeasureError("cannot write " + options["params"]);
    }
    out << figures.str();
    (void)err;
    return 0;
}

}  // namespace lifsynth
