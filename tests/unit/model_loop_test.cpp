#include <cmath>
#include <utility>
#include <vector>

#include "check.hpp"
#include "figures.hpp"
#include "loop.hpp"
#include "scenario.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

// per-cycle samples of a tank whose frequency decays towards target
std::vector<CycleSample> decaying(double target, double step, double tau, double period, int count)
{
    std::vector<CycleSample> cycles;
    double phase = 0.0;
    for (int k = 0; k < count; ++k) {
        const double t = k * period;
        cycles.push_back({t, phase, 0.0, 0.0, true});
        // exact phase over one period of target + step e^(-t/tau)
        phase += target * period + step * tau * (std::exp(-t / tau) - std::exp(-(t + period) / tau));
    }
    return cycles;
}

}  // namespace

test::Register channels("model loop: channel ratios", [](test::Checker& check) {
    const Channel c = channel_of(1842.0e6, 104e6);
    check.equal(c.integer, 17, "INT of 1842.0 MHz");
    check.equal(c.fraction, 11937634, "FRAC of 1842.0 MHz");
    const Channel integer = channel_of(1872.0e6, 104e6);
    check.equal(integer.integer, 18, "INT of 1872.0 MHz");
    check.equal(integer.fraction, 0, "FRAC of 1872.0 MHz");
    const std::vector<double> all = band_channels();
    check.equal(static_cast<long long>(all.size()), 376, "channels on the grid");
    check.near(all.back(), 1880.0e6, 1.0, "last channel");
});

test::Register settling("model loop: settling within 1 kHz", [](test::Checker& check) {
    const double period = 1.0 / 104e6;
    const double tau = 2e-6;
    // the mean over a cycle falls to 1 kHz at tau ln(step / 1 kHz), within a cycle
    for (double step : {10e6, -10e6}) {
        const std::vector<CycleSample> cycles = decaying(1842e6, step, tau, period, 5000);
        const double from = settled_from(cycles, 0.0, 1842e6, 1e3);
        check.near(from, tau * std::log(10e6 / 1e3), 1.5 * period, "settled from, step " + std::to_string(step));
        const double looser = settled_from(cycles, 0.0, 1842e6, 2e3);
        check.near(from - looser, tau * std::log(2.0), 1.5 * period, "a tolerance twice as wide");
    }
    const std::vector<CycleSample> short_run = decaying(1842e6, 10e6, tau, period, 1000);
    check(settled_from(short_run, 0.0, 1842e6, 1e3) < 0.0, "a run that ends outside never settled");
});

test::Register held_divider("model loop: divider period with the loop held", [](test::Checker& check) {
    const LoopParameters p = nominal();
    LoopOptions options;
    options.record_divider = true;
    Loop loop(p, options);
    // band 8, en and hold forced, v_mid tap
    loop.write(reg::force, reg::force_band(8) | (1u << 12) | (1u << 14) | (1u << 17));
    loop.run_until(4e-6);
    const std::vector<DividerSample>& edges = loop.divider_edges;
    check(edges.size() > 100, "the divider runs");
    const std::size_t n = edges.size();
    const double period = (edges[n - 1].time - edges[n - 101].time) / 100.0;
    const double expected = 8.0 / p.tuning[8].at(p.v_mid);
    check.near(period / expected, 1.0, 1e-9, "period of ratio 8 at band 8 and v_mid");
    check.near(edges[n - 1].ratio, 8.0, 0.0, "calibration ratio");
});

test::Register rail_flag("model loop: rail flag below 0.26 vdd and above 0.74 vdd", [](test::Checker& check) {
    const LoopParameters p = nominal();
    // unequal distances from both ends, inside and outside the margin
    for (const auto& [preset, flagged] : std::vector<std::pair<double, bool>>{
             {0.30, true}, {0.33, false}, {0.6, false}, {0.87, false}, {0.90, true}}) {
        LoopOptions options;
        options.preset = preset;
        Loop loop(p, options);
        loop.write(reg::force, reg::force_band(8) | (1u << 12) | (1u << 14) | (1u << 17));
        loop.run_until(4e-6);
        check.near(loop.vint(), preset, 1e-6, "vint held at " + std::to_string(preset));
        check(loop.vint_at_rail() == flagged, "flag at " + std::to_string(preset) + " V");
    }
});

test::Register closed_lock("model loop: cold start locks on its channel", [](test::Checker& check) {
    const LoopParameters p = nominal();
    const Settling run = cold_start(p, 1842.0e6, 1e3);
    check(run.calibrated, "calibrated");
    check.near(run.lock * 1e6, 44.2, 0.1, "locked after the settle wait, as the control note gives");
    check(run.settle > 30e-6 && run.settle < run.lock, "the twin settled within 1 kHz before locked");
});

test::Register spectrum("model loop: tone and spectrum of a sampled phase", [](test::Checker& check) {
    const double rate = 104e6;
    std::vector<double> phase(16384);
    for (std::size_t k = 0; k < phase.size(); ++k)
        phase[k] = 1e-3 * std::sin(2.0 * M_PI * 1.3e6 * k / rate);
    check.near(tone_amplitude(phase, rate, 1.3e6), 1e-3, 1e-5, "amplitude of a 1 mrad tone");
    check(tone_amplitude(phase, rate, 5e6) < 1e-5, "nothing at another frequency");

    // white phase of variance s2 has the one-sided density 2 s2 / rate
    std::vector<double> white(16384);
    unsigned state = 12345;
    double variance = 0.0;
    for (double& value : white) {
        state = state * 1103515245u + 12345u;
        value = ((state >> 8) / 16777216.0 - 0.5) * 1e-3;
        variance += value * value;
    }
    variance /= white.size();
    std::vector<double> f, density;
    phase_spectrum(white, rate, 4096, f, density);
    double total = 0.0;
    for (double d : density)
        total += d * rate / 4096;
    check.near(total / variance, 1.0, 0.05, "integral of the density against the variance");
    check.near(integrate({1e3, 1e6}, {1.0 / 1e6, 1.0 / 1e12}, 1e3, 1e6), 1.0 / 1e3 - 1.0 / 1e6, 1e-9,
               "1/f^2 integrates to 1/a - 1/b");
});

namespace {

// mean of div less ref at the detector's pins over 256 reference edges of an
// integer-mode cold start, the last edge left out because its div edge may come
// after the run
double static_offset(const LoopParameters& parameters)
{
    LoopOptions options;
    options.record_cycles = true;
    options.record_divider = true;
    Loop loop(parameters, options);
    program(loop, channel_of(1872.0e6, parameters.fref), false);
    loop.run_until(70e-6);
    const std::vector<CycleSample>& cycles = loop.cycles;
    const std::vector<DividerSample>& edges = loop.divider_edges;
    double sum = 0.0;
    int count = 0;
    for (std::size_t k = cycles.size() - 257; k + 1 < cycles.size(); ++k) {
        double nearest = 1.0;
        for (const DividerSample& edge : edges)
            if (std::fabs(edge.time - cycles[k].time) < std::fabs(nearest))
                nearest = edge.time - cycles[k].time;
        sum += nearest;
        ++count;
    }
    return sum / count;
}

}  // namespace

test::Register detector_skew("model loop: detector skew moves the locked offset", [](test::Checker& check) {
    LoopParameters p = nominal();
    const double aligned = static_offset(p);
    check(std::fabs(aligned) < 20e-12, "an ideal detector locks within 20 ps");
    // The pumps balance at the detector's outputs, so a dn that fires 30 ps late
    // makes div lead ref by 30 ps at the pins, and an up that fires late the reverse.
    for (double skew : {30e-12, -30e-12}) {
        p.pfd_skew = skew;
        check.near((static_offset(p) - aligned) * 1e12, -skew * 1e12, 0.5,
                   "offset change for a skew of " + std::to_string(skew * 1e12) + " ps");
    }
});
