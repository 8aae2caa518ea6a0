// Open-loop gain, bandwidth, phase margin and the random jitter estimate
#pragma once

#include <cmath>
#include <complex>
#include <vector>

#include "filter.hpp"
#include "loop_parameters.hpp"

namespace lifsynth::model {

struct OperatingPoint {
    int band = 8;
    int trim = 32;
    double ratio = 17.0;
    double vint = 0.6;
    double ki = 0.0;
    double kp = 0.0;
    double icp_prop = 0.0;
    double icp_int = 0.0;
};

// Band, trim and channel ratio to the local slopes and pump currents. A channel that
// the band cannot reach gets vint NaN.
OperatingPoint operating_point(const LoopParameters& parameters, int band, int trim, double ratio);

class LoopGain {
public:
    LoopGain(const Filter& filter, const OperatingPoint& point);

    // G(j 2 pi f), loop broken at the detector
    std::complex<double> at(double f) const;
    // Frequency deviation of the tank per unit of each input, Hz per A or V
    std::complex<double> tank(Input which, double f) const;
    double delay() const { return delay_; }
    const OperatingPoint& point() const { return point_; }
    const Filter& filter() const { return filter_; }

private:
    const Filter& filter_;
    OperatingPoint point_;
    std::vector<double> row_;
    double delay_;
};

struct Margins {
    double bandwidth = 0.0;
    double phase_margin = 0.0;
    bool found = false;
};

template <typename Gain>
Margins margins_of(const Gain& gain, double delay);

Margins margins(const LoopGain& gain);

// G(s) of the architecture's Loop section, with its closed-form Zp and Zi
struct ArchitectureLoop {
    double icp_prop;
    double icp_int;
    double kp;
    double ki;
    double ratio;
    double rp;
    double cp;
    double r4p;
    double c4p;
    double ci;
    double r4i;
    double c4i;
    double opamp_ugf;
    double delay;

    std::complex<double> at(double f) const;
};

Margins margins(const ArchitectureLoop& loop);

// Free-running VCO phase noise, one-sided, rad^2/Hz: the white part falling as 1/f^2,
// the flicker part as 1/f^3, both read at the noise offset, and the FM density of the
// slow nodes over f^2
double free_running_vco(const LoopParameters& parameters, double f);

// A pump's noise density when it conducts for the given fraction of every reference
// period. The rectangular window keeps duty^2 of the density at f and folds the
// density at every multiple of fref onto f by the square of its harmonic, so a white
// density comes out times the duty and flicker times the duty squared.
double gated_density(const Spectrum& spectrum, double duty, double fref, double f);

// One-sided output phase noise of each device source at an offset, rad^2/Hz
struct PhaseNoise {
    double vco = 0.0;
    double pump_prop = 0.0;
    double pump_int = 0.0;
    double resistors = 0.0;
    double opamp_buffer = 0.0;
    double edges = 0.0;

    double total() const { return vco + pump_prop + pump_int + resistors + opamp_buffer + edges; }
};

PhaseNoise phase_noise(const LoopGain& gain, double pump_duty, double f);

// rms jitter in seconds of each group over a band
struct RandomJitter {
    double vco = 0.0;
    double pump_prop = 0.0;
    double pump_int = 0.0;
    double resistors = 0.0;
    double opamp_buffer = 0.0;
    double edges = 0.0;

    double pumps() const { return std::hypot(pump_prop, pump_int); }
    double filter() const { return std::hypot(resistors, opamp_buffer); }
    double total() const;
};

// rms jitter from each group of device noise over [low, high], with the pumps
// conducting for the given fraction of the reference period
RandomJitter random_jitter(const LoopGain& gain, double pump_duty, double low, double high);

// Integral of a one-sided phase spectrum in rad^2/Hz over [low, high] given on a grid
double integrate(const std::vector<double>& frequency, const std::vector<double>& density, double low, double high);

}  // namespace lifsynth::model
