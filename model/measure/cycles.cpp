#include "cycles.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "ratios.hpp"

namespace lifsynth {

namespace {

constexpr double edge_hysteresis = 0.05;

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

// Trapezoidal integral of a sampled waveform over [begin, end]
double integral(const std::vector<double>& time, const std::vector<double>& value, double begin, double end)
{
    if (end <= begin)
        return 0.0;
    auto at = [&](double t) {
        const std::size_t upper = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
        if (upper == 0)
            return value.front();
        if (upper >= time.size())
            return value.back();
        const double fraction = (t - time[upper - 1]) / (time[upper] - time[upper - 1]);
        return value[upper - 1] + fraction * (value[upper] - value[upper - 1]);
    };
    std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), begin) - time.begin());
    double sum = 0.0;
    double t = begin;
    double v = at(begin);
    for (; i < time.size() && time[i] < end; ++i) {
        sum += 0.5 * (v + value[i]) * (time[i] - t);
        t = time[i];
        v = value[i];
    }
    sum += 0.5 * (v + at(end)) * (end - t);
    return sum;
}

}  // namespace

OscillatorFit OscillatorFit::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open fit " + path);
    return parse(file, path);
}

OscillatorFit OscillatorFit::parse(std::istream& input, const std::string& source)
{
    std::map<std::string, std::string> values;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> fields = words(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        if (fields.size() != 3 || fields[1] != "=")
            throw MeasureError(source + " line " + std::to_string(number) + ": '" + line
                               + "' is not a 'name = value' line");
        if (!values.emplace(fields[0], fields[2]).second)
            throw MeasureError(source + ": '" + fields[0] + "' appears twice");
    }

    auto get = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw MeasureError(source + ": no '" + name + "' in the fit");
        double value = 0.0;
        if (!parse_number(found->second, value))
            throw MeasureError(source + ": " + name + " = '" + found->second + "' is not a number");
        return value;
    };
    OscillatorFit fit;
    fit.vint0 = get("vint0_v");
    fit.vprop0 = get("vprop0_v");
    fit.f0 = get("f0_hz");
    fit.ki = get("ki_hz_per_v");
    fit.kp = get("kp_hz_per_v");
    fit.kii = get("kii_hz_per_v2");
    fit.kpp = get("kpp_hz_per_v2");
    fit.kip = get("kip_hz_per_v2");
    fit.ki_hf_ratio = get("ki_hf_ratio");
    fit.ki_tau = get("ki_tau_s");
    fit.kp_hf_ratio = get("kp_hf_ratio");
    fit.kp_tau = get("kp_tau_s");
    if (fit.f0 <= 0.0 || fit.ki_tau <= 0.0 || fit.kp_tau <= 0.0)
        throw MeasureError(source + ": f0_hz, ki_tau_s and kp_tau_s must be positive");
    if (fit.ki_hf_ratio < 0.0 || fit.kp_hf_ratio < 0.0)
        throw MeasureError(source + ": the high-frequency ratios must not be negative");
    return fit;
}

double OscillatorFit::frequency(double vint, double vprop) const
{
    const double di = vint - vint0;
    const double dp = vprop - vprop0;
    return f0 + ki * di + kp * dp + kii * di * di + kpp * dp * dp + kip * di * dp;
}

std::vector<double> lagged(const std::vector<double>& time, const std::vector<double>& value, double hf_ratio,
                           double tau, std::size_t first)
{
    std::vector<double> result(value);
    if (first >= value.size())
        return result;
    double slow = value[first];
    for (std::size_t i = first + 1; i < value.size(); ++i) {
        const double middle = 0.5 * (value[i - 1] + value[i]);
        slow += (middle - slow) * (1.0 - std::exp(-(time[i] - time[i - 1]) / tau));
        result[i] = hf_ratio * value[i] + (1.0 - hf_ratio) * slow;
    }
    return result;
}

double offset_change(const std::vector<double>& corrected, int cycles, int tail)
{
    if (tail < 1 || cycles <= tail || corrected.size() < static_cast<std::size_t>(cycles))
        throw MeasureError("the change needs " + std::to_string(cycles) + " cycles, " + std::to_string(corrected.size())
                           + " given");
    double sum = 0.0;
    for (int k = cycles - tail; k < cycles; ++k)
        sum += corrected[static_cast<std::size_t>(k)];
    return sum / tail - corrected.front();
}

CycleResult judge_cycles(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                         const std::vector<double>& vco_edges, const CodeSource& codes,
                         const CycleWaves& waves, const OscillatorFit& fit, double predicted_change,
                         const CycleSettings& settings)
{
    if (settings.cycles <= settings.tail || settings.tail < 1)
        throw MeasureError("need more cycles than the " + std::to_string(settings.tail) + " of the tail");
    if (settings.latency < 0)
        throw MeasureError("latency must not be negative");
    if (!(std::fabs(predicted_change) > 0.0))
        throw MeasureError("the predicted change of the offset is zero, so there is nothing to compare with");
    const std::size_t cycles = static_cast<std::size_t>(settings.cycles);
    const double ref_period = 1.0 / settings.fref;

    // Cycle k runs from reference edge k to k + 1
    const std::size_t first = static_cast<std::size_t>(
        std::lower_bound(ref_edges.begin(), ref_edges.end(), settings.start) - ref_edges.begin());
    if (ref_edges.size() < first + cycles + 1)
        throw MeasureError("the record holds " + std::to_string(ref_edges.size() - first)
                           + " reference edges after the start, " + std::to_string(cycles + 1) + " are needed");
    if (div_edges.empty())
        throw MeasureError("no divider edge in the record");
    const std::size_t anchor = nearest_edge(div_edges, ref_edges[first]);
    if (anchor < static_cast<std::size_t>(settings.latency) || div_edges.size() < anchor + cycles + 1)
        throw MeasureError("the record does not hold " + std::to_string(cycles)
                           + " divider periods from the first paired edge");
    if (ref_edges[first] - ref_period / 2 < waves.time.front() || ref_edges[first + cycles] > waves.time.back())
        throw MeasureError("the waveforms do not cover the cycles");

    // The lag starts settled where the open loop had settled, before the first cycle
    if (settings.settled_from > ref_edges[first] - ref_period / 2)
        throw MeasureError("the settled state must begin before the first cycle");
    const std::size_t settled = static_cast<std::size_t>(
        std::lower_bound(waves.time.begin(), waves.time.end(), settings.settled_from) - waves.time.begin());
    const std::vector<double> vint_seen = lagged(waves.time, waves.vint, fit.ki_hf_ratio, fit.ki_tau, settled);
    const std::vector<double> vprop_seen = lagged(waves.time, waves.vprop, fit.kp_hf_ratio, fit.kp_tau, settled);
    std::vector<double> fitted(waves.time.size());
    for (std::size_t i = 0; i < fitted.size(); ++i)
        fitted[i] = fit.frequency(vint_seen[i], vprop_seen[i]);

    CycleResult result;
    const double vco_period = 1.0 / (settings.fref * settings.ratio());
    double accumulated = 0.0;
    for (std::size_t k = 0; k < cycles; ++k) {
        CycleRow row;
        const double ref = ref_edges[first + k];
        const double next_ref = ref_edges[first + k + 1];
        const std::size_t period = anchor + k;
        row.time = ref;

        // Count against the logged ratio
        row.ratio = codes(period - static_cast<std::size_t>(settings.latency));
        row.counted = static_cast<int>(count_edges(vco_edges, div_edges[period], div_edges[period + 1]));
        row.count_error = row.counted != row.ratio;

        // Offset, positive when the reference leads, less the modulator's accumulated phase
        row.offset = div_edges[period] - ref;
        row.corrected = row.offset - vco_period * accumulated;
        accumulated += row.counted - settings.ratio();

        // Pump charge over the reference period around the edge; a leading reference
        // must push charge into the proportional filter and pull it from the integrator
        row.prop_charge = integral(waves.time, waves.iprop, ref - ref_period / 2, ref + ref_period / 2);
        row.int_charge = integral(waves.time, waves.iint, ref - ref_period / 2, ref + ref_period / 2);
        if (std::fabs(row.offset) > settings.sign_threshold) {
            ++result.judged;
            const double sign = row.offset > 0.0 ? 1.0 : -1.0;
            row.sign_error = !(sign * row.prop_charge > 0.0) || !(sign * row.int_charge < 0.0);
        }

        // Tank frequency over the whole periods inside the cycle, against the fit over the same span
        const std::size_t begin = static_cast<std::size_t>(
            std::lower_bound(vco_edges.begin(), vco_edges.end(), ref) - vco_edges.begin());
        const std::size_t end = static_cast<std::size_t>(
            std::lower_bound(vco_edges.begin(), vco_edges.end(), next_ref) - vco_edges.begin());
        if (end < begin + 3)
            throw MeasureError("fewer than three tank edges in the cycle at " + std::to_string(ref * 1e6) + " us");
        const double span_begin = vco_edges[begin];
        const double span_end = vco_edges[end - 1];
        const double span = span_end - span_begin;
        row.tank_hz = static_cast<double>(end - 1 - begin) / span;
        row.fit_hz = integral(waves.time, fitted, span_begin, span_end) / span;
        row.vint = integral(waves.time, waves.vint, span_begin, span_end) / span;
        row.vprop = integral(waves.time, waves.vprop, span_begin, span_end) / span;
        const double miss = row.tank_hz - row.fit_hz;
        row.tracking_error = std::fabs(miss) > settings.tracking_limit;
        if (std::fabs(miss) > std::fabs(result.worst_tracking))
            result.worst_tracking = miss;

        result.count_errors += row.count_error ? 1 : 0;
        result.sign_errors += row.sign_error ? 1 : 0;
        result.tracking_errors += row.tracking_error ? 1 : 0;
        result.rows.push_back(row);
    }

    std::vector<double> corrected;
    for (const CycleRow& row : result.rows)
        corrected.push_back(row.corrected);
    // The start is the reference's place against the mean div phase, which is the
    // first offset less its own quantization phase
    result.start_offset = corrected.front() - settings.quantization;
    result.misplaced_start = !(std::fabs(result.start_offset - settings.early) <= settings.early_tolerance);
    result.few_judged = result.judged < settings.judged_minimum;
    result.change = offset_change(corrected, settings.cycles, settings.tail);
    result.end_offset = result.start_offset + result.change;
    result.predicted_change = predicted_change;
    // The offset must move at least half as far as the prediction, and the same way
    result.short_change = !(result.change / predicted_change >= 0.5);
    return result;
}

int run_cycles(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments options(arguments,
                            {"record", "fit", "predicted-change-ps", "quantization-ps", "early-ps", "ref", "div",
                             "vco-p", "vco-n", "p", "vint", "vprop", "iprop", "iint", "latency", "threshold", "vdd",
                             "int", "frac", "fref", "start", "settled-from", "cycles", "table"});
    CycleSettings settings;
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const std::vector<std::string> bits = options.list("p", 5);
    settings.latency = static_cast<int>(options.integer("latency"));
    settings.integer = static_cast<int>(options.integer("int"));
    settings.fraction = options.integer("frac");
    settings.fref = options.number("fref");
    settings.start = options.number("start");
    settings.settled_from = options.number("settled-from", 0.0);
    settings.cycles = static_cast<int>(options.integer("cycles", 10));
    settings.quantization = options.number("quantization-ps") * 1e-12;
    settings.early = options.number("early-ps", 250.0) * 1e-12;
    if (settings.fraction < 0 || settings.fraction >= (1 << 24))
        throw MeasureError("--frac must lie in 0 to 2^24 - 1");
    if (settings.fref <= 0.0)
        throw MeasureError("--fref must be positive");

    const OscillatorFit fit = OscillatorFit::read(options.text("fit"));
    const double predicted = options.number("predicted-change-ps") * 1e-12;
    const Record record = Record::read(options.text("record"));

    CycleWaves waves;
    waves.time = record.time();
    waves.vint = record.column(options.text("vint"));
    waves.vprop = record.column(options.text("vprop"));
    waves.iprop = record.column(options.text("iprop"));
    waves.iint = record.column(options.text("iint"));

    const std::vector<double> ref
        = rising_edges(record.time(), record.column(options.text("ref")), threshold, edge_hysteresis * vdd);
    const std::vector<double> div
        = rising_edges(record.time(), record.column(options.text("div")), threshold, edge_hysteresis * vdd);
    const std::vector<double> swing
        = difference(record.column(options.text("vco-p")), record.column(options.text("vco-n")));
    double peak = 0.0;
    for (double value : swing)
        peak = std::max(peak, std::fabs(value));
    if (peak == 0.0)
        throw MeasureError(record.source() + ": the tank columns carry no swing");
    const std::vector<double> vco = rising_edges(record.time(), swing, 0.0, edge_hysteresis * peak);

    const CycleResult result = judge_cycles(ref, div, vco, period_codes(record, bits, div, threshold, vdd), waves,
                                            fit, predicted, settings);

    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        table << "cycle time_us offset_ps corrected_ps prop_fc int_fc vint_v vprop_v tank_mhz fit_mhz ratio counted\n";
        table << std::fixed;
        for (std::size_t k = 0; k < result.rows.size(); ++k) {
            const CycleRow& row = result.rows[k];
            table << k << std::setprecision(5) << " " << row.time * 1e6 << std::setprecision(1) << " "
                  << row.offset * 1e12 << " " << row.corrected * 1e12 << " " << row.prop_charge * 1e15 << " "
                  << row.int_charge * 1e15 << std::setprecision(4) << " " << row.vint << " " << row.vprop
                  << std::setprecision(3) << " " << row.tank_hz * 1e-6 << " " << row.fit_hz * 1e-6 << " "
                  << row.ratio << " " << row.counted << "\n";
        }
        if (!table)
            throw MeasureError("cannot write the table " + options.text("table"));
    }

    for (std::size_t k = 0; k < result.rows.size(); ++k) {
        const CycleRow& row = result.rows[k];
        if (row.count_error)
            err << "cycle " << k << ": " << row.counted << " tank cycles, ratio " << row.ratio << "\n";
        if (row.sign_error)
            err << "cycle " << k << ": offset " << row.offset * 1e12 << " ps, proportional charge "
                << row.prop_charge * 1e15 << " fC, integral charge " << row.int_charge * 1e15 << " fC\n";
        if (row.tracking_error)
            err << "cycle " << k << ": tank " << row.tank_hz * 1e-6 << " MHz, fit " << row.fit_hz * 1e-6 << " MHz\n";
    }
    if (result.short_change)
        err << "the corrected offset changed by " << result.change * 1e12 << " ps, less than half of the predicted "
            << result.predicted_change * 1e12 << " ps\n";
    if (result.misplaced_start)
        err << "the reference started " << result.start_offset * 1e12 << " ps ahead of the mean div phase, not within "
            << settings.early_tolerance * 1e12 << " ps of " << settings.early * 1e12 << " ps\n";
    if (result.few_judged)
        err << "the sign check judged " << result.judged << " cycles, fewer than " << settings.judged_minimum << "\n";

    std::ostringstream figures;
    figures << "cycle_count_errors = " << result.count_errors << "\n";
    figures << "correction_sign_errors = " << result.correction_errors() << "\n";
    figures << "tracking_errors = " << result.tracking_errors << "\n";
    figures << "cycles = " << result.rows.size() << "\n";
    figures << "judged_cycles = " << result.judged << "\n";
    figures << std::fixed << std::setprecision(2);
    figures << "start_offset_ps = " << result.start_offset * 1e12 << "\n";
    figures << "end_offset_ps = " << result.end_offset * 1e12 << "\n";
    figures << "offset_change_ps = " << result.change * 1e12 << "\n";
    figures << "predicted_change_ps = " << result.predicted_change * 1e12 << "\n";
    figures << std::setprecision(3) << "worst_tracking_mhz = " << result.worst_tracking * 1e-6 << "\n";
    out << figures.str();
    return result.valid() ? 0 : 1;
}

}  // namespace lifsynth
