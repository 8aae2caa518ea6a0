// Event-driven synthesizer loop around the Verilated control logic
#pragma once

#include <cstdint>
#include <functional>
#include <limits>
#include <vector>

#include "controller.hpp"
#include "filter.hpp"
#include "loop_parameters.hpp"

namespace lifsynth::model {

struct LoopOptions {
    // The twin run: the divider takes the exact ratio loaded in the logic, not p
    bool exact_ratio = false;
    // Up-current error of each pump on top of its table, as a fraction
    double mismatch_prop = 0.0;
    double mismatch_int = 0.0;
    // Longest step of the phase integration while the loop filter moves
    double max_step = 0.25e-9;
    bool record_cycles = false;
    bool record_divider = false;
    // Preset in place of the v_mid tap, NaN for the tap
    double preset = std::numeric_limits<double>::quiet_NaN();
    // Divider edges added to (positive) or hidden from (negative) the logic's
    // counter in the Kv window at v_hi, so the span the trim reads moves by this
    int kv_offset = 0;
};

// Largest Kv offset, in counts, that fits the window at one count per 50 cycles
constexpr int kv_offset_limit = 8;

// The rail flag's set points as shares of vdd, those of the railflag cell's
// ladder taps; its 27 mV of hysteresis is left out
constexpr double rail_low_share = 0.26;
constexpr double rail_high_share = 0.74;

// Taken at every rising reference edge
struct CycleSample {
    double time = 0.0;
    double phase = 0.0;
    double vint = 0.0;
    double vprop = 0.0;
    bool closed = false;
};

// Divider edge at the detector and the ratio of the period it starts
struct DividerSample {
    double time = 0.0;
    double ratio = 0.0;
    bool fractional = false;
};

class Loop {
public:
    Loop(const LoopParameters& parameters, const LoopOptions& options = {});

    void write(int address, std::uint32_t value) { controller_.write(address, value); }
    std::uint32_t read(int address) { return controller_.read(address); }
    const ControlOutputs& outputs() const { return controller_.outputs(); }
    Controller& controller() { return controller_; }

    void run_until(double t);
    // Runs until done() holds after a rising reference edge, or until the limit.
    bool run_until(double limit, const std::function<bool()>& done);
    void run_cycles(long cycles);

    double time() const { return time_; }
    double reference_period() const { return period_; }
    double phase() const { return phase_; }
    double frequency() const;
    const Vector& state() const { return x_; }
    double vint() const { return filter_.vint(x_); }
    double vprop() const { return parameters_.vcm + x_[s_vprop]; }
    bool vint_at_rail() const;

    // An extra divider output edge after the next one
    void inject_divider_edge(double after);
    double injected_edge() const { return injected_edge_; }
    // Moves the VCO phase so that the next divider edge reaches the detector at t
    void align_divider(double t);
    // Rising reference edges so far, and pump conduction time
    long reference_edges() const { return reference_edges_; }
    double pump_on_time() const { return pump_on_time_; }

    std::vector<CycleSample> cycles;
    std::vector<DividerSample> divider_edges;

private:
    enum class Event { none, reference_rise, reference_fall, divider_rise, divider_fall, pfd_reset, vco_start };

    static constexpr double never = std::numeric_limits<double>::infinity();

    void advance(double t);
    bool advance_linear(double t);
    bool advance_held(double t);
    double tank(const Vector& x) const;
    void crossing(double t, const Vector& x);
    void apply_outputs(const ControlOutputs& before);
    void offset_kv_count();
    double tap() const;
    void pump_currents(double& i_prop, double& i_int) const;
    void detector_up(double t);
    void detector_down(double t);

    LoopParameters parameters_;
    LoopOptions options_;
    Filter filter_;
    Controller controller_;

    double period_;
    double time_ = 0.0;
    Vector x_{};
    long reference_edges_ = 0;

    // VCO and divider
    bool running_ = false;
    double phase_ = 0.0;
    double target_ = never;
    double crossing_phase_ = 0.0;
    double vco_start_at_ = never;
    double divider_rise_at_ = never;
    double divider_fall_at_ = never;
    std::vector<double> extra_edges_;
    double extra_after_ = -1.0;
    double injected_edge_ = -1.0;

    // detector, whose up or dn output is held back by the skew
    bool up_ = false;
    bool down_ = false;
    double up_at_ = never;
    double down_at_ = never;
    double reset_at_ = never;
    double pump_on_time_ = 0.0;

    double next_rise_ = 0.0;
    double next_fall_ = 0.0;

    // Kv offset
    long high_tap_cycles_ = 0;
    int hidden_edges_ = 0;
};

}  // namespace lifsynth::model
