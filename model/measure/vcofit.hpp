// Oscillator fit for the settling run's behavioural VCO
#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

// Columns of the fit transient: tank difference, control voltages and the currents of their sources.
// Where a source feeds its pin through a resistor, the pin columns carry the voltages that the
// varactors see, and the source columns only mark the steps and plateaus; empty pin columns
// mean the sources drive the pins.
struct VcoRecord {
    std::vector<double> time;
    std::vector<double> tank;
    std::vector<double> vint;
    std::vector<double> vprop;
    std::vector<double> iint;
    std::vector<double> iprop;
    std::vector<double> vint_pin;
    std::vector<double> vprop_pin;
};

// f = f0 + ki di + kp dp + kii di^2 + kpp dp^2 + kip di dp, where di and dp are the
// control offsets after the lead-lag ratio x + (1 - ratio) lowpass(x, tau); drift is the
// rate (Hz/s) at which the oscillator still moved after its start-up, which the fit leaves out
struct VcoFit {
    double f0 = 0.0;
    double ki = 0.0;
    double kp = 0.0;
    double kii = 0.0;
    double kpp = 0.0;
    double kip = 0.0;
    double ki_ratio = 1.0;
    double ki_tau = 0.0;
    double kp_ratio = 1.0;
    double kp_tau = 0.0;
    double cint = 0.0;
    double cprop = 0.0;
    std::size_t plateaus = 0;
    double drift = 0.0;
    double rms = 0.0;
    std::size_t cycles = 0;

    double frequency(double di, double dp) const
    {
        return f0 + ki * di + kp * dp + kii * di * di + kpp * dp * dp + kip * di * dp;
    }
};

// Lowest and highest lead-lag ratio searched
constexpr double lowest_ratio = 0.2;
constexpr double highest_ratio = 1.0;

// First-order lowpass of a piecewise-linear input, exact between rows, settled at row first,
// at the input's value there or at start
std::vector<double> lowpass(const std::vector<double>& time, const std::vector<double>& input, double tau,
                            std::size_t first);
std::vector<double> lowpass(const std::vector<double>& time, const std::vector<double>& input, double tau,
                            std::size_t first, double start);

VcoFit fit_vco(const VcoRecord& record, double from, double vint0, double vprop0);

// vint offset from vint0 at which the settled fit gives target with vprop at vprop0
double channel_offset(const VcoFit& fit, double target);

int run_vcofit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
