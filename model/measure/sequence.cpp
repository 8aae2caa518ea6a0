#include "sequence.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "arguments.hpp"
#include "record.hpp"

namespace lifsynth {

namespace {

constexpr double fraction_scale = 16777216.0;
constexpr int lowest_y = -3;
constexpr int highest_y = 4;

struct Spread {
    double mean_abs = 0.0;
    double rms = 0.0;
};

Spread spread_about_mean(const std::vector<double>& values, std::size_t first, std::size_t count)
{
    double mean = 0.0;
    for (std::size_t i = first; i < first + count; ++i)
        mean += values[i] / static_cast<double>(count);
    Spread result;
    for (std::size_t i = first; i < first + count; ++i) {
        result.mean_abs += std::fabs(values[i] - mean) / static_cast<double>(count);
        result.rms += (values[i] - mean) * (values[i] - mean) / static_cast<double>(count);
    }
    result.rms = std::sqrt(result.rms);
    return result;
}

bool parse_integer(const std::string& text, long long& value)
{
    char* end = nullptr;
    value = std::strtoll(text.c_str(), &end, 10);
    return end != text.c_str() && *end == '\0';
}

}  // namespace

MashSequence read_mash(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open modulator record " + path);
    return parse_mash(file, path);
}

MashSequence parse_mash(std::istream& input, const std::string& source)
{
    MashSequence sequence;
    bool have_integer = false;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        const std::string where = source + " line " + std::to_string(line_number);
        if (first[0] == '#') {
            std::string key = first.substr(1);
            if (key.empty())
                words >> key;
            std::string value;
            long long number = 0;
            if (key == "int_ratio" || key == "frac") {
                if (!(words >> value) || !parse_integer(value, number))
                    throw MeasureError(where + ": '" + key + "' has no integer value");
                if (key == "int_ratio") {
                    sequence.integer = static_cast<int>(number);
                    have_integer = true;
                } else {
                    sequence.fraction = number;
                }
            }
            continue;
        }
        long long y = 0;
        std::string rest;
        if (!parse_integer(first, y) || (words >> rest))
            throw MeasureError(where + ": '" + line + "' is not one integer");
        if (y < lowest_y || y > highest_y)
            throw MeasureError(where + ": y = " + first + " lies outside the modulator's -3 to 4");
        sequence.y.push_back(static_cast<int>(y));
    }
    if (!have_integer || sequence.integer <= 0)
        throw MeasureError(source + ": no '# int_ratio' line with a positive ratio");
    if (sequence.fraction < 0 || sequence.fraction >= (std::int64_t{1} << 24))
        throw MeasureError(source + ": no '# frac' line within 0 to 2^24 - 1");
    if (sequence.y.empty())
        throw MeasureError(source + ": no modulator output");
    return sequence;
}

std::vector<double> quantization_phase(const MashSequence& sequence, double fref)
{
    if (!(fref > 0.0))
        throw MeasureError("the reference frequency must be positive");
    const double fraction = static_cast<double>(sequence.fraction) / fraction_scale;
    const double vco_period = 1.0 / (fref * (sequence.integer + fraction));
    std::vector<double> phase{0.0};
    double sum = 0.0;
    for (int y : sequence.y) {
        sum += y - fraction;
        phase.push_back(vco_period * sum);
    }
    return phase;
}

PhaseWindow choose_window(const std::vector<double>& phase, std::size_t skip, std::size_t cycles,
                          double tolerance)
{
    if (cycles < 2 || skip + cycles > phase.size())
        throw MeasureError("the modulator record holds " + std::to_string(phase.size()) + " phases, fewer than "
                           + std::to_string(skip) + " skipped and " + std::to_string(cycles) + " judged");
    const Spread whole = spread_about_mean(phase, skip, phase.size() - skip);
    if (!(whole.rms > 0.0))
        throw MeasureError("the modulator record carries no quantization phase");
    for (std::size_t first = skip; first + cycles <= phase.size(); ++first) {
        const Spread window = spread_about_mean(phase, first, cycles);
        if (std::fabs(window.mean_abs / whole.mean_abs - 1.0) <= tolerance
            && std::fabs(window.rms / whole.rms - 1.0) <= tolerance) {
            PhaseWindow result;
            result.first = first;
            result.mean_abs = window.mean_abs;
            result.rms = window.rms;
            result.record_mean_abs = whole.mean_abs;
            result.record_rms = whole.rms;
            return result;
        }
    }
    throw MeasureError("no window of " + std::to_string(cycles) + " cycles matches the record's phase spread");
}

EdgeTrains edge_trains(const std::vector<double>& div_phase, double start, double period, double edge,
                       double vdd)
{
    if (!(period > 0.0) || !(edge > 0.0) || !(vdd > 0.0) || !(start > 0.0))
        throw MeasureError("edge trains need a positive start, period, edge and supply");
    EdgeTrains trains;
    trains.ref = {0.0, 0.0};
    trains.div = {0.0, 0.0};
    trains.div_shift = {0.0, 0.0};
    for (std::size_t k = 0; k < div_phase.size(); ++k) {
        if (std::fabs(div_phase[k]) + 2.0 * edge >= 0.5 * period || start + div_phase[k] <= edge)
            throw MeasureError("a div phase of " + std::to_string(div_phase[k] * 1e12)
                               + " ps does not fit in half a reference period");
        const double ref_edge = start + static_cast<double>(k) * period;
        for (int train = 0; train < 2; ++train) {
            const double t = ref_edge + (train == 1 ? div_phase[k] : 0.0);
            std::vector<double>& points = train == 0 ? trains.ref : trains.div;
            const double pairs[4][2] = {
                {t, 0.0}, {t + edge, vdd}, {t + 0.5 * period, vdd}, {t + 0.5 * period + edge, 0.0}};
            for (const auto& pair : pairs) {
                points.push_back(pair[0]);
                points.push_back(pair[1]);
                if (train == 1) {
                    trains.div_shift.push_back(1.0);
                    trains.div_shift.push_back(0.0);
                }
            }
        }
    }
    return trains;
}

void write_raw(std::ostream& output, const std::string& plot, const std::vector<std::string>& names,
               const std::vector<std::vector<double>>& columns)
{
    if (names.empty() || names.size() != columns.size())
        throw MeasureError("a rawfile needs one name for each column");
    const std::size_t points = columns.front().size();
    for (const std::vector<double>& column : columns)
        if (column.size() != points)
            throw MeasureError("the columns of a rawfile differ in length");
    output << "Title: lifsynth_measure\nDate: none\nPlotname: " << plot << "\nFlags: real\n";
    output << "No. Variables: " << names.size() << "\nNo. Points: " << points << "\nVariables:\n";
    for (std::size_t i = 0; i < names.size(); ++i)
        output << "\t" << i << "\t" << names[i] << "\tnotype\n";
    output << "Values:\n" << std::setprecision(15);
    for (std::size_t point = 0; point < points; ++point) {
        output << " " << point;
        for (const std::vector<double>& column : columns)
            output << "\t" << column[point] << "\n";
    }
}

void write_raw_file(const std::string& path, const std::string& plot, const std::vector<std::string>& names,
                    const std::vector<std::vector<double>>& columns)
{
    std::ofstream file(path);
    if (!file)
        throw MeasureError("cannot write " + path);
    write_raw(file, plot, names, columns);
    if (!file)
        throw MeasureError("cannot write " + path);
}

int run_edge_trains(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    const Arguments options(arguments,
                            {"mash", "fref", "cycles", "lead", "start", "edge", "vdd", "raw", "skip",
                             "tolerance-pct"});
    const double fref = options.number("fref");
    const long long cycles = options.integer("cycles");
    const long long lead = options.integer("lead");
    const long long skip = options.integer("skip", 100);
    const double tolerance = options.number("tolerance-pct", 2.0) / 100.0;
    if (cycles < 2 || lead < 0 || skip < lead || !(tolerance > 0.0) || !(fref > 0.0))
        throw MeasureError("--cycles must be at least 2, --lead at least 0 and at most --skip, and --fref and "
                           "--tolerance-pct positive");

    const MashSequence sequence = read_mash(options.text("mash"));
    const std::vector<double> phase = quantization_phase(sequence, fref);
    const PhaseWindow window = choose_window(phase, static_cast<std::size_t>(skip),
                                             static_cast<std::size_t>(cycles), tolerance);

    // lead-in and judged cycles, centred on the judged cycles' mean
    double mean = 0.0;
    for (std::size_t k = window.first; k < window.first + static_cast<std::size_t>(cycles); ++k)
        mean += phase[k] / static_cast<double>(cycles);
    std::vector<double> div_phase;
    for (std::size_t k = window.first - static_cast<std::size_t>(lead);
         k < window.first + static_cast<std::size_t>(cycles); ++k)
        div_phase.push_back(phase[k] - mean);

    const EdgeTrains trains = edge_trains(div_phase, options.number("start"), 1.0 / fref, options.number("edge"),
                                          options.number("vdd"));
    std::vector<double> index;
    for (std::size_t i = 0; i < trains.ref.size(); ++i)
        index.push_back(static_cast<double>(i));
    write_raw_file(options.text("raw"), "edge trains", {"index", "ref_pwl", "div_pwl", "div_shift"},
                   {index, trains.ref, trains.div, trains.div_shift});

    std::ostringstream figures;
    figures << std::fixed << std::setprecision(2);
    figures << "sequence_first = " << window.first << "\n";
    figures << "sequence_phase_mean_abs_ps = " << window.mean_abs * 1e12 << "\n";
    figures << "sequence_phase_rms_ps = " << window.rms * 1e12 << "\n";
    figures << "record_phase_mean_abs_ps = " << window.record_mean_abs * 1e12 << "\n";
    figures << "record_phase_rms_ps = " << window.record_rms * 1e12 << "\n";
    out << figures.str();
    return 0;
}

}  // namespace lifsynth
