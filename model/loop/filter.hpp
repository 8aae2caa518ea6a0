// Loop filter, vcm network and varactor lead-lags as one linear state equation
#pragma once

#include <array>
#include <complex>
#include <vector>

#include "linear.hpp"
#include "loop_parameters.hpp"

namespace lifsynth::model {

// Node voltages relative to the ideal vcm, and the two gate-bias lags
enum State : int {
    s_iprop,
    s_vcmp,
    s_vcm,
    s_vprop,
    s_vref,
    s_iint,
    s_opout,
    s_vint,
    s_lag_int,
    s_lag_prop,
    state_count
};

// Pump currents first, then the noise sources
enum Input : int {
    in_prop,
    in_int,
    in_rp,
    in_r4p,
    in_rv,
    in_r4i,
    in_rref,
    in_opamp,
    in_buffer,
    input_count
};

using Vector = std::array<double, state_count>;

// x(t) = E x(0) + G u for inputs held over t
struct Propagator {
    Matrix e;
    Matrix g;

    Vector apply(const Vector& x, double i_prop, double i_int) const;
};

class Filter {
public:
    explicit Filter(const LoopParameters& parameters);

    const Matrix& a() const { return a_; }
    const Matrix& b() const { return b_; }
    std::vector<double> input(Input which) const;

    // Closed-loop propagator over t; the pump inputs only
    Propagator propagator(double t) const;

    // Frequency deviation of the tank from the state, Hz, with the local slopes
    std::vector<double> frequency_row(double ki, double kp) const;

    // Effective control voltages behind the gate-bias lead-lags, absolute
    double vint_effective(const Vector& x) const;
    double vprop_effective(const Vector& x) const;
    double vint(const Vector& x) const { return parameters_.vcm + x[s_vint]; }

    // State set by the preset switches: every node but the op-amp output, vint
    // and the lags at vcm
    Vector preset(const Vector& x) const;
    // The preset state after t more of hold: the op-amp output approaching vpre
    // with the preset's time constant, vint following it through R4i and the
    // lags following vint
    Vector held(const Vector& x, double vpre, double t) const;

    // Output clamp of the op-amp
    void clamp(Vector& x) const;

    const LoopParameters& parameters() const { return parameters_; }

private:
    Vector derivative(const Vector& x, const std::array<double, input_count>& u) const;
    Propagator compute_propagator(double t) const;

    LoopParameters parameters_;
    Matrix a_;
    Matrix b_;

    // Propagators by their exact step. Most spans between events recur to the
    // bit, so a small direct-mapped table saves over half of the matrix
    // exponentials and changes no result.
    struct Cached {
        double t = -1.0;
        Propagator propagator;
    };
    mutable std::vector<Cached> cache_;
};

}  // namespace lifsynth::model
