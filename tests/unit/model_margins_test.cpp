#include <cmath>
#include <complex>
#include <vector>

#include "analysis.hpp"
#include "check.hpp"
#include "figures.hpp"

using namespace lifsynth::model;

namespace {

LoopParameters nominal() { return LoopParameters::read(test::cases() + "/model_nominal.params"); }

// the architecture's loop values at tt, band centre, trim mid
ArchitectureLoop plan()
{
    ArchitectureLoop loop{};
    loop.icp_prop = 320e-6;
    loop.icp_int = 40e-6;
    loop.kp = 30e6;
    loop.ki = 65e6;
    loop.ratio = 1842.0 / 104.0;
    loop.rp = 12e3;
    loop.cp = 2.0e-12;
    loop.r4p = 40e3;
    loop.c4p = 0.7e-12;
    loop.ci = 29e-12;
    loop.r4i = 15e3;
    loop.c4i = 3.0e-12;
    loop.opamp_ugf = 30e6;
    loop.delay = 0.5 / 104e6 + 0.5e-9;
    return loop;
}

// The state equation with its extra nodes made negligible: vcmp and vcm held
// by large capacitors and small resistors, a near-ideal op-amp, no lags.
LoopParameters plan_as_state_equation()
{
    LoopParameters p = nominal();
    p.rp = 12e3;
    p.cvar_prop = 0.4e-12;
    p.c_iprop = 1e-18;
    p.rv = 1e-3;
    p.r_buffer = 1e-3;
    p.c_vcmp = 1e-6;
    p.c_vcm = 1e-6;
    p.c_iint = 1e-18;
    p.opamp_gain = 1e8;
    p.opamp_ugf = 30e6;
    p.ki_hf_ratio = 1.0;
    p.kp_hf_ratio = 1.0;
    p.div_delay = 0.5e-9;
    return p;
}

OperatingPoint plan_point()
{
    OperatingPoint point;
    point.ratio = 1842.0 / 104.0;
    point.ki = 65e6;
    point.kp = 30e6;
    point.icp_prop = 320e-6;
    point.icp_int = 40e-6;
    return point;
}

}  // namespace

test::Register hand("model margins: proportional path alone, by hand", [](test::Checker& check) {
    // G = Icp Kp Rp / (N s), so fc = Icp Kp Rp / (2 pi N) and PM = 90 - 360 fc delay
    ArchitectureLoop loop{};
    loop.icp_prop = 100e-6;
    loop.kp = 100e6;
    loop.ratio = 10.0;
    loop.rp = 10e3;
    loop.ci = 1.0;
    loop.opamp_ugf = 1e9;
    loop.delay = 10e-9;
    const Margins result = margins(loop);
    const double fc = 100e-6 * 100e6 * 10e3 / (2.0 * M_PI * 10.0);
    check(result.found, "crossover found");
    check.near(result.bandwidth / fc, 1.0, 1e-4, "fc against Icp Kp Rp / (2 pi N)");
    check.near(result.phase_margin, 90.0 - 360.0 * fc * 10e-9, 0.01, "PM against 90 - 360 fc delay");
});

test::Register plan_values("model margins: the architecture's loop values", [](test::Checker& check) {
    const Margins result = margins(plan());
    check.near(result.bandwidth / 1e6, 1.005, 0.01, "fc of the plan's values");
    check.near(result.phase_margin, 59.5, 0.5, "PM of the plan's values");

    // twice the proportional current is a different loop
    ArchitectureLoop doubled = plan();
    doubled.icp_prop *= 2.0;
    check(margins(doubled).bandwidth > 1.6e6, "doubling Icp_p raises fc well past 1.6 MHz");
});

test::Register state_equation("model margins: state equation against the closed form", [](test::Checker& check) {
    const LoopParameters p = plan_as_state_equation();
    const Filter filter(p);
    const LoopGain gain(filter, plan_point());
    ArchitectureLoop closed = plan();
    closed.delay = gain.delay();
    for (double f : {100e3, 1e6, 5e6}) {
        const std::complex<double> a = gain.at(f);
        const std::complex<double> b = closed.at(f);
        check.near(std::abs(a) / std::abs(b), 1.0, 0.005, "|G| at " + std::to_string(f));
        check.near(std::arg(a / b) * 180.0 / M_PI, 0.0, 0.3, "phase of G at " + std::to_string(f));
    }
    const Margins a = margins(gain);
    const Margins b = margins(closed);
    check.near(a.bandwidth / b.bandwidth, 1.0, 0.003, "fc");
    check.near(a.phase_margin, b.phase_margin, 0.3, "PM");
});

test::Register inverted_pump("model margins: the integral pump's sign", [](test::Checker& check) {
    // with the integral pump's current into iint counted the wrong way round the
    // integrator would subtract, and the loop would have no low-frequency gain
    const LoopParameters p = plan_as_state_equation();
    const Filter filter(p);
    const std::complex<double> s(0.0, 2.0 * M_PI * 10e3);
    const std::complex<double> into_iint = LoopGain(filter, plan_point()).tank(in_int, 10e3) * s;
    check.near(into_iint.real(), -65e6 / 29e-12, 0.02 * 65e6 / 29e-12,
               "charge into iint lowers the tank frequency by Ki / Ci");
    check(std::fabs(into_iint.imag()) < 0.05 * std::fabs(into_iint.real()), "an integrator at 10 kHz");
    OperatingPoint point = plan_point();
    const double low = std::abs(LoopGain(filter, point).at(10e3));
    point.icp_int = 0.0;
    check(low > 5.0 * std::abs(LoopGain(filter, point).at(10e3)), "the integral path dominates at 10 kHz");
});

test::Register worst_channel("model margins: extremes in both orders", [](test::Checker& check) {
    auto result = [](double f, double fc, double pm) {
        ChannelResult r;
        r.frequency = f;
        r.calibration.done = true;
        r.margins.found = true;
        r.margins.bandwidth = fc;
        r.margins.phase_margin = pm;
        return r;
    };
    const std::vector<ChannelResult> forward = {result(1805e6, 0.9e6, 60.0), result(1880e6, 1.1e6, 52.0)};
    const std::vector<ChannelResult> backward = {forward[1], forward[0]};
    for (const auto& list : {forward, backward}) {
        const Extremes worst = extremes(list);
        check.near(worst.bandwidth_low.value, 0.9e6, 1.0, "lowest fc");
        check.near(worst.bandwidth_low.channel, 1805e6, 1.0, "its channel");
        check.near(worst.bandwidth_high.value, 1.1e6, 1.0, "highest fc");
        check.near(worst.bandwidth_high.channel, 1880e6, 1.0, "its channel");
        check.near(worst.phase_margin_low.value, 52.0, 1e-9, "lowest PM");
        check.near(worst.phase_margin_low.channel, 1880e6, 1.0, "its channel");
        check.equal(worst.failures, 0, "failures");
    }
    std::vector<ChannelResult> failed = forward;
    failed.push_back(result(1842e6, 0.5e6, 20.0));
    failed.back().calibration.done = false;
    const Extremes worst = extremes(failed);
    check.equal(worst.failures, 1, "a channel that did not calibrate counts as a failure");
    check.near(worst.bandwidth_low.value, 0.9e6, 1.0, "and gives no margins");
});

test::Register ki_bump("model margins: a Ki bump at one channel is reported there", [](test::Checker& check) {
    LoopParameters bumped = nominal();
    // band 8 runs through 1840.0 MHz at v_mid, the seventh point of its table
    TuningCurve& curve = bumped.tuning[8];
    for (std::size_t i = 0; i < curve.vint.size(); ++i)
        if (std::fabs(curve.vint[i] - 0.6) < 1e-9)
            curve.slope[i] *= 1.6;
    const std::vector<double> channels = {1830.0e6, 1835.0e6, 1840.0e6, 1845.0e6, 1850.0e6};
    const std::vector<ChannelResult> plain = sweep_channels(nominal(), channels, false);
    const std::vector<ChannelResult> results = sweep_channels(bumped, channels, false);
    const Extremes worst = extremes(results);
    check.equal(worst.failures, 0, "every channel calibrated");
    check.near(worst.phase_margin_low.channel, 1840.0e6, 1.0, "lowest PM at the bump");
    check.equal(results[2].calibration.band, 8, "the bump's channel is in band 8");
    check(results[2].margins.bandwidth > plain[2].margins.bandwidth, "the bump raises fc");
    check(results[2].margins.phase_margin < plain[2].margins.phase_margin - 3.0, "and costs over 3 degrees of PM");

    // The trim moves by up to two codes from channel to channel with the Kv count's
    // own quantization, more than the bump's 1.3% in fc, so we look for the bump as
    // the largest rise of fc against the same sweep without it.
    std::size_t largest = 0;
    for (std::size_t i = 0; i < results.size(); ++i) {
        check.equal(results[i].calibration.trim, plain[i].calibration.trim, "the bump leaves every trim alone");
        if (results[i].margins.bandwidth - plain[i].margins.bandwidth
            > results[largest].margins.bandwidth - plain[largest].margins.bandwidth)
            largest = i;
    }
    check.near(results[largest].frequency, 1840.0e6, 1.0, "largest rise of fc at the bump");
});
