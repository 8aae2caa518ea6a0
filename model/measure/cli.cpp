#include "cli.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <utility>

#include "arguments.hpp"
#include "cycles.hpp"
#include "edges.hpp"
#include "lock.hpp"
#include "pump.hpp"
#include "ratios.hpp"
#include "record.hpp"
#include "sequence.hpp"
#include "settle.hpp"
#include "spur.hpp"
#include "static_phase.hpp"
#include "vcofit.hpp"
#include "vco_noise.hpp"

namespace lifsynth {

namespace {

constexpr int bit_count = 5;
constexpr double edge_hysteresis = 0.05;
constexpr double unlocked_us = 1000.0;

const char* usage =
    "usage: lifsynth_measure ratios --record FILE --vco-p NAME --vco-n NAME --div NAME\n"
    "           --p NAME0,NAME1,NAME2,NAME3,NAME4 --latency L --threshold VOLTS\n"
    "           [--vdd VOLTS] [--skip N] [--require-static A:B] [--require-changes A:B]\n"
    "       lifsynth_measure lock --record FILE --ref NAME --div NAME --vco-p NAME --vco-n NAME\n"
    "           --p NAMES --latency L --threshold VOLTS --int INT --frac FRAC --fref HZ\n"
    "           --start SECONDS [--vdd VOLTS] [--window 32] [--tolerance-ps 20] [--hold-us 2]\n"
    "           [--no-correction] [--trace FILE]\n"
    "       lifsynth_measure cycles --record FILE --fit FILE --predicted-change-ps PS --quantization-ps PS\n"
    "           [--early-ps 250] --ref NAME --div NAME --vco-p NAME --vco-n NAME --p NAMES --vint NAME --vprop NAME\n"
    "           --iprop NAME --iint NAME --latency L --threshold VOLTS --int INT --frac FRAC --fref HZ\n"
    "           --start SECONDS [--settled-from SECONDS] [--vdd VOLTS] [--cycles 10] [--table FILE]\n"
    "       lifsynth_measure settle --record FILE --vco-toggles FILE --ref NAME --div NAME --p NAMES\n"
    "           --vint NAME --vprop NAME --threshold VOLTS --int INT --frac FRAC --fref HZ --start SECONDS\n"
    "           --trace FILE --settled FILE [--vdd VOLTS] [--window 32] [--tolerance-ps 20] [--hold-us 2]\n"
    "       lifsynth_measure vcofit --record FILE --tank NAME --vint NAME --vprop NAME --iint NAME\n"
    "           --iprop NAME --from SECONDS --vint0 VOLTS --vprop0 VOLTS --band N --tstep SECONDS\n"
    "           --div-delay SECONDS --out FILE [--target HZ]\n"
    "       lifsynth_measure pump --record FILE --ref NAME --div NAME --current NAME --threshold VOLTS\n"
    "           --fref HZ --icp AMPS --case constant|sequence|sine [--frequency HZ] [--start SECONDS]\n"
    "           [--vdd VOLTS] [--inverted] [--prefix NAME] [--limit-pct P] [--limit-deg D] [--tone-limit-pct P]\n"
    "       lifsynth_measure edge-trains --mash FILE --fref HZ --cycles N --lead L --start SECONDS\n"
    "           --edge SECONDS --vdd VOLTS --raw FILE [--skip 100] [--tolerance-pct 2]\n"
    "       lifsynth_measure static-phase --records PREFIX --runs K --threshold VOLTS --fref HZ --lead L\n"
    "           --cycles N --next FILE [--vdd VOLTS] [--ref NAME] [--div NAME] [--up NAME] [--dn NAME]\n"
    "           [--current NAME] [--lag NAME] [--step-ps 4] [--limit-ps 400] [--max-runs 5]\n"
    "       lifsynth_measure spur --record FILE --ref NAME --vprop NAME --vint NAME --threshold VOLTS\n"
    "           --fref HZ --lead L --cycles N --kp-mhz-per-v K --ki-mhz-per-v K --gain-band-mhz F\n"
    "           --channel-mhz F [--vdd VOLTS]\n";

std::vector<double> vco_edges(const Record& record, const std::string& positive, const std::string& negative)
{
    const std::vector<double> swing = difference(record.column(positive), record.column(negative));
    double peak = 0.0;
    for (double value : swing)
        peak = std::max(peak, std::fabs(value));
    if (peak == 0.0)
        throw MeasureError(record.source() + ": VCO columns '" + positive + "' and '" + negative
                           + "' carry no swing");
    return rising_edges(record.time(), swing, 0.0, edge_hysteresis * peak);
}

std::vector<double> logic_edges(const Record& record, const std::string& name, double threshold, double vdd)
{
    return rising_edges(record.time(), record.column(name), threshold, edge_hysteresis * vdd);
}

std::string list_ratios(const std::vector<int>& ratios)
{
    std::string text;
    for (int ratio : ratios)
        text += " " + std::to_string(ratio);
    return text;
}

std::string list_changes(const std::vector<std::pair<int, int>>& changes)
{
    std::string text;
    for (const auto& [from, to] : changes)
        text += " " + std::to_string(from) + "->" + std::to_string(to);
    return text;
}

int run_ratios(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    const Arguments options(arguments,
                          {"record", "vco-p", "vco-n", "div", "p", "latency", "threshold", "vdd",
                           "skip", "require-static", "require-changes"},
                          {});
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const std::vector<std::string> bits = options.list("p", bit_count);
    const int latency = static_cast<int>(options.integer("latency"));
    const int skip = static_cast<int>(options.integer("skip", 2));
    std::optional<std::pair<int, int>> static_range;
    std::optional<std::pair<int, int>> change_range;
    if (options.has("require-static"))
        static_range = options.range("require-static");
    if (options.has("require-changes"))
        change_range = options.range("require-changes");
    const Record record = Record::read(options.text("record"));

    const std::vector<double> div = logic_edges(record, options.text("div"), threshold, vdd);
    const std::vector<double> vco = vco_edges(record, options.text("vco-p"), options.text("vco-n"));
    const RatioCheck check = check_ratios(div, vco, period_codes(record, bits, div, threshold, vdd), latency, skip);
    if (check.periods == 0)
        throw MeasureError(record.source() + ": no divider period to check");

    std::ostringstream figures;
    figures << "ratio_errors = " << check.errors << "\n";
    figures << "periods = " << check.periods << "\n";
    bool covered = true;
    if (static_range) {
        const auto [low, high] = *static_range;
        const std::vector<int> missing = missing_static(check.expected, low, high);
        figures << "static_missing = " << missing.size() << "\n";
        if (!missing.empty()) {
            err << "static ratios not held for two periods:" << list_ratios(missing) << "\n";
            covered = false;
        }
    }
    if (change_range) {
        const auto [low, high] = *change_range;
        const std::vector<std::pair<int, int>> missing = missing_changes(check.expected, low, high);
        figures << "changes_missing = " << missing.size() << "\n";
        if (!missing.empty()) {
            err << "ratio changes not seen:" << list_changes(missing) << "\n";
            covered = false;
        }
    }

    // First few errors, for the designer
    const std::size_t first_period = static_cast<std::size_t>(std::max(latency, skip));
    for (std::size_t i = 0; i < check.error_periods.size() && i < 10; ++i) {
        const std::size_t period = check.error_periods[i];
        err << "divider period " << period << ": " << check.counted[period - first_period]
            << " VCO edges, p asked for " << check.expected[period - first_period] << "\n";
    }
    out << figures.str();
    return covered ? 0 : 1;
}

int run_lock(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Arguments options(arguments,
                          {"record", "ref", "div", "vco-p", "vco-n", "p", "latency", "threshold",
                           "vdd", "int", "frac", "fref", "start", "window", "tolerance-ps", "hold-us",
                           "trace"},
                          {"no-correction"});
    LockSettings settings;
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const std::vector<std::string> bits = options.list("p", bit_count);
    settings.latency = static_cast<int>(options.integer("latency"));
    settings.integer = static_cast<int>(options.integer("int"));
    settings.fraction = options.integer("frac");
    settings.fref = options.number("fref");
    settings.start = options.number("start");
    settings.window = static_cast<int>(options.integer("window", 32));
    settings.tolerance = options.number("tolerance-ps", 20.0) * 1e-12;
    settings.hold = options.number("hold-us", 2.0) * 1e-6;
    settings.correction = !options.flag("no-correction");
    if (settings.fraction < 0 || settings.fraction >= (1 << 24))
        throw MeasureError("--frac must lie in 0 to 2^24 - 1");
    if (settings.fref <= 0.0 || settings.window <= 0 || settings.tolerance <= 0.0 || settings.hold < 0.0)
        throw MeasureError("--fref, --window and --tolerance-ps must be positive");

    const Record record = Record::read(options.text("record"));
    const std::vector<double> ref = logic_edges(record, options.text("ref"), threshold, vdd);
    const std::vector<double> div = logic_edges(record, options.text("div"), threshold, vdd);
    const std::vector<double> vco = vco_edges(record, options.text("vco-p"), options.text("vco-n"));
    const PhaseTrack track = track_phase(ref, div, vco, period_codes(record, bits, div, threshold, vdd), settings);
    const LockResult result = judge_lock(track.time, track.corrected, track.slip_times,
                                         track.ratio_error_times, settings);
    if (options.has("trace"))
        write_trace(options.text("trace"), track);

    std::ostringstream figures;
    figures << std::fixed;
    const bool locked = result.verdict == LockVerdict::locked;
    figures << "lock_us = " << std::setprecision(4) << (locked ? result.lock_time * 1e6 : unlocked_us) << "\n";
    if (!locked)
        figures << "no lock: " << verdict_reason(result, settings) << "\n";
    figures << "slips = " << track.slip_times.size() << "\n";
    figures << "ratio_errors = " << track.ratio_error_times.size() << "\n";
    figures << "cycles = " << result.cycles << "\n";
    figures << std::setprecision(2);
    figures << "final_error_ps = " << result.final_error * 1e12 << "\n";
    figures << "settled_error_ps = " << result.settled_spread * 1e12 << "\n";
    out << figures.str();
    return 0;
}

}  // namespace

int run_measure(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    try {
        if (arguments.empty()) {
            err << usage;
            return 2;
        }
        if (arguments.front() == "ratios")
            return run_ratios(arguments, out, err);
        if (arguments.front() == "cycles")
            return run_cycles(arguments, out, err);
        if (arguments.front() == "lock")
            return run_lock(arguments, out);
        if (arguments.front() == "pump")
            return run_pump(arguments, out, err);
        if (arguments.front() == "settle")
            return run_settle(arguments, out, err);
        if (arguments.front() == "vcofit")
            return run_vcofit(arguments, out, err);
        if (arguments.front() == "vco-noise")
            return run_vco_noise(arguments, out, err);
        if (arguments.front() == "edge-trains")
            return run_edge_trains(arguments, out, err);
        if (arguments.front() == "static-phase")
            return run_static_phase(arguments, out, err);
        if (arguments.front() == "spur")
            return run_spur(arguments, out, err);
        err << "lifsynth_measure: unknown command '" << arguments.front() << "'\n" << usage;
        return 2;
    } catch (const MeasureError& error) {
        err << "lifsynth_measure: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace lifsynth
