#include "settle.hpp"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "lock.hpp"
#include "ratios.hpp"
#include "record.hpp"

namespace lifsynth {

namespace {

constexpr std::size_t bit_count = 5;
constexpr double edge_hysteresis = 0.05;
constexpr double unlocked_us = 1000.0;
constexpr std::size_t settled_cycles = 64;

}  // namespace

SettledState settled_state(const std::vector<double>& time, const std::vector<double>& vint,
                           const std::vector<double>& vprop, const std::vector<double>& ref_edges,
                           std::size_t cycles)
{
    if (ref_edges.size() < cycles + 1)
        throw MeasureError("fewer than " + std::to_string(cycles) + " reference periods for the settled state");
    const double end = ref_edges.back();
    const double begin = ref_edges[ref_edges.size() - 1 - cycles];
    if (begin < time.front() || end > time.back())
        throw MeasureError("the settled window lies outside the record");
    return {mean_over(time, vint, begin, end), mean_over(time, vprop, begin, end)};
}

int run_settle(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& /*err*/)
{
    const Arguments options(arguments,
                            {"record", "vco-toggles", "ref", "div", "p", "vint", "vprop", "threshold", "vdd",
                             "int", "frac", "fref", "start", "window", "tolerance-ps", "hold-us", "trace",
                             "settled"});
    LockSettings settings;
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    const std::vector<std::string> bits = options.list("p", bit_count);
    settings.latency = 0;
    settings.integer = static_cast<int>(options.integer("int"));
    settings.fraction = options.integer("frac");
    settings.fref = options.number("fref");
    settings.start = options.number("start");
    settings.window = static_cast<int>(options.integer("window", 32));
    settings.tolerance = options.number("tolerance-ps", 20.0) * 1e-12;
    settings.hold = options.number("hold-us", 2.0) * 1e-6;
    if (settings.fraction < 0 || settings.fraction >= (1 << 24))
        throw MeasureError("--frac must lie in 0 to 2^24 - 1");
    if (settings.fref <= 0.0 || settings.window <= 0 || settings.tolerance <= 0.0 || settings.hold < 0.0)
        throw MeasureError("--fref, --window and --tolerance-ps must be positive");
    const std::string trace = options.text("trace");
    const std::string settled_path = options.text("settled");

    const Record record = Record::read(options.text("record"));
    const double hysteresis = edge_hysteresis * vdd;
    const std::vector<double> ref = rising_edges(record.time(), record.column(options.text("ref")), threshold, hysteresis);
    const std::vector<double> div = rising_edges(record.time(), record.column(options.text("div")), threshold, hysteresis);
    const std::vector<double> toggles = read_toggles(options.text("vco-toggles"));
    const Alignment alignment = align_events(toggles, div, settings.vco_period());
    const std::vector<double>& vco = alignment.events;

    const PhaseTrack track = track_phase(ref, div, vco, period_codes(record, bits, div, threshold, vdd), settings);
    const LockResult result = judge_lock(track.time, track.corrected, track.slip_times,
                                         track.ratio_error_times, settings);
    const SettledState state = settled_state(record.time(), record.column(options.text("vint")),
                                             record.column(options.text("vprop")), ref, settled_cycles);
    write_trace(trace, track);

    const bool locked = result.verdict == LockVerdict::locked;
    const double lock_us = locked ? result.lock_time * 1e6 : unlocked_us;
    std::ostringstream figures;
    figures << std::fixed << std::setprecision(4) << "lock_us = " << lock_us << "\n";
    if (!locked)
        figures << "no lock: " << verdict_reason(result, settings) << "\n";
    figures << "slips = " << track.slip_times.size() << "\n";
    figures << "ratio_errors = " << track.ratio_error_times.size() << "\n";
    figures << "cycles = " << result.cycles << "\n";
    figures << std::setprecision(2);
    figures << "final_error_ps = " << result.final_error * 1e12 << "\n";
    figures << "settled_error_ps = " << result.settled_spread * 1e12 << "\n";
    figures << "div_wander_ps = " << alignment.wander * 1e12 << "\n";
    figures << std::setprecision(5);
    figures << "vint_settled_v = " << state.vint << "\n";
    figures << "vprop_settled_v = " << state.vprop << "\n";

    std::ofstream settled(settled_path);
    settled << std::setprecision(6) << "vint_v = " << state.vint << "\n"
            << "vprop_v = " << state.vprop << "\n"
            << std::fixed << std::setprecision(4) << "lock_us = " << lock_us << "\n"
            << "trace = " << trace << "\n";
    if (!settled)
        throw MeasureError("cannot write " + settled_path);
    out << figures.str();
    return 0;
}

}  // namespace lifsynth
