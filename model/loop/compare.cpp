#include "compare.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "cycles.hpp"
#include "loop.hpp"

namespace lifsynth::model {

namespace {

constexpr double setup_limit = 40e-6;
constexpr std::size_t final_cycles = 64;

std::uint32_t forced_start(const StartSettings& start, bool closed)
{
    const std::uint32_t analog = (1u << 12) | (closed ? 1u << 13 : 1u << 14) | (1u << 17);
    return reg::force_band(start.band) | reg::force_trim(start.trim) | analog;
}

LoopOptions start_options(const StartSettings& start)
{
    LoopOptions options;
    options.preset = start.vint;
    options.record_cycles = true;
    options.record_divider = true;
    return options;
}

// Runs the held loop until the channel is loaded and count modulator cycles have passed
void run_held(Loop& loop, const StartSettings& start, std::size_t count)
{
    loop.write(reg::force, forced_start(start, false));
    program(loop, start.channel, true);
    const double limit = loop.time() + setup_limit + 1.5 * count * loop.reference_period();
    loop.run_until(limit, [&] {
        std::size_t fractional = 0;
        for (const DividerSample& sample : loop.divider_edges)
            fractional += sample.fractional;
        return fractional >= count;
    });
}

std::vector<int> fractional_codes(const std::vector<DividerSample>& edges)
{
    std::vector<int> codes;
    for (const DividerSample& sample : edges)
        if (sample.fractional)
            codes.push_back(static_cast<int>(std::lround(sample.ratio)));
    return codes;
}

}  // namespace

std::vector<int> modulator_codes(const LoopParameters& parameters, const StartSettings& start, std::size_t count)
{
    Loop loop(parameters, start_options(start));
    run_held(loop, start, count);
    std::vector<int> codes = fractional_codes(loop.divider_edges);
    if (codes.size() < count)
        throw ModelError("the held loop gave " + std::to_string(codes.size()) + " modulator cycles, not "
                         + std::to_string(count));
    codes.resize(count);
    return codes;
}

std::size_t align_codes(const std::vector<int>& sequence, const std::vector<int>& codes)
{
    if (codes.empty())
        throw ModelError("no divider codes to align");
    std::vector<std::size_t> found;
    for (std::size_t k = 0; k + codes.size() <= sequence.size(); ++k)
        if (std::equal(codes.begin(), codes.end(), sequence.begin() + static_cast<std::ptrdiff_t>(k)))
            found.push_back(k);
    if (found.empty())
        throw ModelError("the run's " + std::to_string(codes.size())
                         + " divider codes appear nowhere in the modulator's sequence");
    if (found.size() > 1)
        throw ModelError("the run's divider codes appear at modulator cycles " + std::to_string(found[0]) + " and "
                         + std::to_string(found[1]));
    return found.front();
}

PhaseTrace corrected_errors(const std::vector<double>& reference, const std::vector<double>& divider,
                            const std::vector<int>& ratios, double ratio, double fref)
{
    PhaseTrace trace;
    if (divider.size() < 2 || reference.empty() || ratios.size() != divider.size())
        throw ModelError("too few edges for the corrected error");
    std::vector<double> accumulated(divider.size(), 0.0);
    std::size_t anchor = 0;
    bool anchored = false;
    const double vco_period = 1.0 / (fref * ratio);
    for (double t : reference) {
        const auto above = std::lower_bound(divider.begin(), divider.end(), t);
        std::size_t nearest = static_cast<std::size_t>(above - divider.begin());
        if (nearest == divider.size() || (nearest > 0 && t - divider[nearest - 1] < divider[nearest] - t))
            nearest = nearest == 0 ? 0 : nearest - 1;
        if (!anchored) {
            anchor = nearest;
            anchored = true;
        }
        if (nearest < anchor || nearest + 1 >= divider.size())
            break;
        double sum = 0.0;
        for (std::size_t j = anchor; j < nearest; ++j)
            sum += ratios[j] - ratio;
        trace.time.push_back(t);
        trace.corrected.push_back(divider[nearest] - t - vco_period * sum);
        trace.codes.push_back(ratios[nearest]);
    }
    return trace;
}

PhaseTrace model_start(const LoopParameters& parameters, const StartSettings& start, std::size_t first_code,
                       std::size_t cycles)
{
    if (first_code == 0)
        throw ModelError("the run's first divider code is the modulator's first, before any cycle the model can close on");

    // First pass: the reference edge after which modulator cycle first_code is the
    // next divider edge. The run is deterministic, so a second pass repeats it.
    Loop probe(parameters, start_options(start));
    run_held(probe, start, first_code + 2);
    long closing = -1;
    for (std::size_t j = 0; j < probe.cycles.size(); ++j) {
        std::size_t fractional = 0;
        for (const DividerSample& sample : probe.divider_edges)
            fractional += sample.fractional && sample.time < probe.cycles[j].time;
        if (fractional == first_code) {
            closing = static_cast<long>(j);
            break;
        }
    }
    if (closing < 1)
        throw ModelError("no reference edge falls just before modulator cycle " + std::to_string(first_code));

    Loop loop(parameters, start_options(start));
    const long base = loop.reference_edges();
    loop.write(reg::force, forced_start(start, false));
    program(loop, start.channel, true);
    const long edges_before_run = loop.reference_edges() - base;
    (void)edges_before_run;
    const double limit = loop.time() + setup_limit;
    const double closing_time = probe.cycles[static_cast<std::size_t>(closing)].time;
    loop.run_until(limit, [&] { return loop.time() >= closing_time - 1.5 * loop.reference_period(); });
    loop.write(reg::force, forced_start(start, true));
    loop.run_until(limit, [&] { return loop.time() >= closing_time - 0.5 * loop.reference_period(); });
    loop.align_divider(loop.time() + loop.reference_period() + start.early);

    const std::size_t first_edge = loop.divider_edges.size();
    const std::size_t first_reference = loop.cycles.size();
    loop.run_cycles(static_cast<long>(cycles) + 3);

    std::vector<double> reference, divider;
    std::vector<int> ratios;
    for (std::size_t j = first_reference; j < loop.cycles.size(); ++j)
        reference.push_back(loop.cycles[j].time);
    for (std::size_t j = first_edge; j < loop.divider_edges.size(); ++j) {
        divider.push_back(loop.divider_edges[j].time);
        ratios.push_back(static_cast<int>(std::lround(loop.divider_edges[j].ratio)));
    }
    PhaseTrace trace = corrected_errors(reference, divider, ratios, start.channel.ratio(), parameters.fref);
    if (trace.time.size() < cycles)
        throw ModelError("the model's run gave " + std::to_string(trace.time.size()) + " paired cycles, not "
                         + std::to_string(cycles));
    trace.time.resize(cycles);
    trace.corrected.resize(cycles);
    trace.codes.resize(cycles);
    return trace;
}

Comparison compare_runs(const LoopParameters& parameters, const StartSettings& start, const PhaseTrace& run,
                        double span, std::size_t search)
{
    if (search == 0)
        throw ModelError("the search for the run's codes must cover at least one modulator cycle");
    std::size_t cycles = 0;
    while (cycles < run.time.size() && run.time[cycles] - run.time.front() < span)
        ++cycles;
    if (cycles < 32)
        throw ModelError("the run holds " + std::to_string(cycles) + " cycles in its first "
                         + std::to_string(span * 1e6) + " us, fewer than 32");
    if (run.codes.size() < cycles)
        throw ModelError("the run has fewer divider codes than cycles");

    const std::vector<int> codes(run.codes.begin(), run.codes.begin() + static_cast<std::ptrdiff_t>(cycles));
    const std::vector<int> sequence = modulator_codes(parameters, start, search + cycles);
    Comparison result;
    result.first_code = align_codes(sequence, codes);
    result.cycles = cycles;
    result.model = model_start(parameters, start, result.first_code, cycles);
    const PhaseTrace& model = result.model;

    // The corrected error keeps the anchor edge's own quantization phase as an
    // offset, which both runs share, so the run's rms is taken about its final value.
    const std::size_t tail = std::min<std::size_t>(final_cycles, run.corrected.size());
    double final = 0.0;
    for (std::size_t k = run.corrected.size() - tail; k < run.corrected.size(); ++k)
        final += run.corrected[k] / tail;
    result.final_value = final;

    double difference = 0.0;
    double reference = 0.0;
    for (std::size_t k = 0; k < cycles; ++k) {
        if (model.codes[k] != run.codes[k])
            throw ModelError("the model's divider code differs from the run's at cycle " + std::to_string(k));
        difference += std::pow(model.corrected[k] - run.corrected[k], 2.0);
        reference += std::pow(run.corrected[k] - final, 2.0);
    }
    result.difference_rms = std::sqrt(difference / cycles);
    result.reference_rms = std::sqrt(reference / cycles);
    if (!(result.reference_rms > 0.0))
        throw ModelError("the run's corrected error is zero throughout");
    result.error_pct = 100.0 * result.difference_rms / result.reference_rms;
    return result;
}

PhaseTrace read_trace(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError("cannot open trace " + path);
    std::string line;
    if (!std::getline(input, line))
        throw ModelError("trace " + path + " is empty");
    std::istringstream header(line);
    std::string a, b, c, extra;
    header >> a >> b >> c;
    if (a != "time_us" || b != "error_ps" || c != "corrected_ps" || (header >> extra))
        throw ModelError("trace " + path + " does not start with 'time_us error_ps corrected_ps'");
    PhaseTrace trace;
    std::size_t number = 1;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        double time = 0.0, error = 0.0, corrected = 0.0;
        if (!(fields >> time >> error >> corrected) || (fields >> extra) || !std::isfinite(time)
            || !std::isfinite(corrected))
            throw ModelError("trace " + path + " line " + std::to_string(number) + " is not three numbers");
        if (!trace.time.empty() && time * 1e-6 <= trace.time.back())
            throw ModelError("trace " + path + " line " + std::to_string(number) + ": time does not rise");
        trace.time.push_back(time * 1e-6);
        trace.corrected.push_back(corrected * 1e-12);
    }
    if (trace.time.size() < 2)
        throw ModelError("trace " + path + " has fewer than two cycles");
    return trace;
}

Prediction predict_change(const LoopParameters& parameters, StartSettings start, const std::vector<int>& codes,
                          int tail, std::size_t search)
{
    if (search == 0)
        throw ModelError("the search for the run's codes must cover at least one modulator cycle");
    const double channel = start.channel.ratio() * parameters.fref;
    start.vint = parameters.curve(start.band).solve(channel);
    if (std::isnan(start.vint))
        throw ModelError("band " + std::to_string(start.band) + " of the model does not reach the channel");

    Prediction result;
    result.vint = start.vint;
    const std::vector<int> sequence = modulator_codes(parameters, start, search + codes.size());
    result.first_code = align_codes(sequence, codes);
    result.model = model_start(parameters, start, result.first_code, codes.size());
    for (std::size_t k = 0; k < codes.size(); ++k)
        if (result.model.codes[k] != codes[k])
            throw ModelError("the model's divider code differs from the run's at cycle " + std::to_string(k));
    try {
        result.change = lifsynth::offset_change(result.model.corrected, static_cast<int>(codes.size()), tail);
    } catch (const std::exception& error) {
        throw ModelError(error.what());
    }
    return result;
}

}  // namespace lifsynth::model
