#include "vco_noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

#include "record.hpp"

namespace lifsynth {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double two_pi = 2.0 * pi;

std::string trim(const std::string& text)
{
    const auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    const auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

bool parse_value(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// Splits "name = value" at the last " = ", since ngspice names may hold spaces
bool split_line(const std::string& line, std::string& name, std::string& value)
{
    const auto equals = line.rfind(" = ");
    if (equals == std::string::npos)
        return false;
    name = trim(line.substr(0, equals));
    value = trim(line.substr(equals + 3));
    return !name.empty();
}

// Value at t of the least-squares line through (time[i], value[i]), first <= i <= last
double line_at(const std::vector<double>& time, const std::vector<double>& value, std::size_t first,
               std::size_t last, double t, double& slope)
{
    const double count = static_cast<double>(last - first + 1);
    double mean_t = 0.0;
    double mean_v = 0.0;
    for (std::size_t i = first; i <= last; ++i) {
        mean_t += time[i];
        mean_v += value[i];
    }
    mean_t /= count;
    mean_v /= count;
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t i = first; i <= last; ++i) {
        covariance += (time[i] - mean_t) * (value[i] - mean_v);
        variance += (time[i] - mean_t) * (time[i] - mean_t);
    }
    slope = variance > 0.0 ? covariance / variance : 0.0;
    return mean_v + slope * (t - mean_t);
}

double wrap(double phase)
{
    phase = std::fmod(phase, two_pi);
    return phase < 0.0 ? phase + two_pi : phase;
}

bool is_flicker_part(const std::string& part)
{
    return part.find("flicker") != std::string::npos || part.find("1/f") != std::string::npos
           || part.find("1overf") != std::string::npos;
}

double lookup(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(name);
    return found == values.end() ? 0.0 : found->second;
}

}  // namespace

std::vector<IsfSample> kick_response(const std::vector<double>& reference, const std::vector<double>& kicked,
                                     const KickTrain& kicks, int window)
{
    if (window < 2)
        throw MeasureError("kick response: the reading window needs at least two crossings");
    if (kicks.count < 1 || kicks.period <= 0.0 || kicks.charge == 0.0)
        throw MeasureError("kick response: no kicks, or a kick period or charge of zero");
    const std::size_t count = std::min(reference.size(), kicked.size());
    if (count < 3)
        throw MeasureError("kick response: fewer than three zero crossings");
    if (reference.size() > count + 1 || kicked.size() > count + 1)
        throw MeasureError("kick response: the runs have " + std::to_string(reference.size()) + " and "
                           + std::to_string(kicked.size()) + " zero crossings");

    const double period = (reference[count - 1] - reference[0]) / static_cast<double>(count - 1);
    std::vector<double> offset(count);
    for (std::size_t i = 0; i < count; ++i) {
        offset[i] = kicked[i] - reference[i];
        if (std::fabs(offset[i]) > 0.25 * period)
            throw MeasureError("kick response: crossing " + std::to_string(i)
                               + " of the kicked run is more than a quarter period from the reference");
    }
    const std::vector<double> crossings(reference.begin(), reference.begin() + static_cast<long>(count));

    auto last_before = [&](double t) -> long {
        return static_cast<long>(std::lower_bound(crossings.begin(), crossings.end(), t) - crossings.begin()) - 1;
    };

    std::vector<IsfSample> samples;
    for (int k = 0; k < kicks.count; ++k) {
        const long before = last_before(kicks.start(k));
        // A pulse source goes on kicking after the last counted kick.
        const double next = std::min(kicks.start(k + 1), crossings.back() + 0.5 * period);
        const long after = last_before(next);
        const long kick_end = last_before(kicks.start(k) + 2.0 * kicks.rise + kicks.width) + 1;
        if (before + 1 < window)
            throw MeasureError("kick response: kick " + std::to_string(k) + " has fewer than "
                               + std::to_string(window) + " crossings before it");
        if (after - window + 1 <= kick_end)
            throw MeasureError("kick response: kick " + std::to_string(k) + " has fewer than "
                               + std::to_string(window) + " crossings after it");

        const double centre = kicks.centre(k);
        double slope_before = 0.0;
        double slope_after = 0.0;
        const double shift_before = line_at(crossings, offset, static_cast<std::size_t>(before - window + 1),
                                            static_cast<std::size_t>(before), centre, slope_before);
        const std::size_t first_after = static_cast<std::size_t>(after - window + 1);
        const double shift_after = line_at(crossings, offset, first_after, static_cast<std::size_t>(after),
                                           centre, slope_after);

        const long zero = last_before(centre);
        if (zero < 0 || zero + 1 >= static_cast<long>(count))
            throw MeasureError("kick response: kick " + std::to_string(k) + " lies outside the crossings");
        const double local = crossings[static_cast<std::size_t>(zero + 1)] - crossings[static_cast<std::size_t>(zero)];

        IsfSample sample;
        sample.phase = wrap(two_pi * (centre - crossings[static_cast<std::size_t>(zero)]) / local);
        // A later crossing is a phase lag.
        sample.response = -two_pi * (shift_after - shift_before) / period / kicks.charge_of(k);
        sample.drift = two_pi * std::fabs(slope_after * (crossings[static_cast<std::size_t>(after)] - crossings[first_after]))
                       / period;
        samples.push_back(sample);
    }
    std::sort(samples.begin(), samples.end(),
              [](const IsfSample& a, const IsfSample& b) { return a.phase < b.phase; });
    return samples;
}

double isf_at(const std::vector<IsfSample>& isf, double phase)
{
    if (isf.empty())
        throw MeasureError("impulse sensitivity: no samples");
    if (isf.size() == 1)
        return isf.front().response;
    phase = wrap(phase);
    const auto above = std::upper_bound(isf.begin(), isf.end(), phase,
                                        [](double p, const IsfSample& s) { return p < s.phase; });
    const IsfSample& high = above == isf.end() ? isf.front() : *above;
    const IsfSample& low = above == isf.begin() ? isf.back() : *(above - 1);
    double span = high.phase - low.phase;
    double into = phase - low.phase;
    if (span <= 0.0)
        span += two_pi;
    if (into < 0.0)
        into += two_pi;
    return low.response + (high.response - low.response) * into / span;
}

double isf_mean(const std::vector<IsfSample>& isf)
{
    if (isf.empty())
        throw MeasureError("impulse sensitivity: no samples");
    double sum = 0.0;
    for (std::size_t i = 0; i < isf.size(); ++i) {
        const IsfSample& a = isf[i];
        const IsfSample& b = isf[(i + 1) % isf.size()];
        const double span = i + 1 < isf.size() ? b.phase - a.phase : b.phase + two_pi - a.phase;
        sum += 0.5 * (a.response + b.response) * span;
    }
    return sum / two_pi;
}

double isf_rms(const std::vector<IsfSample>& isf)
{
    if (isf.empty())
        throw MeasureError("impulse sensitivity: no samples");
    double sum = 0.0;
    for (std::size_t i = 0; i < isf.size(); ++i) {
        const IsfSample& a = isf[i];
        const IsfSample& b = isf[(i + 1) % isf.size()];
        const double span = i + 1 < isf.size() ? b.phase - a.phase : b.phase + two_pi - a.phase;
        sum += (a.response * a.response + a.response * b.response + b.response * b.response) / 3.0 * span;
    }
    return std::sqrt(sum / two_pi);
}

NoiseListing parse_noise_listing(std::istream& input, const std::string& source)
{
    std::map<std::string, double> entries;
    bool has_total = false;
    NoiseListing listing;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        std::string name;
        std::string text;
        double value = 0.0;
        if (!split_line(line, name, text) || !parse_value(text, value) || value < 0.0)
            throw MeasureError(source + " line " + std::to_string(number) + ": not a noise density '"
                               + trim(line) + "'");
        if (name == "frequency" || name.rfind("inoise", 0) == 0)
            continue;
        if (name == "onoise_spectrum") {
            listing.total = value * value;
            has_total = true;
            continue;
        }
        if (name.rfind("onoise_", 0) != 0)
            throw MeasureError(source + " line " + std::to_string(number) + ": unknown entry '" + name + "'");
        entries[name.substr(7)] += value * value;
    }
    if (!has_total)
        throw MeasureError(source + ": no onoise_spectrum");

    for (const auto& [name, power] : entries) {
        std::string owner;
        for (const auto& [other, ignored] : entries)
            if (other.size() > owner.size() && name.size() > other.size() + 1 && name.rfind(other + "_", 0) == 0)
                owner = other;
        if (owner.empty()) {
            listing.devices[name] += power;
        } else if (is_flicker_part(name.substr(owner.size() + 1))) {
            listing.flicker[owner] += power;
        }
    }
    return listing;
}

NoiseListing read_noise_listing(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open noise listing " + path);
    return parse_noise_listing(file, path);
}

std::map<std::string, double> read_settings(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open settings " + path);
    std::map<std::string, double> settings;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (trim(line).empty())
            continue;
        std::string name;
        std::string text;
        double value = 0.0;
        if (!split_line(line, name, text) || !parse_value(text, value))
            throw MeasureError(path + " line " + std::to_string(number) + ": not 'name = number'");
        if (!settings.emplace(name, value).second)
            throw MeasureError(path + ": '" + name + "' appears twice");
    }
    return settings;
}

double weighted_psd(double hp, double hn, double sp, double sn, double sd)
{
    const double cross = 0.5 * (sp + sn - sd);
    return std::max(0.0, hp * hp * sp + hn * hn * sn + 2.0 * hp * hn * cross);
}

double response_p(const std::vector<IsfSample>& isf, double phase) { return isf_at(isf, phase); }

double response_n(const std::vector<IsfSample>& isf, double phase) { return isf_at(isf, phase + pi); }

double white_rate_psd(const std::vector<IsfSample>& isf, const std::vector<BiasNoise>& points)
{
    if (points.empty())
        throw MeasureError("phase noise: no bias points");
    double sum = 0.0;
    for (const BiasNoise& point : points)
        sum += weighted_psd(response_p(isf, point.phase), response_n(isf, point.phase), point.p.total,
                            point.n.total, point.d.total);
    return sum / static_cast<double>(points.size());
}

std::map<std::string, double> white_rate_by_device(const std::vector<IsfSample>& isf,
                                                   const std::vector<BiasNoise>& points)
{
    if (points.empty())
        throw MeasureError("phase noise: no bias points");
    std::map<std::string, double> rates;
    for (const BiasNoise& point : points) {
        const double hp = response_p(isf, point.phase);
        const double hn = response_n(isf, point.phase);
        for (const auto& [name, ignored] : point.p.devices)
            rates[name] += weighted_psd(hp, hn, lookup(point.p.devices, name), lookup(point.n.devices, name),
                                        lookup(point.d.devices, name));
    }
    for (auto& [name, rate] : rates)
        rate /= static_cast<double>(points.size());
    return rates;
}

std::map<std::string, double> flicker_rate_by_device(const std::vector<IsfSample>& isf,
                                                     const std::vector<BiasNoise>& points,
                                                     const std::vector<std::string>& devices)
{
    if (points.empty())
        throw MeasureError("phase noise: no bias points");
    std::map<std::string, double> rates;
    for (const std::string& wanted : devices) {
        std::string name;
        for (const auto& [device, ignored] : points.front().p.flicker)
            if (device.find(wanted) != std::string::npos) {
                if (!name.empty())
                    throw MeasureError("phase noise: '" + wanted + "' matches " + name + " and " + device);
                name = device;
            }
        if (name.empty())
            throw MeasureError("phase noise: no flicker listing for '" + wanted + "'");

        double power_p = 0.0;
        double power_n = 0.0;
        for (const BiasNoise& point : points) {
            power_p += lookup(point.p.flicker, name);
            power_n += lookup(point.n.flicker, name);
        }
        const bool p_dominant = power_p >= power_n;

        double sum = 0.0;
        for (const BiasNoise& point : points) {
            const double a = std::sqrt(lookup(point.p.flicker, name));
            const double b = std::sqrt(lookup(point.n.flicker, name));
            const double cross = 0.5 * (a * a + b * b - lookup(point.d.flicker, name));
            const double sign = cross < 0.0 ? -1.0 : 1.0;
            const double hp = response_p(isf, point.phase);
            const double hn = response_n(isf, point.phase);
            sum += p_dominant ? hp * a + sign * hn * b : sign * hp * a + hn * b;
        }
        const double mean = sum / static_cast<double>(points.size());
        rates[name] = mean * mean;
    }
    return rates;
}

FmSpectrum parse_fm_spectrum(std::istream& input, const std::string& source)
{
    FmSpectrum spectrum;
    std::string line;
    std::size_t number = 0;
    bool header = false;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(number);
        if (!header) {
            if (fields.size() != 2 || fields[0] != "frequency" || fields[1] != "onoise_spectrum")
                throw MeasureError(where + ": expected the header 'frequency onoise_spectrum'");
            header = true;
            continue;
        }
        double f = 0.0;
        double amplitude = 0.0;
        if (fields.size() != 2 || !parse_value(fields[0], f) || !parse_value(fields[1], amplitude))
            throw MeasureError(where + ": not two numbers '" + trim(line) + "'");
        if (!(f > 0.0) || (!spectrum.frequency.empty() && f <= spectrum.frequency.back()))
            throw MeasureError(where + ": frequencies must be positive and rise");
        if (!(amplitude > 0.0))
            throw MeasureError(where + ": a noise density must be positive");
        spectrum.frequency.push_back(f);
        spectrum.density.push_back(amplitude * amplitude);
    }
    if (spectrum.frequency.size() < 2)
        throw MeasureError(source + ": fewer than two points");
    return spectrum;
}

FmSpectrum read_fm_spectrum(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open FM spectrum " + path);
    return parse_fm_spectrum(file, path);
}

double FmSpectrum::at(double f) const
{
    if (frequency.size() < 2 || f < frequency.front() || f > frequency.back())
        throw MeasureError("FM spectrum: " + std::to_string(f) + " Hz lies outside the sweep");
    std::size_t i = 0;
    while (i + 2 < frequency.size() && frequency[i + 1] < f)
        ++i;
    const double t = std::log(f / frequency[i]) / std::log(frequency[i + 1] / frequency[i]);
    return density[i] * std::pow(density[i + 1] / density[i], t);
}

double ssb_dbc(double rate_psd, double fm_psd, double offset)
{
    if (offset <= 0.0)
        throw MeasureError("phase noise: offset must be positive");
    const double phase_psd = rate_psd / (two_pi * offset * two_pi * offset) + fm_psd / (offset * offset);
    if (!(phase_psd > 0.0))
        throw MeasureError("phase noise: no noise to read");
    return 10.0 * std::log10(0.5 * phase_psd);
}

}  // namespace lifsynth
