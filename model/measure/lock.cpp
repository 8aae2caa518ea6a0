#include "lock.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "edges.hpp"

namespace lifsynth {

PhaseTrack track_phase(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                       const std::vector<double>& vco_edges, const CodeSource& codes,
                       const LockSettings& settings)
{
    if (div_edges.size() < 2)
        throw MeasureError("fewer than two divider edges in the record");
    if (settings.latency < 0)
        throw MeasureError("latency must not be negative");

    PhaseTrack track;
    std::vector<std::size_t> paired_div;

    // The MASH moves the divider edge by about a nanosecond either side of the
    // reference edge, so every window runs from midpoint to midpoint around its edge.
    for (std::size_t k = 1; k + 1 < ref_edges.size(); ++k) {
        if (ref_edges[k] < settings.start)
            continue;
        const double begin = 0.5 * (ref_edges[k - 1] + ref_edges[k]);
        const double end = 0.5 * (ref_edges[k] + ref_edges[k + 1]);
        if (count_edges(div_edges, begin, end) != 1)
            track.slip_times.push_back(ref_edges[k]);
        track.time.push_back(ref_edges[k]);
        paired_div.push_back(nearest_edge(div_edges, ref_edges[k]));
    }
    if (track.time.empty())
        return track;

    // Divider windows
    const double first_begin = track.time.front() - 0.5 / settings.fref;
    const double last_end = track.time.back() + 0.5 / settings.fref;
    for (std::size_t j = 1; j + 1 < div_edges.size(); ++j) {
        if (div_edges[j] < first_begin || div_edges[j] >= last_end)
            continue;
        const double begin = 0.5 * (div_edges[j - 1] + div_edges[j]);
        const double end = 0.5 * (div_edges[j] + div_edges[j + 1]);
        if (count_edges(ref_edges, begin, end) != 1)
            track.slip_times.push_back(div_edges[j]);
    }
    std::sort(track.slip_times.begin(), track.slip_times.end());

    // Ratios and accumulated quantization
    const std::size_t anchor = paired_div.front();
    const std::size_t latency = static_cast<std::size_t>(settings.latency);
    const double ratio = settings.ratio();
    std::vector<double> quantization(paired_div.back() - anchor + 1, 0.0);
    for (std::size_t j = anchor; j < paired_div.back(); ++j) {
        if (j < latency)
            throw MeasureError("the record starts less than the latency before the first paired divider edge");
        const int code = codes(j - latency);
        const int y = code - settings.integer;
        if (y < lowest_y || y > highest_y)
            throw MeasureError("logged p = " + std::to_string(code) + " gives y = " + std::to_string(y)
                               + ", outside " + std::to_string(lowest_y) + " to "
                               + std::to_string(highest_y) + " (divider period "
                               + std::to_string(j - latency) + ")");
        const int counted = static_cast<int>(count_edges(vco_edges, div_edges[j], div_edges[j + 1]));
        if (counted != code)
            track.ratio_error_times.push_back(div_edges[j + 1]);
        quantization[j + 1 - anchor] = quantization[j - anchor] + (counted - ratio);
    }

    // Phase error
    const double vco_period = settings.vco_period();
    for (std::size_t k = 0; k < track.time.size(); ++k) {
        const double error = div_edges[paired_div[k]] - track.time[k];
        const double accumulated = vco_period * quantization[paired_div[k] - anchor];
        track.error.push_back(error);
        track.corrected.push_back(settings.correction ? error - accumulated : error);
    }
    return track;
}

Alignment align_events(const std::vector<double>& events, const std::vector<double>& div_edges,
                       double vco_period)
{
    if (events.size() < 2 || div_edges.empty())
        throw MeasureError("no VCO events or divider edges to align");

    // offsets from the preceding event, folded about the first one
    std::vector<double> offsets;
    for (double edge : div_edges) {
        const auto above = std::upper_bound(events.begin(), events.end(), edge);
        if (above == events.begin() || above == events.end())
            continue;
        offsets.push_back(edge - *(above - 1));
    }
    if (offsets.empty())
        throw MeasureError("no divider edge lies among the VCO events");
    const double origin = offsets.front();
    std::vector<double> folded;
    for (double offset : offsets)
        folded.push_back(offset - origin - vco_period * std::round((offset - origin) / vco_period));
    std::vector<double> sorted = folded;
    std::nth_element(sorted.begin(), sorted.begin() + static_cast<std::ptrdiff_t>(sorted.size() / 2), sorted.end());
    const double median = sorted[sorted.size() / 2];
    double wander = 0.0;
    for (double value : folded)
        wander = std::max(wander, std::fabs(value - median));
    if (wander > 0.25 * vco_period)
        throw MeasureError("divider edges wander by " + std::to_string(wander * 1e12)
                           + " ps against the VCO events, more than a quarter of a VCO period");

    const double shift = origin + median - 0.5 * vco_period;
    Alignment aligned;
    aligned.wander = wander;
    aligned.events.reserve(events.size());
    for (double event : events)
        aligned.events.push_back(event + shift);
    return aligned;
}

LockResult judge_lock(const std::vector<double>& time, const std::vector<double>& error,
                      const std::vector<double>& slip_times,
                      const std::vector<double>& ratio_error_times, const LockSettings& settings)
{
    LockResult result;
    const std::size_t count = time.size();
    const std::size_t window = static_cast<std::size_t>(settings.window);
    const std::size_t final_cycles = static_cast<std::size_t>(settings.final_cycles);
    result.cycles = count;
    if (count == 0 || count < window || count < final_cycles || window == 0 || final_cycles == 0)
        return result;

    double sum = 0.0;
    for (std::size_t k = count - final_cycles; k < count; ++k)
        sum += error[k];
    const double final_value = sum / static_cast<double>(final_cycles);
    result.final_error = final_value;

    // Window means
    std::vector<double> mean(count, 0.0);
    sum = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        sum += error[k];
        if (k >= window)
            sum -= error[k - window];
        mean[k] = sum / static_cast<double>(window);
    }

    std::size_t settle_index = window - 1;
    for (std::size_t k = count; k-- > window - 1;)
        if (std::fabs(mean[k] - final_value) > settings.tolerance) {
            settle_index = k + 1;
            break;
        }

    // A divider edge may land up to half a reference period before the first
    // reference edge of its window and still belong to it.
    double last_slip = -INFINITY;
    double last_ratio_error = -INFINITY;
    if (!slip_times.empty())
        last_slip = *std::max_element(slip_times.begin(), slip_times.end());
    if (!ratio_error_times.empty())
        last_ratio_error = *std::max_element(ratio_error_times.begin(), ratio_error_times.end());
    const double last_event = std::max(last_slip, last_ratio_error);
    const double half_period = 0.5 / settings.fref;
    std::size_t event_index = window - 1;
    while (event_index < count && time[event_index + 1 - window] - half_period <= last_event)
        ++event_index;

    const std::size_t lock_index = std::max(settle_index, event_index);
    result.record_end = time[count - 1] - settings.start;
    result.settled_from = settle_index < count ? time[settle_index] - settings.start : result.record_end;
    const bool held = lock_index < count && time[count - 1] - time[lock_index] >= settings.hold;

    std::size_t spread_begin = lock_index;
    if (held) {
        result.verdict = LockVerdict::locked;
        result.lock_time = time[lock_index] - settings.start;
        result.lock_cycle = lock_index;
    } else {
        result.last_event = last_event - settings.start;
        if (event_index > window - 1 && event_index >= settle_index)
            // A lost or extra divider edge also breaks the ratios of the periods around it,
            // so ratio errors within a window of the last slip are put down to the slip.
            result.verdict = last_slip >= last_ratio_error - 2.0 * half_period * static_cast<double>(window)
                                 ? LockVerdict::slip
                                 : LockVerdict::ratio_error;
        else if (settle_index > window - 1)
            result.verdict = LockVerdict::not_settled;
        else
            result.verdict = LockVerdict::too_short;
        spread_begin = window - 1;
        while (spread_begin < count - 1 && time[count - 1] - time[spread_begin] > settings.hold)
            ++spread_begin;
    }

    if (spread_begin < count) {
        const auto [lowest, highest] = std::minmax_element(mean.begin() + static_cast<std::ptrdiff_t>(spread_begin),
                                                           mean.end());
        result.settled_spread = *highest - *lowest;
    }
    return result;
}

const char* verdict_text(LockVerdict verdict)
{
    switch (verdict) {
    case LockVerdict::locked:
        return "locked";
    case LockVerdict::not_settled:
        return "not settled";
    case LockVerdict::slip:
        return "slip";
    case LockVerdict::ratio_error:
        return "ratio error";
    case LockVerdict::too_short:
        return "record too short";
    }
    return "unknown";
}

std::string verdict_reason(const LockResult& result, const LockSettings& settings)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(3) << verdict_text(result.verdict);
    switch (result.verdict) {
    case LockVerdict::not_settled:
        text << ", the " << settings.window << "-cycle mean stays within " << settings.tolerance * 1e12
             << " ps of the final value only from " << result.settled_from * 1e6 << " us, and the record ends at "
             << result.record_end * 1e6 << " us";
        break;
    case LockVerdict::slip:
    case LockVerdict::ratio_error:
        text << ", the last at " << result.last_event * 1e6 << " us, and the record ends at "
             << result.record_end * 1e6 << " us";
        break;
    case LockVerdict::too_short:
        text << ", " << result.cycles << " reference cycles after the start";
        break;
    case LockVerdict::locked:
        break;
    }
    return text.str();
}

// per-cycle errors for plots: time, raw and corrected, in us and ps
void write_trace(const std::string& path, const PhaseTrack& track)
{
    std::ofstream file(path);
    if (!file)
        throw MeasureError("cannot write the trace " + path);
    file << "time_us error_ps corrected_ps\n";
    for (std::size_t k = 0; k < track.time.size(); ++k)
        file << track.time[k] * 1e6 << " " << track.error[k] * 1e12 << " " << track.corrected[k] * 1e12 << "\n";
    if (!file)
        throw MeasureError("cannot write the trace " + path);
}

}  // namespace lifsynth
