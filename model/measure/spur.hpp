// Reference spur from the ripple on the VCO's control pins and its measured gains
#pragma once

#include <complex>
#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

// Complex amplitude a e^(j theta) of a cos(2 pi f t + theta) in value over [begin, end],
// under a four-term Blackman-Harris window, from samples_per_period points a period of
// the piecewise-linear record. The window keeps the slow wander of a control voltage,
// many bins away, from leaking into the bin.
std::complex<double> windowed_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                                        double begin, double end, double frequency,
                                        std::size_t samples_per_period = 256);

struct SpurEstimate {
    double prop_deviation = 0.0;  // Hz peak, Kp times the vprop ripple
    double int_deviation = 0.0;   // Hz peak, Ki times the vint ripple
    double prop_dbc = 0.0;        // each path's sideband alone
    double int_dbc = 0.0;
    double spur_dbc = 0.0;        // both paths in phase, the worst case
};

// A varactor gain read in a band at f_band, moved to the channel as (f_channel/f_band)^3,
// because the tank's capacitance goes as 1/f^2 and df/dC as f^3
double gain_at_channel(double gain, double f_band, double f_channel);

// Narrow-band FM: a sideband of deviation/(2 f) below the carrier for each path
SpurEstimate reference_spur(double vprop_ripple, double vint_ripple, double kp, double ki, double fref);

int run_spur(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
