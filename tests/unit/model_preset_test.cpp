#include <cmath>
#include <cstdint>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "filter.hpp"
#include "loop.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

// band 8 with en and hold forced at one tap
std::uint32_t held_at(int tap)
{
    return reg::force_band(8) | (1u << 12) | (1u << 14) | (static_cast<std::uint32_t>(tap) << 15) | (1u << 17);
}

double tap_voltage(const LoopParameters& p, int tap) { return tap == 1 ? p.v_lo : tap == 2 ? p.v_hi : p.v_mid; }

// Settles the loop at one tap, then moves it to another and returns the time of
// the reference edge at which the new tap is set
double switch_tap(Loop& loop, int from, int to)
{
    loop.write(reg::force, held_at(from));
    loop.run_until(4e-6);
    loop.write(reg::force, held_at(to));
    loop.run_until(loop.time() + 1e-6, [&] { return loop.outputs().vpre_sel == to; });
    return loop.time();
}

std::string step_name(int from, int to) { return "tap " + std::to_string(from) + " to " + std::to_string(to); }

}  // namespace

test::Register output_pole("model preset: the op-amp output and vint after a change of tap", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const double tau_out = p.preset_tau;
    const double tau_vint = p.r4i * p.c4i_total();
    for (const auto& [from, to] : std::vector<std::pair<int, int>>{{1, 2}, {2, 1}}) {
        Loop loop(p);
        const double start = switch_tap(loop, from, to);
        check(loop.outputs().vpre_sel == to, step_name(from, to) + " was set");
        const double target = tap_voltage(p, to);
        const double step = tap_voltage(p, from) - target;

        // both poles from rest at the old tap
        auto vint_expected = [&](double t) {
            return target + step * (tau_out * std::exp(-t / tau_out) - tau_vint * std::exp(-t / tau_vint))
                                / (tau_out - tau_vint);
        };

        loop.run_until(start + 20e-9);
        check.near((loop.vint() - target) / step, (vint_expected(20e-9) - target) / step, 1e-6,
                   step_name(from, to) + ", vint's share of the step at 20 ns");
        loop.run_until(start + tau_out);
        const double out = p.vcm + loop.state()[s_opout];
        check.near((out - target) / step, std::exp(-1.0), 1e-6,
                   step_name(from, to) + ", the output's share of the step at preset_tau_s");
        loop.run_until(start + 90e-9);
        check.near((loop.vint() - target) / step, (vint_expected(90e-9) - target) / step, 1e-6,
                   step_name(from, to) + ", vint's share of the step at 90 ns");
        loop.run_until(start + 2e-6);
        check.near(loop.vint(), target, 1e-9, step_name(from, to) + ", vint settled at the tap");
    }
});

test::Register equal_poles("model preset: equal time constants", [](test::Checker& check) {
    LoopParameters p = nominal();
    const double tau = p.r4i * p.c4i_total();
    p.preset_tau = tau;
    p.ki_tau = tau;
    Loop loop(p);
    const double start = switch_tap(loop, 1, 2);
    const double step = p.v_lo - p.v_hi;
    for (double t : {20e-9, 45e-9, 150e-9}) {
        loop.run_until(start + t);
        const double x = t / tau;
        const double vint = (loop.vint() - p.v_hi) / step;
        const double lag = (p.vcm + loop.state()[s_lag_int] - p.v_hi) / step;
        check(std::isfinite(vint) && std::isfinite(lag), "finite at " + std::to_string(t * 1e9) + " ns");
        check.near(vint, (1.0 + x) * std::exp(-x), 1e-4, "vint, a double pole, at " + std::to_string(t * 1e9) + " ns");
        check.near(lag, (1.0 + x + 0.5 * x * x) * std::exp(-x), 1e-4,
                   "Ki's lag, a triple pole, at " + std::to_string(t * 1e9) + " ns");
    }
});

test::Register hold_start("model preset: hold starts from the output it finds", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const Filter filter(p);
    Vector x{};
    x[s_iprop] = 0.05;
    x[s_vprop] = 0.04;
    x[s_iint] = 0.03;
    x[s_opout] = 0.2;
    x[s_vint] = 0.1;
    x[s_lag_int] = 0.08;
    x[s_lag_prop] = 0.02;
    const Vector start = filter.preset(x);
    for (int i = 0; i < state_count; ++i) {
        const bool kept = i == s_opout || i == s_vint || i == s_lag_int || i == s_lag_prop;
        check.near(start[i], kept ? x[i] : 0.0, 0.0, "state " + std::to_string(i) + " at the start of hold");
    }
    const Vector now = filter.held(start, p.v_lo, 0.0);
    for (int i = 0; i < state_count; ++i)
        check.near(now[i], start[i], 1e-12, "state " + std::to_string(i) + " after no time");

    const double tap = p.v_lo - p.vcm;
    const Vector later = filter.held(start, p.v_lo, p.preset_tau);
    check.near((later[s_opout] - tap) / (0.2 - tap), std::exp(-1.0), 1e-9, "output from 0.2 V over vcm");

    // the op-amp output clamp holds a tap beyond it
    const Vector high = filter.held(start, p.vdd, 100.0 * p.preset_tau);
    check.near(p.vcm + high[s_opout], p.vint_max, 1e-12, "output clamped at vint_max");
    const Vector low = filter.held(start, 0.0, 100.0 * p.preset_tau);
    check.near(p.vcm + low[s_opout], p.vint_min, 1e-12, "output clamped at vint_min");
});
