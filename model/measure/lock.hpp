// Closed-loop lock time from reference, divider and VCO edges
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "ratios.hpp"

namespace lifsynth {

struct LockSettings {
    double fref = 104e6;
    int integer = 17;
    std::int64_t fraction = 0;
    double start = 0.0;
    int latency = 0;
    int window = 32;
    int final_cycles = 64;
    double tolerance = 20e-12;
    double hold = 2e-6;
    bool correction = true;

    double ratio() const { return integer + static_cast<double>(fraction) / 16777216.0; }
    double vco_period() const { return 1.0 / (fref * ratio()); }
};

// y = p - INT stays inside the MASH 1-1-1 output range
constexpr int lowest_y = -3;
constexpr int highest_y = 4;

struct PhaseTrack {
    std::vector<double> time;
    std::vector<double> error;
    std::vector<double> corrected;
    std::vector<double> slip_times;
    std::vector<double> ratio_error_times;
};

PhaseTrack track_phase(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                       const std::vector<double>& vco_edges, const CodeSource& codes,
                       const LockSettings& settings);

// VCO events of a behavioural oscillator, moved by the divider's own delay less half a
// VCO period, so that every divider edge lies half a period from the nearest event.
// wander is the largest distance of a divider edge from that place.
struct Alignment {
    std::vector<double> events;
    double wander = 0.0;
};

Alignment align_events(const std::vector<double>& events, const std::vector<double>& div_edges,
                       double vco_period);

enum class LockVerdict { locked, not_settled, slip, ratio_error, too_short };

struct LockResult {
    LockVerdict verdict = LockVerdict::too_short;
    double lock_time = 0.0;
    std::size_t lock_cycle = 0;
    std::size_t cycles = 0;
    double final_error = 0.0;
    double settled_spread = 0.0;
    double settled_from = 0.0;
    double last_event = 0.0;
    double record_end = 0.0;
};

LockResult judge_lock(const std::vector<double>& time, const std::vector<double>& error,
                      const std::vector<double>& slip_times,
                      const std::vector<double>& ratio_error_times, const LockSettings& settings);

const char* verdict_text(LockVerdict verdict);

// The verdict with the times that explain it, for the figures' comment line
std::string verdict_reason(const LockResult& result, const LockSettings& settings);

// Per-cycle errors for plots: time, raw and corrected, in us and ps
void write_trace(const std::string& path, const PhaseTrack& track);

}  // namespace lifsynth
