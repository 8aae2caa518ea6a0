#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "record.hpp"

namespace lifsynth {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double edge_hysteresis = 0.05;
constexpr std::size_t minimum_periods = 8;

double decibels(double ratio) { return 20.0 * std::log10(ratio); }

}  // namespace

std::complex<double> windowed_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                                        double begin, double end, double frequency, std::size_t samples_per_period)
{
    if (time.size() < 2 || time.size() != value.size())
        throw MeasureError("a ripple needs a record of at least two rows");
    if (!(frequency > 0.0) || samples_per_period < 8)
        throw MeasureError("a ripple needs a positive frequency and at least 8 samples a period");
    if (!(begin < end) || begin < time.front() || end > time.back())
        throw MeasureError("the ripple window lies outside the record");
    const double periods = (end - begin) * frequency;
    if (periods < static_cast<double>(minimum_periods) - 1e-6)
        throw MeasureError("the ripple window holds fewer than " + std::to_string(minimum_periods) + " periods");

    const std::size_t samples = static_cast<std::size_t>(std::ceil(periods * static_cast<double>(samples_per_period)));
    const double interval = (end - begin) / static_cast<double>(samples);
    const double coefficients[4] = {0.35875, 0.48829, 0.14128, 0.01168};
    std::complex<double> sum = 0.0;
    double weight = 0.0;
    std::size_t row = 0;
    for (std::size_t i = 0; i < samples; ++i) {
        const double t = begin + static_cast<double>(i) * interval;
        while (row + 2 < time.size() && time[row + 1] <= t)
            ++row;
        const double fraction = (t - time[row]) / (time[row + 1] - time[row]);
        const double sample = value[row] + fraction * (value[row + 1] - value[row]);
        const double x = 2.0 * pi * static_cast<double>(i) / static_cast<double>(samples);
        const double w = coefficients[0] - coefficients[1] * std::cos(x) + coefficients[2] * std::cos(2.0 * x)
                         - coefficients[3] * std::cos(3.0 * x);
        sum += sample * w * std::polar(1.0, -2.0 * pi * frequency * t);
        weight += w;
    }
    return 2.0 * sum / weight;
}

double gain_at_channel(double gain, double f_band, double f_channel)
{
    if (!(gain > 0.0) || !(f_band > 0.0) || !(f_channel > 0.0))
        throw MeasureError("a VCO gain and its frequencies must be positive");
    if (std::fabs(f_channel / f_band - 1.0) > 0.1)
        throw MeasureError("the gain band lies more than 10% from the channel");
    const double ratio = f_channel / f_band;
    return gain * ratio * ratio * ratio;
}

SpurEstimate reference_spur(double vprop_ripple, double vint_ripple, double kp, double ki, double fref)
{
    if (!(kp > 0.0) || !(ki > 0.0) || !(fref > 0.0))
        throw MeasureError("the VCO gains and the reference frequency must be positive");
    // Working pumps leave tens of microvolts. Under a nanovolt the pin is dead or held.
    if (!(vprop_ripple > 1e-9) || !(vint_ripple > 1e-9))
        throw MeasureError("a control pin carries no ripple at the reference frequency");
    SpurEstimate spur;
    spur.prop_deviation = kp * vprop_ripple;
    spur.int_deviation = ki * vint_ripple;
    spur.prop_dbc = decibels(spur.prop_deviation / (2.0 * fref));
    spur.int_dbc = decibels(spur.int_deviation / (2.0 * fref));
    spur.spur_dbc = decibels((spur.prop_deviation + spur.int_deviation) / (2.0 * fref));
    return spur;
}

int run_spur(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    const Arguments options(arguments,
                            {"record", "ref", "vprop", "vint", "threshold", "vdd", "fref", "lead", "cycles",
                             "kp-mhz-per-v", "ki-mhz-per-v", "gain-band-mhz", "channel-mhz"});
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const double fref = options.number("fref");
    const long long lead = options.integer("lead");
    const long long cycles = options.integer("cycles");
    const double kp_band = options.number("kp-mhz-per-v") * 1e6;
    const double ki_band = options.number("ki-mhz-per-v") * 1e6;
    const double f_band = options.number("gain-band-mhz") * 1e6;
    const double f_channel = options.number("channel-mhz") * 1e6;
    const double kp = gain_at_channel(kp_band, f_band, f_channel);
    const double ki = gain_at_channel(ki_band, f_band, f_channel);
    if (lead < 0 || cycles < static_cast<long long>(minimum_periods) || !(fref > 0.0))
        throw MeasureError("--lead must be at least 0, --cycles at least " + std::to_string(minimum_periods)
                           + " and --fref positive");

    const Record record = Record::read(options.text("record"));
    const std::vector<double> ref = rising_edges(record.time(), record.column(options.text("ref")), threshold,
                                                 edge_hysteresis * vdd);
    const std::size_t last = static_cast<std::size_t>(lead + cycles) - 1;
    if (ref.size() <= last)
        throw MeasureError(record.source() + ": " + std::to_string(ref.size()) + " ref edges, "
                           + std::to_string(last + 1) + " needed");
    const double period = 1.0 / fref;
    const double begin = ref[static_cast<std::size_t>(lead)] - 0.5 * period;
    const double end = begin + static_cast<double>(cycles) * period;
    const double vprop = std::abs(windowed_amplitude(record.time(), record.column(options.text("vprop")), begin, end, fref));
    const double vint = std::abs(windowed_amplitude(record.time(), record.column(options.text("vint")), begin, end, fref));
    const SpurEstimate spur = reference_spur(vprop, vint, kp, ki, fref);

    std::ostringstream figures;
    figures << std::fixed << std::setprecision(2);
    figures << "vprop_ripple_uv = " << vprop * 1e6 << "\n";
    figures << "vint_ripple_uv = " << vint * 1e6 << "\n";
    figures << "gain_band_mhz = " << f_band * 1e-6 << "\n";
    figures << "kp_band_mhz_per_v = " << kp_band * 1e-6 << "\n";
    figures << "ki_band_mhz_per_v = " << ki_band * 1e-6 << "\n";
    figures << "kp_mhz_per_v = " << kp * 1e-6 << "\n";
    figures << "ki_mhz_per_v = " << ki * 1e-6 << "\n";
    figures << "prop_deviation_khz = " << spur.prop_deviation * 1e-3 << "\n";
    figures << "int_deviation_khz = " << spur.int_deviation * 1e-3 << "\n";
    figures << "prop_spur_dbc = " << spur.prop_dbc << "\n";
    figures << "int_spur_dbc = " << spur.int_dbc << "\n";
    figures << "ref_spur_dbc = " << spur.spur_dbc << "\n";
    out << figures.str();
    return 0;
}

}  // namespace lifsynth
