// The model against the settling run, on the corrected per-cycle phase error
#pragma once

#include <string>
#include <vector>

#include "loop_parameters.hpp"
#include "scenario.hpp"

namespace lifsynth::model {

// The settling run's start: calibrated band and trim, vint preset, the first
// reference edge after closure early by `early` on a divider edge
struct StartSettings {
    Channel channel;
    int band = 8;
    int trim = 32;
    double vint = 0.6;
    double early = 250e-12;
};

// Per-cycle record from the first reference edge after closure: the time, the
// corrected error and the ratio of the divider period that starts at the paired edge
struct PhaseTrace {
    std::vector<double> time;
    std::vector<double> corrected;
    std::vector<int> codes;
};

// Divider ratios of the modulator from the moment the logic loads the channel,
// with the loop held open at the preset
std::vector<int> modulator_codes(const LoopParameters& parameters, const StartSettings& start, std::size_t count);

// Where codes first appear in sequence; throws when they do not or appear twice
std::size_t align_codes(const std::vector<int>& sequence, const std::vector<int>& codes);

// The model's run from the start, closed so that its first paired divider edge
// is modulator cycle first_code
PhaseTrace model_start(const LoopParameters& parameters, const StartSettings& start, std::size_t first_code,
                       std::size_t cycles);

// Corrected errors from reference and divider edges, as the lock measurement
// forms them: each reference edge paired with the nearest divider edge, and the
// modulator's accumulated quantization taken off
PhaseTrace corrected_errors(const std::vector<double>& reference, const std::vector<double>& divider,
                            const std::vector<int>& ratios, double ratio, double fref);

struct Comparison {
    double error_pct = 0.0;
    double difference_rms = 0.0;
    double reference_rms = 0.0;
    double final_value = 0.0;
    std::size_t first_code = 0;
    std::size_t cycles = 0;
    PhaseTrace model;
};

// rms of the difference over span from the first cycle, over the rms of the run's
// own corrected error about its final value (the mean of its last 64 cycles) over
// the same span. The run's codes are looked for in the modulator's first search
// cycles.
Comparison compare_runs(const LoopParameters& parameters, const StartSettings& start, const PhaseTrace& run,
                        double span, std::size_t search = 4096);

// `lifsynth_measure lock --trace` files: time_us error_ps corrected_ps
PhaseTrace read_trace(const std::string& path);

// The model's change of the corrected offset over a short run from a start on
// frequency: vint where the model's own oscillator gives the channel with vprop
// held, closed on the run's divider codes
struct Prediction {
    double vint = 0.0;
    double change = 0.0;
    std::size_t first_code = 0;
    PhaseTrace model;
};

// codes are those of the run's first cycles, which fix the modulator cycle it
// closes on; the change runs from the first cycle to the mean of the last tail
Prediction predict_change(const LoopParameters& parameters, StartSettings start, const std::vector<int>& codes,
                          int tail, std::size_t search);

}  // namespace lifsynth::model
