#include "static_phase.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "pump.hpp"
#include "sequence.hpp"

namespace lifsynth {

namespace {

constexpr double edge_hysteresis = 0.05;

std::vector<double> falling_edges(const std::vector<double>& time, const std::vector<double>& value, double level,
                                  double hysteresis)
{
    std::vector<double> negated(value.size());
    for (std::size_t i = 0; i < value.size(); ++i)
        negated[i] = -value[i];
    return rising_edges(time, negated, -level, hysteresis);
}

std::string picoseconds(double seconds)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(2) << seconds * 1e12 << " ps";
    return text.str();
}

// Width of the one pulse of a signal that rises in [begin, end), ended within the window
double pulse_width(const std::vector<double>& rises, const std::vector<double>& falls, double begin, double end,
                   const std::string& name, double edge)
{
    const std::size_t found = count_edges(rises, begin, end);
    if (found != 1)
        throw MeasureError("reference edge at " + std::to_string(edge * 1e9) + " ns has " + std::to_string(found)
                           + " rising edges of " + name + " within half a period");
    const double rise = *std::lower_bound(rises.begin(), rises.end(), begin);
    const auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
    if (fall == falls.end() || *fall >= end)
        throw MeasureError("the " + name + " pulse that rises at " + std::to_string(rise * 1e9)
                           + " ns does not end within its reference window");
    return *fall - rise;
}

}  // namespace

DetectorRun measure_detector_run(const Record& record, const DetectorColumns& columns, const DetectorWindow& window)
{
    if (!(window.fref > 0.0) || !(window.vdd > 0.0) || window.cycles < 2)
        throw MeasureError("a detector run needs a positive --fref and --vdd and at least two judged cycles");
    const double period = 1.0 / window.fref;
    const double hysteresis = edge_hysteresis * window.vdd;
    const std::vector<double>& time = record.time();
    const std::vector<double> ref = rising_edges(time, record.column(columns.ref), window.threshold, hysteresis);
    const std::vector<double> div = rising_edges(time, record.column(columns.div), window.threshold, hysteresis);
    const std::vector<double>& up_value = record.column(columns.up);
    const std::vector<double>& dn_value = record.column(columns.dn);
    const std::vector<double> up_rise = rising_edges(time, up_value, window.threshold, hysteresis);
    const std::vector<double> up_fall = falling_edges(time, up_value, window.threshold, hysteresis);
    const std::vector<double> dn_rise = rising_edges(time, dn_value, window.threshold, hysteresis);
    const std::vector<double> dn_fall = falling_edges(time, dn_value, window.threshold, hysteresis);

    const std::size_t expected = window.lead + window.cycles;
    if (ref.size() != expected || div.size() != expected)
        throw MeasureError(record.source() + ": " + std::to_string(ref.size()) + " ref and "
                           + std::to_string(div.size()) + " div edges, " + std::to_string(expected) + " expected");
    if (ref.back() + 0.5 * period > time.back() || ref[window.lead] - 0.5 * period < time.front())
        throw MeasureError(record.source() + ": the record does not cover every judged reference window");

    const std::vector<double>& lag = record.column(columns.lag);
    for (double value : lag)
        if (std::fabs(value - lag.front()) > 1e-6 * std::fabs(lag.front()) + 1e-18)
            throw MeasureError(record.source() + ": the column " + columns.lag + " is not constant");

    DetectorRun run;
    run.lag = lag.front();
    std::vector<double> offsets;
    std::vector<double> charges;
    const std::vector<double>& current = record.column(columns.current);
    for (std::size_t k = window.lead; k < expected; ++k) {
        const double begin = ref[k] - 0.5 * period;
        const double end = ref[k] + 0.5 * period;
        if (count_edges(div, begin, end) != 1)
            throw MeasureError(record.source() + ": reference edge at " + std::to_string(ref[k] * 1e9)
                               + " ns has no single div edge within half a period");
        offsets.push_back(div[nearest_edge(div, ref[k])] - ref[k]);
        charges.push_back(integrate(time, current, begin, end));
        run.up_width += pulse_width(up_rise, up_fall, begin, end, "up", ref[k]) / static_cast<double>(window.cycles);
        run.dn_width += pulse_width(dn_rise, dn_fall, begin, end, "dn", ref[k]) / static_cast<double>(window.cycles);
    }

    // mean offset, net charge and the least-squares slope of charge on offset
    const double n = static_cast<double>(window.cycles);
    double mean_charge = 0.0;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        run.offset += offsets[k] / n;
        run.charge += charges[k];
        mean_charge += charges[k] / n;
    }
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        covariance += (offsets[k] - run.offset) * (charges[k] - mean_charge);
        variance += (offsets[k] - run.offset) * (offsets[k] - run.offset);
    }
    // Offsets that spread by under a picosecond rms give no slope.
    run.slope = variance > n * 1e-24 ? n * covariance / variance : 0.0;
    return run;
}

SearchStep search_step(const std::vector<DetectorRun>& runs, const SearchSettings& settings)
{
    if (runs.empty())
        throw MeasureError("the search has no run");
    if (!(settings.step > 0.0) || !(settings.limit > settings.step))
        throw MeasureError("the search needs a positive step within its limit");

    // closest pair of runs whose charges differ in sign
    bool bracketed = false;
    std::size_t low = 0;
    std::size_t high = 0;
    for (std::size_t i = 0; i < runs.size(); ++i)
        for (std::size_t j = i + 1; j < runs.size(); ++j) {
            if (runs[i].charge * runs[j].charge > 0.0 || runs[i].charge == runs[j].charge)
                continue;
            const double span = std::fabs(runs[i].offset - runs[j].offset);
            if (!bracketed || span < std::fabs(runs[low].offset - runs[high].offset)) {
                bracketed = true;
                low = runs[i].offset <= runs[j].offset ? i : j;
                high = runs[i].offset <= runs[j].offset ? j : i;
            }
        }

    SearchStep step;
    if (bracketed) {
        const DetectorRun& a = runs[low];
        const DetectorRun& b = runs[high];
        const double fraction = a.charge / (a.charge - b.charge);
        const double zero = a.offset + fraction * (b.offset - a.offset);
        if (b.offset - a.offset <= 4.0 * settings.step
            || std::min(zero - a.offset, b.offset - zero) <= 2.0 * settings.step) {
            step.done = true;
            step.offset = zero;
            step.up_width = a.up_width + fraction * (b.up_width - a.up_width);
            step.dn_width = a.dn_width + fraction * (b.dn_width - a.dn_width);
            step.below = low;
            step.above = high;
            return step;
        }
    }
    if (runs.size() >= settings.max_runs)
        throw MeasureError(bracketed ? "no bracket of the zero is close enough to it after "
                                           + std::to_string(runs.size()) + " runs"
                                     : "no run bracket the zero after " + std::to_string(runs.size()) + " runs");

    // estimated zero: the secant through the two runs of least charge where its slope
    // agrees in sign with the runs' own, else the least-charge run's own slope; with
    // neither, a probe 5 steps on
    std::vector<std::size_t> order(runs.size());
    for (std::size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t i, std::size_t j) {
        return std::fabs(runs[i].charge) < std::fabs(runs[j].charge);
    });
    const DetectorRun& best = runs[order[0]];
    double slope = best.slope;
    if (runs.size() >= 2) {
        const DetectorRun& second = runs[order[1]];
        if (std::fabs(best.offset - second.offset) > 0.25 * settings.step) {
            const double secant = (best.charge - second.charge) / (best.offset - second.offset);
            if (secant * best.slope > 0.0 || best.slope == 0.0)
                slope = secant;
        }
    }
    double estimate = 0.0;
    if (std::fabs(slope) > 0.0 && std::isfinite(slope))
        estimate = best.offset - best.charge / slope;
    else if (runs.size() == 1)
        estimate = best.offset + 5.0 * settings.step;
    else
        throw MeasureError("the charge does not change with the offset");

    // The next run goes a step past the estimate, away from the run of least charge,
    // so that the two bracket the zero.
    double target = estimate;
    bool free = false;
    const double away = estimate >= best.offset ? 1.0 : -1.0;
    for (double side : {away, -away}) {
        if (free)
            break;
        target = estimate + side * settings.step;
        free = true;
        for (const DetectorRun& run : runs)
            if (std::fabs(run.offset - target) < 0.5 * settings.step)
                free = false;
    }
    if (!free)
        throw MeasureError("runs a step either side of the estimated zero at " + picoseconds(estimate)
                           + " do not bracket it");
    if (std::fabs(target) > settings.limit)
        throw MeasureError("the estimated zero at " + picoseconds(estimate) + " lies beyond "
                           + picoseconds(settings.limit));

    // the source lag that puts div at the target, from the run nearest to it
    std::size_t nearest = 0;
    for (std::size_t i = 1; i < runs.size(); ++i)
        if (std::fabs(runs[i].offset - target) < std::fabs(runs[nearest].offset - target))
            nearest = i;
    step.next_lag = runs[nearest].lag + target - runs[nearest].offset;
    return step;
}

int run_static_phase(const std::vector<std::string>& arguments, std::ostream& out, std::ostream&)
{
    const Arguments options(arguments,
                            {"records", "runs", "ref", "div", "up", "dn", "current", "lag", "threshold", "vdd",
                             "fref", "lead", "cycles", "step-ps", "limit-ps", "max-runs", "next"});
    DetectorColumns columns;
    columns.ref = options.text("ref", columns.ref);
    columns.div = options.text("div", columns.div);
    columns.up = options.text("up", columns.up);
    columns.dn = options.text("dn", columns.dn);
    columns.current = options.text("current", columns.current);
    columns.lag = options.text("lag", columns.lag);
    DetectorWindow window;
    window.threshold = options.number("threshold");
    window.vdd = options.number("vdd", 2.0 * window.threshold);
    window.fref = options.number("fref");
    const long long lead = options.integer("lead");
    const long long cycles = options.integer("cycles");
    const long long count = options.integer("runs");
    SearchSettings settings;
    settings.step = options.number("step-ps", settings.step * 1e12) * 1e-12;
    settings.limit = options.number("limit-ps", settings.limit * 1e12) * 1e-12;
    const long long max_runs = options.integer("max-runs", static_cast<long long>(settings.max_runs));
    if (lead < 0 || cycles < 2 || count < 1 || max_runs < 2)
        throw MeasureError("--lead must be at least 0, --cycles at least 2, --runs at least 1, --max-runs at least 2");
    window.lead = static_cast<std::size_t>(lead);
    window.cycles = static_cast<std::size_t>(cycles);
    settings.max_runs = static_cast<std::size_t>(max_runs);

    std::vector<DetectorRun> runs;
    std::ostringstream text;
    text << std::fixed << std::setprecision(3);
    for (long long k = 1; k <= count; ++k) {
        const Record record = Record::read(options.text("records") + std::to_string(k) + ".txt");
        runs.push_back(measure_detector_run(record, columns, window));
        const DetectorRun& run = runs.back();
        text << "run " << k << ": source lag " << run.lag * 1e12 << " ps, offset " << run.offset * 1e12
             << " ps, charge " << run.charge * 1e15 << " fC, slope " << run.slope / window.cycles * 1e6
             << " uA, up " << run.up_width * 1e12 << " ps, dn " << run.dn_width * 1e12 << " ps\n";
    }
    const SearchStep step = search_step(runs, settings);
    write_raw_file(options.text("next"), "search step", {"index", "done", "lag"},
                   {{0.0}, {step.done ? 1.0 : 0.0}, {step.done ? 0.0 : step.next_lag}});

    out << text.str();
    if (!step.done) {
        out << "next run: source lag " << step.next_lag * 1e12 << " ps\n";
        return 0;
    }
    std::size_t nearest = 0;
    for (std::size_t i = 1; i < runs.size(); ++i)
        if (std::fabs(runs[i].charge) < std::fabs(runs[nearest].charge))
            nearest = i;
    out << "static_phase_error_ps = " << std::fabs(step.offset) * 1e12 << "\n";
    out << "static_phase_offset_ps = " << step.offset * 1e12 << "\n";
    out << "up_width_ps = " << step.up_width * 1e12 << "\n";
    out << "dn_width_ps = " << step.dn_width * 1e12 << "\n";
    out << "search_runs = " << runs.size() << "\n";
    out << "nearest_run = " << nearest + 1 << "\n";
    out << "charge_slope_ua = " << runs[nearest].slope / window.cycles * 1e6 << "\n";
    return 0;
}

}  // namespace lifsynth
