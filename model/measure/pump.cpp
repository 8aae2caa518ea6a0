#include "pump.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "record.hpp"

namespace lifsynth {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double edge_hysteresis = 0.05;
constexpr std::size_t minimum_cycles = 16;

double wrap_degrees(double degrees)
{
    degrees = std::fmod(degrees, 360.0);
    if (degrees > 180.0)
        degrees -= 360.0;
    if (degrees <= -180.0)
        degrees += 360.0;
    return degrees;
}

double mean_of(const std::vector<double>& values)
{
    double sum = 0.0;
    for (double value : values)
        sum += value;
    return sum / static_cast<double>(values.size());
}

double rms_about_mean(const std::vector<double>& values)
{
    const double mean = mean_of(values);
    double sum = 0.0;
    for (double value : values)
        sum += (value - mean) * (value - mean);
    return std::sqrt(sum / static_cast<double>(values.size()));
}

}  // namespace

double integrate(const std::vector<double>& time, const std::vector<double>& value, double begin, double end)
{
    if (time.size() < 2 || time.size() != value.size())
        throw MeasureError("integral over a record of fewer than two rows");
    if (!(begin < end) || begin < time.front() || end > time.back())
        throw MeasureError("integral window lies outside the record");

    auto sample = [&](double t) {
        const std::size_t upper = static_cast<std::size_t>(
            std::upper_bound(time.begin(), time.end(), t) - time.begin());
        if (upper == 0)
            return value.front();
        if (upper >= time.size())
            return value.back();
        const std::size_t lower = upper - 1;
        const double fraction = (t - time[lower]) / (time[upper] - time[lower]);
        return value[lower] + fraction * (value[upper] - value[lower]);
    };

    std::size_t i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), begin) - time.begin());
    double sum = 0.0;
    double t_last = begin;
    double v_last = sample(begin);
    for (; i < time.size() && time[i] < end; ++i) {
        sum += 0.5 * (v_last + value[i]) * (time[i] - t_last);
        t_last = time[i];
        v_last = value[i];
    }
    sum += 0.5 * (v_last + sample(end)) * (end - t_last);
    return sum;
}

std::vector<PumpCycle> pump_cycles(const std::vector<double>& time, const std::vector<double>& current,
                                   const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                   double period)
{
    if (!(period > 0.0))
        throw MeasureError("reference period must be positive");
    std::vector<PumpCycle> cycles;
    for (double edge : ref_edges) {
        const double begin = edge - 0.5 * period;
        const double end = edge + 0.5 * period;
        if (begin < time.front() || end > time.back())
            continue;
        const std::size_t found = count_edges(div_edges, begin, end);
        if (found != 1) {
            std::ostringstream message;
            message << "reference edge at " << edge * 1e6 << " us has " << found
                    << " div edges within half a period";
            throw MeasureError(message.str());
        }
        PumpCycle cycle;
        cycle.time = edge;
        cycle.offset = div_edges[nearest_edge(div_edges, edge)] - edge;
        cycle.charge = integrate(time, current, begin, end);
        cycles.push_back(cycle);
    }
    return cycles;
}

Steadiness steadiness(const std::vector<double>& charge, double fref)
{
    const std::size_t n = charge.size();
    if (n < 4)
        throw MeasureError("steadiness needs at least four cycles");
    Steadiness result;
    result.mean = mean_of(charge);
    const auto [low, high] = std::minmax_element(charge.begin(), charge.end());
    result.spread = *high - *low;

    // Amplitude of each DFT bin but the constant one
    for (std::size_t k = 1; 2 * k <= n; ++k) {
        std::complex<double> sum = 0.0;
        for (std::size_t i = 0; i < n; ++i) {
            const double angle = -2.0 * pi * static_cast<double>(k * i) / static_cast<double>(n);
            sum += (charge[i] - result.mean) * std::polar(1.0, angle);
        }
        const double scale = (2 * k == n) ? 1.0 : 2.0;
        const double amplitude = scale * std::abs(sum) / static_cast<double>(n);
        if (amplitude > result.tone) {
            result.tone = amplitude;
            result.tone_frequency = fref * static_cast<double>(k) / static_cast<double>(n);
        }
    }
    return result;
}

TransferError transfer_error(const std::vector<PumpCycle>& cycles, double icp)
{
    if (cycles.size() < 2)
        throw MeasureError("transfer error needs at least two cycles");
    std::vector<double> error;
    std::vector<double> expected;
    for (const PumpCycle& cycle : cycles) {
        expected.push_back(icp * cycle.offset);
        error.push_back(cycle.charge - icp * cycle.offset);
    }
    TransferError result;
    result.static_charge = mean_of(error);
    result.rms_error = rms_about_mean(error);
    result.rms_expected = rms_about_mean(expected);
    if (!(result.rms_expected > 0.0))
        throw MeasureError("the offsets do not vary, so there is no transfer to compare");
    return result;
}

Sinusoid fit_sinusoid(const std::vector<double>& time, const std::vector<double>& value, double frequency)
{
    if (time.size() != value.size() || time.size() < 4)
        throw MeasureError("a sine fit needs at least four points");
    if (!(frequency > 0.0) || (time.back() - time.front()) * frequency < 1.0)
        throw MeasureError("a sine fit needs at least one period of its frequency");

    // Normal equations for value = a sin + b cos + c
    double matrix[3][4] = {};
    for (std::size_t i = 0; i < time.size(); ++i) {
        const double angle = 2.0 * pi * frequency * time[i];
        const double basis[3] = {std::sin(angle), std::cos(angle), 1.0};
        for (int row = 0; row < 3; ++row) {
            for (int column = 0; column < 3; ++column)
                matrix[row][column] += basis[row] * basis[column];
            matrix[row][3] += basis[row] * value[i];
        }
    }
    for (int pivot = 0; pivot < 3; ++pivot) {
        int best = pivot;
        for (int row = pivot + 1; row < 3; ++row)
            if (std::fabs(matrix[row][pivot]) > std::fabs(matrix[best][pivot]))
                best = row;
        if (std::fabs(matrix[best][pivot]) < 1e-12 * static_cast<double>(time.size()))
            throw MeasureError("sine fit is singular");
        for (int column = 0; column < 4; ++column)
            std::swap(matrix[pivot][column], matrix[best][column]);
        for (int row = 0; row < 3; ++row) {
            if (row == pivot)
                continue;
            const double factor = matrix[row][pivot] / matrix[pivot][pivot];
            for (int column = pivot; column < 4; ++column)
                matrix[row][column] -= factor * matrix[pivot][column];
        }
    }
    const double a = matrix[0][3] / matrix[0][0];
    const double b = matrix[1][3] / matrix[1][1];
    Sinusoid result;
    result.amplitude = std::hypot(a, b);
    result.phase = std::atan2(b, a);
    result.offset = matrix[2][3] / matrix[2][2];
    return result;
}

SineTransfer sine_transfer(const std::vector<PumpCycle>& cycles, double icp, double frequency)
{
    std::vector<double> time;
    std::vector<double> charge;
    std::vector<double> expected;
    for (const PumpCycle& cycle : cycles) {
        time.push_back(cycle.time);
        charge.push_back(cycle.charge);
        expected.push_back(icp * cycle.offset);
    }
    const Sinusoid measured = fit_sinusoid(time, charge, frequency);
    const Sinusoid reference = fit_sinusoid(time, expected, frequency);
    if (!(reference.amplitude > 0.0))
        throw MeasureError("the offsets carry no sine at the fit frequency");
    SineTransfer result;
    result.gain = measured.amplitude / reference.amplitude;
    result.phase_deg = wrap_degrees((measured.phase - reference.phase) * 180.0 / pi);
    result.offset_amplitude = reference.amplitude / std::fabs(icp);
    return result;
}

int run_pump(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments options(arguments,
                              {"record", "ref", "div", "current", "threshold", "vdd", "fref", "icp",
                               "case", "start", "frequency", "prefix", "limit-pct", "limit-deg",
                               "tone-limit-pct"},
                              {"inverted"});
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const double fref = options.number("fref");
    const double icp_magnitude = options.number("icp");
    const std::string test = options.text("case");
    const double start = options.number("start", 0.0);
    const std::string prefix = options.text("prefix", "");
    if (!(fref > 0.0) || !(icp_magnitude > 0.0))
        throw MeasureError("--fref and --icp must be positive");
    if (test != "constant" && test != "sequence" && test != "sine")
        throw MeasureError("--case '" + test + "' is not constant, sequence or sine");
    const double icp = options.flag("inverted") ? -icp_magnitude : icp_magnitude;

    const Record record = Record::read(options.text("record"));
    const std::vector<double> ref = rising_edges(record.time(), record.column(options.text("ref")),
                                                 threshold, edge_hysteresis * vdd);
    const std::vector<double> div = rising_edges(record.time(), record.column(options.text("div")),
                                                 threshold, edge_hysteresis * vdd);
    std::vector<PumpCycle> cycles;
    for (const PumpCycle& cycle : pump_cycles(record.time(), record.column(options.text("current")), ref,
                                              div, 1.0 / fref))
        if (cycle.time >= start)
            cycles.push_back(cycle);
    if (cycles.size() < minimum_cycles)
        throw MeasureError(record.source() + ": " + std::to_string(cycles.size())
                           + " whole reference cycles after the start, at least "
                           + std::to_string(minimum_cycles) + " needed");

    std::ostringstream figures;
    figures << std::fixed << std::setprecision(4);
    figures << prefix << test << "_cycles = " << cycles.size() << "\n";
    std::string failure;

    if (test == "constant") {
        std::vector<double> charge;
        std::vector<double> offset;
        for (const PumpCycle& cycle : cycles) {
            charge.push_back(cycle.charge);
            offset.push_back(cycle.offset);
        }
        const Steadiness steady = steadiness(charge, fref);
        const double mean_offset = mean_of(offset);
        if (steady.mean == 0.0 || mean_offset == 0.0)
            throw MeasureError(record.source() + ": no charge or no offset in the constant case");
        const double tone_pct = 100.0 * steady.tone / std::fabs(steady.mean);
        figures << prefix << "constant_charge_fc = " << steady.mean * 1e15 << "\n";
        figures << prefix << "constant_offset_ps = " << mean_offset * 1e12 << "\n";
        figures << prefix << "constant_gain = " << steady.mean / (icp * mean_offset) << "\n";
        figures << prefix << "spread_pct = " << 100.0 * steady.spread / std::fabs(steady.mean) << "\n";
        figures << prefix << "tone_pct = " << tone_pct << "\n";
        figures << prefix << "tone_mhz = " << steady.tone_frequency * 1e-6 << "\n";
        if (options.has("tone-limit-pct") && tone_pct > options.number("tone-limit-pct"))
            failure = "the charge carries a tone of " + std::to_string(tone_pct) + "% of its mean";
    } else if (test == "sequence") {
        const TransferError transfer = transfer_error(cycles, icp);
        const double error_pct = 100.0 * transfer.rms_error / transfer.rms_expected;
        figures << prefix << "charge_rms_error_pct = " << error_pct << "\n";
        figures << prefix << "static_charge_fc = " << transfer.static_charge * 1e15 << "\n";
        figures << prefix << "offset_rms_ps = " << transfer.rms_expected / icp_magnitude * 1e12 << "\n";
        if (options.has("limit-pct") && error_pct > options.number("limit-pct"))
            failure = "the charge misses icp times the offset by " + std::to_string(error_pct) + "% rms";
    } else {
        const SineTransfer transfer = sine_transfer(cycles, icp, options.number("frequency"));
        figures << prefix << "gain = " << transfer.gain << "\n";
        figures << prefix << "phase_deg = " << transfer.phase_deg << "\n";
        figures << prefix << "sine_amplitude_ps = " << transfer.offset_amplitude * 1e12 << "\n";
        if (options.has("limit-pct") && std::fabs(transfer.gain - 1.0) * 100.0 > options.number("limit-pct"))
            failure = "the sine transfer has a gain of " + std::to_string(transfer.gain);
        if (options.has("limit-deg") && std::fabs(transfer.phase_deg) > options.number("limit-deg"))
            failure = "the sine transfer is " + std::to_string(transfer.phase_deg) + " degrees off";
    }

    out << figures.str();
    if (!failure.empty()) {
        err << "lifsynth_measure pump: " << failure << "\n";
        return 1;
    }
    return 0;
}

}  // namespace lifsynth
