#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <string>

namespace lifsynth::model {

namespace {

constexpr double divider_pulse = 0.5e-9;

// The Kv window at v_hi counts from 52 to 572 cycles after the tap is set, so the
// offset edges go in from cycle 200, one every 50 cycles. An added edge follows a
// real one by 2 ns, well inside a ratio-8 period (4 ns at the top of band 15).
constexpr long kv_first_cycle = 200;
constexpr long kv_spacing = 50;
constexpr double kv_extra_after = 2e-9;
constexpr int tap_high = 2;

// Time within [0, h] at which the phase of a tank whose frequency runs through
// fa, fm and fb at 0, h/2 and h has grown by need
double crossing_time(double fa, double fm, double fb, double h, double need)
{
    const double b = (-3.0 * fa + 4.0 * fm - fb) / h;
    const double c = 2.0 * (fa - 2.0 * fm + fb) / (h * h);
    double s = std::clamp(need / fa, 0.0, h);
    for (int i = 0; i < 30; ++i) {
        const double phase = fa * s + 0.5 * b * s * s + c * s * s * s / 3.0;
        const double slope = fa + b * s + c * s * s;
        const double next = std::clamp(s - (phase - need) / slope, 0.0, h);
        if (std::fabs(next - s) < 1e-22)
            return next;
        s = next;
    }
    return s;
}

}  // namespace

Loop::Loop(const LoopParameters& parameters, const LoopOptions& options)
    : parameters_(parameters), options_(options), filter_(parameters), period_(1.0 / parameters.fref)
{
    if (std::abs(options.kv_offset) > kv_offset_limit)
        throw ModelError("a Kv offset of " + std::to_string(options.kv_offset) + " counts is outside +-"
                         + std::to_string(kv_offset_limit));
    controller_.reset(true);
    controller_.reset(false);
    next_rise_ = period_;
    next_fall_ = 1.5 * period_;

    // the reset synchronisers need a few reference edges before a write is taken
    run_cycles(4);
}

double Loop::tank(const Vector& x) const
{
    return parameters_.vco_frequency(controller_.outputs().band, filter_.vint_effective(x), filter_.vprop_effective(x));
}

double Loop::frequency() const { return running_ ? tank(x_) : 0.0; }

bool Loop::vint_at_rail() const
{
    const double v = vint();
    return v < rail_low_share * parameters_.vdd || v > rail_high_share * parameters_.vdd;
}

double Loop::tap() const
{
    switch (controller_.outputs().vpre_sel) {
    case 1:
        return parameters_.v_lo;
    case 2:
        return parameters_.v_hi;
    default:
        return std::isnan(options_.preset) ? parameters_.v_mid : options_.preset;
    }
}

void Loop::pump_currents(double& i_prop, double& i_int) const
{
    const ControlOutputs& out = controller_.outputs();
    const PumpCurrents& prop = parameters_.pump_prop[out.trimp];
    const PumpCurrents& integral = parameters_.pump_int[out.trimi];
    i_prop = (up_ ? prop.up * (1.0 + options_.mismatch_prop) : 0.0) - (down_ ? prop.down : 0.0);
    // the integral pump is wired inverted
    i_int = (down_ ? integral.up * (1.0 + options_.mismatch_int) : 0.0) - (up_ ? integral.down : 0.0);
}

void Loop::detector_up(double t)
{
    up_ = true;
    if (down_)
        reset_at_ = t + parameters_.pfd_reset;
}

void Loop::detector_down(double t)
{
    down_ = true;
    if (up_)
        reset_at_ = t + parameters_.pfd_reset;
}

void Loop::crossing(double t, const Vector& x)
{
    time_ = t;
    x_ = x;
    phase_ = target_;
    crossing_phase_ = target_;
    target_ = never;
    divider_rise_at_ = t + parameters_.div_delay;
    if (extra_after_ >= 0.0) {
        extra_edges_.push_back(divider_rise_at_ + extra_after_);
        extra_after_ = -1.0;
    }
}

bool Loop::advance_linear(double t)
{
    const double span = t - time_;
    const int steps = std::max(1, static_cast<int>(std::ceil(span / options_.max_step)));
    const double h = span / steps;
    const Propagator half = filter_.propagator(0.5 * h);
    double i_prop = 0.0;
    double i_int = 0.0;
    pump_currents(i_prop, i_int);
    const double start = time_;

    for (int k = 0; k < steps; ++k) {
        const Vector xa = x_;
        const Vector xm = half.apply(xa, i_prop, i_int);
        Vector xb = half.apply(xm, i_prop, i_int);
        if (running_) {
            const double fa = tank(xa);
            const double fm = tank(xm);
            const double fb = tank(xb);
            const double step = h / 6.0 * (fa + 4.0 * fm + fb);
            if (phase_ + step >= target_) {
                const double s = crossing_time(fa, fm, fb, h, target_ - phase_);
                Vector xc = filter_.propagator(s).apply(xa, i_prop, i_int);
                filter_.clamp(xc);
                if (up_ || down_)
                    pump_on_time_ += start + k * h + s - time_;
                crossing(start + k * h + s, xc);
                return true;
            }
            phase_ += step;
        }
        filter_.clamp(xb);
        x_ = xb;
    }
    if (up_ || down_)
        pump_on_time_ += span;
    time_ = t;
    return false;
}

bool Loop::advance_held(double t)
{
    const double span = t - time_;
    const LoopParameters& p = parameters_;
    const double vpre = tap();
    const double shortest = std::min({p.preset_tau, p.r4i * p.c4i_total(), p.ki_tau, p.kp_tau});
    const Vector settled = filter_.held(x_, vpre, 1e3 * shortest);
    double moving = 0.0;
    for (int i : {s_opout, s_vint, s_lag_int, s_lag_prop})
        moving = std::max(moving, std::fabs(x_[i] - settled[i]));

    // Settled, the tank runs at one frequency and the crossing is exact.
    if (moving < 1e-12) {
        if (running_) {
            const double f = tank(x_);
            if (phase_ + f * span >= target_) {
                crossing(time_ + (target_ - phase_) / f, x_);
                return true;
            }
            phase_ += f * span;
        }
        time_ = t;
        return false;
    }

    const int steps = std::max(1, static_cast<int>(std::ceil(span / (0.125 * shortest))));
    const double h = span / steps;
    const double start = time_;
    for (int k = 0; k < steps; ++k) {
        const Vector xa = x_;
        const Vector xm = filter_.held(xa, vpre, 0.5 * h);
        const Vector xb = filter_.held(xa, vpre, h);
        if (running_) {
            const double fa = tank(xa);
            const double fm = tank(xm);
            const double fb = tank(xb);
            const double step = h / 6.0 * (fa + 4.0 * fm + fb);
            if (phase_ + step >= target_) {
                const double s = crossing_time(fa, fm, fb, h, target_ - phase_);
                crossing(start + k * h + s, filter_.held(xa, vpre, s));
                return true;
            }
            phase_ += step;
        }
        x_ = xb;
    }
    time_ = t;
    return false;
}

void Loop::advance(double t)
{
    while (t > time_) {
        const bool crossed = controller_.outputs().hold && controller_.outputs().en ? advance_held(t) : advance_linear(t);
        if (crossed)
            return;
    }
}

void Loop::apply_outputs(const ControlOutputs& before)
{
    const ControlOutputs& now = controller_.outputs();
    if (now.en && !before.en)
        vco_start_at_ = time_ + parameters_.vco_start;
    if (!now.en && before.en) {
        running_ = false;
        target_ = never;
        vco_start_at_ = never;
        divider_rise_at_ = never;
    }
    if (now.en && now.hold && (!before.hold || !before.en || now.vpre_sel != before.vpre_sel))
        x_ = filter_.preset(x_);
    if (!now.close) {
        up_ = false;
        down_ = false;
        up_at_ = never;
        down_at_ = never;
        reset_at_ = never;
    }
}

void Loop::inject_divider_edge(double after) { extra_after_ = after; }

void Loop::offset_kv_count()
{
    const ControlOutputs& now = controller_.outputs();
    if (now.en && now.hold && now.vpre_sel == tap_high)
        ++high_tap_cycles_;
    else
        high_tap_cycles_ = 0;
    const long since = high_tap_cycles_ - kv_first_cycle;
    if (since < 0 || since % kv_spacing != 0 || since / kv_spacing >= std::abs(options_.kv_offset))
        return;
    if (options_.kv_offset > 0)
        inject_divider_edge(kv_extra_after);
    else
        ++hidden_edges_;
}

void Loop::align_divider(double t)
{
    const double f = tank(x_);
    const double lead = t - parameters_.div_delay - time_;
    if (divider_rise_at_ < never) {
        // the crossing has passed and its edge is on its way
        divider_rise_at_ = t;
        crossing_phase_ = phase_ + f * lead;
    } else {
        phase_ = target_ - f * lead;
    }
}

void Loop::run_until(double t)
{
    run_until(t, nullptr);
}

void Loop::run_cycles(long count) { run_until(time_ + count * period_); }

bool Loop::run_until(double limit, const std::function<bool()>& done)
{
    for (;;) {
        const double extra = extra_edges_.empty() ? never : extra_edges_.front();
        const double next = std::min({next_rise_, next_fall_, divider_rise_at_, divider_fall_at_, reset_at_,
                                      up_at_, down_at_, vco_start_at_, extra});
        if (next > limit) {
            advance(limit);
            if (time_ >= limit)
                return false;
            continue;
        }
        advance(next);
        if (time_ < next)
            continue;

        if (next == reset_at_) {
            up_ = false;
            down_ = false;
            reset_at_ = never;
        } else if (next == up_at_) {
            up_at_ = never;
            detector_up(next);
        } else if (next == down_at_) {
            down_at_ = never;
            detector_down(next);
        } else if (next == divider_fall_at_) {
            controller_.divider(false);
            divider_fall_at_ = never;
        } else if (next == next_fall_) {
            controller_.reference(false);
            next_fall_ += period_;
        } else if (next == divider_rise_at_ || next == extra) {
            const bool real = next == divider_rise_at_;
            if (real)
                divider_rise_at_ = never;
            else {
                extra_edges_.erase(extra_edges_.begin());
                injected_edge_ = next;
            }
            // a hidden edge still runs the divider but never reaches the logic
            const bool hidden = real && hidden_edges_ > 0;
            if (hidden) {
                --hidden_edges_;
            } else {
                controller_.divider(true);
                divider_fall_at_ = next + divider_pulse;
            }
            if (real) {
                Controller& c = controller_;
                const double ratio = options_.exact_ratio
                                         ? c.loaded_integer()
                                               + (c.loaded_fractional() ? c.loaded_fraction() / two_to_24 : 0.0)
                                         : c.outputs().p;
                if (running_)
                    target_ = crossing_phase_ + ratio;
                if (options_.record_divider)
                    divider_edges.push_back({next, ratio, c.loaded_fractional()});
            }
            if (!hidden && controller_.outputs().close) {
                if (parameters_.pfd_skew > 0.0)
                    down_at_ = next + parameters_.pfd_skew;
                else
                    detector_down(next);
            }
        } else if (next == next_rise_) {
            const ControlOutputs before = controller_.outputs();
            controller_.rail(vint_at_rail());
            controller_.reference(true);
            ++reference_edges_;
            next_rise_ += period_;
            if (before.close) {
                if (parameters_.pfd_skew < 0.0)
                    up_at_ = next - parameters_.pfd_skew;
                else
                    detector_up(next);
            }
            apply_outputs(before);
            if (options_.kv_offset != 0)
                offset_kv_count();
            if (options_.record_cycles)
                cycles.push_back({next, phase_, vint(), vprop(), controller_.outputs().close});
            if (done && done())
                return true;
        } else if (next == vco_start_at_) {
            vco_start_at_ = never;
            running_ = true;
            phase_ = 0.0;
            crossing_phase_ = 0.0;
            target_ = controller_.outputs().p;
        }
    }
}

}  // namespace lifsynth::model
