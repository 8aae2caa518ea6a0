#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <initializer_list>

namespace lifsynth::model {

namespace {

constexpr int cache_bits = 8;

// A time constant within 1 ppm of another would divide the closed form of the
// held state by almost zero, so it is moved 10 ppm away from it.
double apart(double tau, std::initializer_list<double> others)
{
    for (std::size_t pass = 0; pass <= others.size(); ++pass) {
        bool close = false;
        for (double other : others)
            close = close || std::fabs(tau - other) < 1e-6 * other;
        if (!close)
            break;
        tau *= 1.0 + 1e-5;
    }
    return tau;
}

}  // namespace

Vector Propagator::apply(const Vector& x, double i_prop, double i_int) const
{
    Vector result{};
    for (int i = 0; i < state_count; ++i) {
        double sum = g(i, 0) * i_prop + g(i, 1) * i_int;
        for (int j = 0; j < state_count; ++j)
            sum += e(i, j) * x[j];
        result[i] = sum;
    }
    return result;
}

Filter::Filter(const LoopParameters& parameters) : parameters_(parameters), a_(state_count, state_count),
                                                   b_(state_count, input_count), cache_(std::size_t{1} << cache_bits)
{
    for (int j = 0; j < state_count; ++j) {
        Vector x{};
        x[j] = 1.0;
        const Vector column = derivative(x, {});
        for (int i = 0; i < state_count; ++i)
            a_(i, j) = column[i];
    }
    for (int k = 0; k < input_count; ++k) {
        std::array<double, input_count> u{};
        u[k] = 1.0;
        const Vector column = derivative({}, u);
        for (int i = 0; i < state_count; ++i)
            b_(i, k) = column[i];
    }
}

Vector Filter::derivative(const Vector& x, const std::array<double, input_count>& u) const
{
    const LoopParameters& p = parameters_;
    Vector d{};

    // currents through the resistors, with their noise sources in parallel
    const double i_rp = (x[s_iprop] - x[s_vcmp]) / p.rp - u[in_rp];
    const double i_r4p = (x[s_iprop] - x[s_vprop]) / p.r4p - u[in_r4p];
    const double i_rv = (x[s_vcmp] - x[s_vcm]) / p.rv - u[in_rv];
    const double i_buffer = (x[s_vcm] - u[in_buffer]) / p.r_buffer;
    const double i_rref = (x[s_vcm] - x[s_vref]) / p.r_ref - u[in_rref];
    const double i_r4i = (x[s_opout] - x[s_vint]) / p.r4i - u[in_r4i];

    // iprop and vcmp share Cp, so their mass matrix is solved together
    const double f_iprop = u[in_prop] - i_rp - i_r4p;
    const double f_vcmp = i_rp - i_rv;
    const double m11 = p.c_iprop + p.cp;
    const double m22 = p.c_vcmp + p.cp;
    const double m12 = -p.cp;
    const double det = m11 * m22 - m12 * m12;
    d[s_iprop] = (m22 * f_iprop - m12 * f_vcmp) / det;
    d[s_vcmp] = (m11 * f_vcmp - m12 * f_iprop) / det;

    d[s_vcm] = (i_rv - i_buffer - i_rref) / p.c_vcm;
    d[s_vprop] = i_r4p / p.c4p_total();
    d[s_vref] = i_rref / p.c_ref;

    // op-amp with one pole, gain A0 and unity-gain frequency ugf
    const double tau = p.opamp_gain / (2.0 * M_PI * p.opamp_ugf);
    d[s_opout] = (-x[s_opout] + p.opamp_gain * (x[s_vref] + u[in_opamp] - x[s_iint])) / tau;
    d[s_iint] = (u[in_int] + p.ci * d[s_opout]) / (p.c_iint + p.ci);
    d[s_vint] = i_r4i / p.c4i_total();

    d[s_lag_int] = (x[s_vint] - x[s_lag_int]) / p.ki_tau;
    d[s_lag_prop] = (x[s_vprop] - x[s_lag_prop]) / p.kp_tau;
    return d;
}

std::vector<double> Filter::input(Input which) const
{
    std::vector<double> column(state_count);
    for (int i = 0; i < state_count; ++i)
        column[i] = b_(i, which);
    return column;
}

Propagator Filter::propagator(double t) const
{
    std::uint64_t bits = 0;
    std::memcpy(&bits, &t, sizeof bits);
    Cached& entry = cache_[(bits * 0x9e3779b97f4a7c15ull) >> (64 - cache_bits)];
    if (entry.t != t) {
        entry.propagator = compute_propagator(t);
        entry.t = t;
    }
    return entry.propagator;
}

Propagator Filter::compute_propagator(double t) const
{
    // e^([[A, B], [0, 0]] t) holds e^(At) and the integral of e^(As) B
    const int n = state_count;
    Matrix augmented(n + 2, n + 2);
    for (int i = 0; i < n; ++i) {
        for (int j = 0; j < n; ++j)
            augmented(i, j) = a_(i, j) * t;
        augmented(i, n) = b_(i, in_prop) * t;
        augmented(i, n + 1) = b_(i, in_int) * t;
    }
    const Matrix full = exponential(augmented);
    Propagator result{Matrix(n, n), Matrix(n, 2)};
    for (int i = 0; i < n; ++i) {
        for (int j = 0; j < n; ++j)
            result.e(i, j) = full(i, j);
        result.g(i, 0) = full(i, n);
        result.g(i, 1) = full(i, n + 1);
    }
    return result;
}

std::vector<double> Filter::frequency_row(double ki, double kp) const
{
    std::vector<double> row(state_count, 0.0);
    row[s_vint] = ki * parameters_.ki_hf_ratio;
    row[s_lag_int] = ki * (1.0 - parameters_.ki_hf_ratio);
    row[s_vprop] = kp * parameters_.kp_hf_ratio;
    row[s_lag_prop] = kp * (1.0 - parameters_.kp_hf_ratio);
    return row;
}

double Filter::vint_effective(const Vector& x) const
{
    const double r = parameters_.ki_hf_ratio;
    return parameters_.vcm + r * x[s_vint] + (1.0 - r) * x[s_lag_int];
}

double Filter::vprop_effective(const Vector& x) const
{
    const double r = parameters_.kp_hf_ratio;
    return parameters_.vcm + r * x[s_vprop] + (1.0 - r) * x[s_lag_prop];
}

Vector Filter::preset(const Vector& x) const
{
    Vector held{};
    for (int i : {s_opout, s_vint, s_lag_int, s_lag_prop})
        held[i] = x[i];
    return held;
}

Vector Filter::held(const Vector& x, double vpre, double t) const
{
    const LoopParameters& p = parameters_;
    const double tap = std::clamp(vpre - p.vcm, p.vint_min - p.vcm, p.vint_max - p.vcm);
    const double tau_vint = p.r4i * p.c4i_total();
    const double tau_lag = apart(p.ki_tau, {tau_vint});
    const double tau_out = apart(p.preset_tau, {tau_vint, tau_lag});
    const double e_out = std::exp(-t / tau_out);
    const double e_vint = std::exp(-t / tau_vint);
    const double e_lag = std::exp(-t / tau_lag);

    // distance from the tap: the output's own pole, vint's after R4i-C4i, the
    // lag's after that
    const double out = x[s_opout] - tap;
    const double vint_out = out * tau_out / (tau_out - tau_vint);
    const double vint_own = x[s_vint] - tap - vint_out;
    const double lag_out = vint_out * tau_out / (tau_out - tau_lag);
    const double lag_vint = vint_own * tau_vint / (tau_vint - tau_lag);
    const double lag_own = x[s_lag_int] - tap - lag_out - lag_vint;

    Vector result = x;
    result[s_opout] = tap + out * e_out;
    result[s_vint] = tap + vint_out * e_out + vint_own * e_vint;
    result[s_lag_int] = tap + lag_out * e_out + lag_vint * e_vint + lag_own * e_lag;
    result[s_lag_prop] = x[s_lag_prop] * std::exp(-t / p.kp_tau);
    return result;
}

void Filter::clamp(Vector& x) const
{
    // The pump outputs have no compliance beyond a drain saturation voltage of
    // each rail, so the current stops rather than drive the node past it.
    const double margin = 0.15;
    x[s_iprop] = std::clamp(x[s_iprop], margin - parameters_.vcm, parameters_.vdd - margin - parameters_.vcm);
    x[s_iint] = std::clamp(x[s_iint], margin - parameters_.vcm, parameters_.vdd - margin - parameters_.vcm);

    const double low = parameters_.vint_min - parameters_.vcm;
    const double high = parameters_.vint_max - parameters_.vcm;
    const double held = std::clamp(x[s_opout], low, high);
    if (held == x[s_opout])
        return;

    // The pump charge stays on Ci while the output sits at its rail, so iint
    // gives back the step that the free op-amp would have taken.
    const LoopParameters& p = parameters_;
    x[s_iint] -= p.ci / (p.ci + p.c_iint) * (x[s_opout] - held);
    x[s_opout] = held;
}

}  // namespace lifsynth::model
