// Open-loop gain, bandwidth, phase margin and the random jitter estimate
#pragma once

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

struct RandomJitter {
    double vco = 0.0;
    double pumps = 0.0;
    double filter = 0.0;
    double edges = 0.0;

    double total() const;
};

// rms jitter in seconds from each group of device noise over [low, high], with the
// pumps conducting for the given fraction of the reference period
RandomJitter random_jitter(const LoopGain& gain, double pump_duty, double low, double high);

// Integral of a one-sided phase spectrum in rad^2/Hz over [low, high] given on a grid
double integrate(const std::vector<double>& frequency, const std::vector<double>& density, double low, double high);

}  // namespace lifsynth::model
