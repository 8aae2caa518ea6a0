// Ten reference cycles of the whole loop on transistors, started in lock
#pragma once

#include <cstddef>
#include <cstdint>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

#include "lock.hpp"
#include "record.hpp"

namespace lifsynth {

// f = f0 + ki di + kp dp + kii di^2 + kpp dp^2 + kip di dp, di = vint - vint0, dp = vprop - vprop0.
// Each control voltage reaches the tank through its gate-bias lag: a step acts at once
// with hf_ratio of its static weight and the rest follows with time constant tau.
struct OscillatorFit {
    double vint0 = 0.0;
    double vprop0 = 0.0;
    double f0 = 0.0;
    double ki = 0.0;
    double kp = 0.0;
    double kii = 0.0;
    double kpp = 0.0;
    double kip = 0.0;
    double ki_hf_ratio = 1.0;
    double ki_tau = 1e-9;
    double kp_hf_ratio = 1.0;
    double kp_tau = 1e-9;

    static OscillatorFit read(const std::string& path);
    static OscillatorFit parse(std::istream& input, const std::string& source);

    double frequency(double vint, double vprop) const;
};

// Voltage the tank sees through a lag of the given high-frequency ratio and time constant,
// settled at sample first
std::vector<double> lagged(const std::vector<double>& time, const std::vector<double>& value,
                           double hf_ratio, double tau, std::size_t first = 0);

// Change of the corrected offset from the first cycle to the mean of the last `tail` of
// `cycles` cycles
double offset_change(const std::vector<double>& corrected, int cycles, int tail);

struct CycleSettings {
    double fref = 104e6;
    int integer = 17;
    std::int64_t fraction = 0;
    double start = 0.0;
    double settled_from = 0.0;
    int latency = 0;
    int cycles = 10;
    int tail = 3;
    double sign_threshold = 100e-12;
    double tracking_limit = 1e6;
    // quantization phase of the first cycle's div edge against the mean div phase,
    // and where the reference must start against that mean
    double quantization = 0.0;
    double early = 250e-12;
    double early_tolerance = 20e-12;
    std::size_t judged_minimum = 5;

    double ratio() const { return integer + static_cast<double>(fraction) / 16777216.0; }
};

// Sampled waveforms of the run; iprop and iint are the currents from each pump into the filter
struct CycleWaves {
    std::vector<double> time;
    std::vector<double> vint;
    std::vector<double> vprop;
    std::vector<double> iprop;
    std::vector<double> iint;
};

struct CycleRow {
    double time = 0.0;
    double offset = 0.0;
    double corrected = 0.0;
    double prop_charge = 0.0;
    double int_charge = 0.0;
    double vint = 0.0;
    double vprop = 0.0;
    double tank_hz = 0.0;
    double fit_hz = 0.0;
    int ratio = 0;
    int counted = 0;
    bool count_error = false;
    bool sign_error = false;
    bool tracking_error = false;
};

struct CycleResult {
    std::vector<CycleRow> rows;
    std::size_t count_errors = 0;
    std::size_t sign_errors = 0;
    std::size_t tracking_errors = 0;
    std::size_t judged = 0;
    bool short_change = false;
    bool misplaced_start = false;
    bool few_judged = false;
    double start_offset = 0.0;
    double end_offset = 0.0;
    double change = 0.0;
    double predicted_change = 0.0;
    double worst_tracking = 0.0;

    std::size_t correction_errors() const { return sign_errors + (short_change ? 1 : 0); }
    // a start away from its place or too few judged cycles leave nothing to judge
    bool valid() const { return !misplaced_start && !few_judged; }
};

CycleResult judge_cycles(const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                         const std::vector<double>& vco_edges, const CodeSource& codes,
                         const CycleWaves& waves, const OscillatorFit& fit, double predicted_change,
                         const CycleSettings& settings);

int run_cycles(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
