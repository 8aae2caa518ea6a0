// Loop figures of the model: margins over the channels, settling, jitter, spurs
#pragma once

#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop_parameters.hpp"
#include "scenario.hpp"

namespace lifsynth::model {

struct ChannelResult {
    double frequency = 0.0;
    Calibration calibration;
    OperatingPoint point;
    Margins margins;
    // cold starts only: locked, and the reference cycles from closure to it
    bool locked = false;
    long lock_cycles = -1;
};

// A cold start that has not locked this many reference cycles after closure
// (40 us, against 1215 in a clean start) counts as a failed lock
constexpr long lock_wait_cycles = 4160;

// Cold start at each channel in turn, each waiting for locked, or, with hops set,
// a cold start at the first band edge, five full-band hops and then a hop to each
// channel in turn
std::vector<ChannelResult> sweep_channels(const LoopParameters& parameters, const std::vector<double>& channels,
                                          bool hops);

struct ChannelFailures {
    int cal_fail = 0;
    // every channel whose locked never rose, including those with cal_fail
    int lock_fail = 0;
    long latest_lock_cycles = 0;
};

ChannelFailures channel_failures(const std::vector<ChannelResult>& results);

// Margins of every calibrated channel with the trim moved offset codes from the
// logic's own choice; a code beyond 0 to 63 counts as a failure
std::vector<ChannelResult> with_trim_offset(const LoopParameters& parameters, const std::vector<ChannelResult>& results,
                                            int offset);

struct Extreme {
    double value = 0.0;
    double channel = 0.0;
};

struct Extremes {
    Extreme bandwidth_low;
    Extreme bandwidth_high;
    Extreme phase_margin_low;
    int failures = 0;
};

// Extremes over channels that calibrated; a channel that failed or has no
// crossover counts in failures
Extremes extremes(const std::vector<ChannelResult>& results);

// A cold start with the Kv count offset (LoopOptions::kv_offset), and the margins
// at the band and trim that the logic then chose
struct KvTrial {
    Calibration calibration;
    int count_low = 0;
    int count_high = 0;
    Margins margins;
};

KvTrial kv_trial(const LoopParameters& parameters, double channel, int offset);

struct Settling {
    double lock = -1.0;
    double settle = -1.0;
    bool calibrated = false;
};

// Cold start at a channel: locked from the run with the modulator, settling within
// tolerance from its twin with the exact ratio, both from the start write
Settling cold_start(const LoopParameters& parameters, double channel, double tolerance);

// Hop from a locked channel to another, timed from the hop's start write
Settling hop(const LoopParameters& parameters, double from, double to, double tolerance);

// Lock run with the modulator, sampled at every reference edge after settle
struct PhaseRecord {
    std::vector<double> phase;
    double pump_duty = 0.0;
    Calibration calibration;
    double channel = 0.0;
};

PhaseRecord locked_phase(const LoopParameters& parameters, double channel, long cycles, double mismatch_prop,
                         double mismatch_int);

// One-sided phase spectrum of a sampled phase, Hann-windowed Welch segments with half overlap
void phase_spectrum(const std::vector<double>& phase, double rate, std::size_t segment, std::vector<double>& frequency,
                    std::vector<double>& density);

// Mean of a spectrum's bins within 10% of f, or the nearest bin where none lies there
double band_mean(const std::vector<double>& frequency, const std::vector<double>& density, double f);

// Peak amplitude of the tone at f in a sampled signal, Hann window
double tone_amplitude(const std::vector<double>& signal, double rate, double f);

struct JitterResult {
    RandomJitter random;
    double modulator = 0.0;
    double total = 0.0;
    double pump_duty = 0.0;
    OperatingPoint point;
    // phase spectrum of the locked run, one-sided, rad^2/Hz
    std::vector<double> modulator_frequency;
    std::vector<double> modulator_density;
};

JitterResult jitter(const LoopParameters& parameters, double channel, long cycles, double mismatch_prop,
                    double mismatch_int, double low, double high);

struct Spur {
    double level = -400.0;
    double channel = 0.0;
    double offset = 0.0;
};

// Channels whose low-order fractional spurs fall nearest the carrier
std::vector<double> spur_channels(double fref, std::size_t count);

Spur fractional_spur(const LoopParameters& parameters, double channel, long cycles, double mismatch_prop,
                     double mismatch_int);

}  // namespace lifsynth::model
