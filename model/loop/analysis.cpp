#include "analysis.hpp"

#include <cmath>
#include <limits>

namespace lifsynth::model {

namespace {

constexpr double boltzmann = 1.380649e-23;
// harmonics of the pump's window summed one by one
constexpr int harmonics = 512;
using complex = std::complex<double>;

// phase of G without wrapping: the delay and 1/s are taken apart from the filter
double open_loop_phase(complex filter_part, double f, double delay)
{
    return std::arg(filter_part) - M_PI / 2.0 - 2.0 * M_PI * f * delay;
}

}  // namespace

OperatingPoint operating_point(const LoopParameters& parameters, int band, int trim, double ratio)
{
    OperatingPoint point;
    point.band = band;
    point.trim = trim;
    point.ratio = ratio;
    const double target = ratio * parameters.fref;
    point.vint = parameters.curve(band).solve(target);
    const double slope_at = std::isnan(point.vint) ? parameters.v_mid : point.vint;
    point.ki = parameters.ki(band, slope_at);
    point.kp = parameters.kp_of(band);
    const PumpCurrents& prop = parameters.pump_prop.at(trim);
    const PumpCurrents& integral = parameters.pump_int.at(trim);
    point.icp_prop = 0.5 * (prop.up + prop.down);
    point.icp_int = 0.5 * (integral.up + integral.down);
    return point;
}

LoopGain::LoopGain(const Filter& filter, const OperatingPoint& point)
    : filter_(filter), point_(point), row_(filter.frequency_row(point.ki, point.kp)),
      delay_(0.5 / filter.parameters().fref + filter.parameters().div_delay)
{
}

complex LoopGain::tank(Input which, double f) const
{
    return transfer(filter_.a(), filter_.input(which), row_, complex(0.0, 2.0 * M_PI * f));
}

// The integral pump is wired inverted: a leading reference draws current out of iint.
complex LoopGain::at(double f) const
{
    const complex s(0.0, 2.0 * M_PI * f);
    const complex forward = point_.icp_prop * tank(in_prop, f) - point_.icp_int * tank(in_int, f);
    return std::exp(-s * delay_) * forward / (point_.ratio * s);
}

template <typename Gain>
Margins margins_of(const Gain& gain, double delay)
{
    Margins result;
    const double lowest = 1e3;
    const int per_decade = 50;
    double previous_f = lowest;
    double previous = std::abs(gain.at(lowest));
    if (!(previous > 1.0))
        return result;
    for (int i = 1; i <= 6 * per_decade; ++i) {
        const double f = lowest * std::pow(10.0, static_cast<double>(i) / per_decade);
        const double magnitude = std::abs(gain.at(f));
        if (magnitude < 1.0) {
            double low = previous_f;
            double high = f;
            for (int k = 0; k < 60; ++k) {
                const double middle = std::sqrt(low * high);
                if (std::abs(gain.at(middle)) > 1.0)
                    low = middle;
                else
                    high = middle;
            }
            result.bandwidth = std::sqrt(low * high);
            const complex s(0.0, 2.0 * M_PI * result.bandwidth);
            const complex filter_part = gain.at(result.bandwidth) * s * std::exp(s * delay);
            result.phase_margin = 180.0 + open_loop_phase(filter_part, result.bandwidth, delay) * 180.0 / M_PI;
            result.found = true;
            return result;
        }
        previous_f = f;
        previous = magnitude;
    }
    return result;
}

Margins margins(const LoopGain& gain) { return margins_of(gain, gain.delay()); }

complex ArchitectureLoop::at(double f) const
{
    const complex s(0.0, 2.0 * M_PI * f);
    const complex zp = rp / (1.0 + s * (rp * cp + rp * c4p + r4p * c4p) + s * s * rp * cp * r4p * c4p);
    const complex zi = 1.0 / (s * ci * (1.0 + s / (2.0 * M_PI * opamp_ugf)) * (1.0 + s * r4i * c4i));
    return std::exp(-s * delay) * (icp_prop * kp * zp + icp_int * ki * zi) / (ratio * s);
}

Margins margins(const ArchitectureLoop& loop) { return margins_of(loop, loop.delay); }

double RandomJitter::total() const
{
    return std::sqrt(vco * vco + pump_prop * pump_prop + pump_int * pump_int + resistors * resistors
                     + opamp_buffer * opamp_buffer + edges * edges);
}

double integrate(const std::vector<double>& frequency, const std::vector<double>& density, double low, double high)
{
    double sum = 0.0;
    for (std::size_t i = 1; i < frequency.size(); ++i) {
        const double a = std::max(low, frequency[i - 1]);
        const double b = std::min(high, frequency[i]);
        if (b <= a)
            continue;
        // linear in log-log between the two points
        const double f0 = frequency[i - 1];
        const double f1 = frequency[i];
        const double d0 = std::max(density[i - 1], 1e-300);
        const double d1 = std::max(density[i], 1e-300);
        const double exponent = std::log(d1 / d0) / std::log(f1 / f0);
        const double scale = d0 / std::pow(f0, exponent);
        double part = 0.0;
        if (std::fabs(exponent + 1.0) < 1e-9)
            part = scale * std::log(b / a);
        else
            part = scale * (std::pow(b, exponent + 1.0) - std::pow(a, exponent + 1.0)) / (exponent + 1.0);
        // a measured spectrum jumps between close bins, where a power law overflows
        if (!std::isfinite(part) || std::fabs(exponent) > 20.0) {
            const double da = d0 + (d1 - d0) * (a - f0) / (f1 - f0);
            const double db = d0 + (d1 - d0) * (b - f0) / (f1 - f0);
            part = 0.5 * (da + db) * (b - a);
        }
        sum += part;
    }
    return sum;
}

double free_running_vco(const LoopParameters& p, double f)
{
    p.require_figures_group("the VCO's phase noise");
    const double ratio = p.vco_noise_offset / f;
    return 2.0 * std::pow(10.0, p.vco_white_dbc / 10.0) * ratio * ratio
           + 2.0 * std::pow(10.0, p.vco_flicker_dbc / 10.0) * ratio * ratio * ratio + p.vco_fm.at(f) / (f * f);
}

double gated_density(const Spectrum& spectrum, double duty, double fref, double f)
{
    if (!(duty >= 0.0 && duty <= 1.0))
        throw ModelError("a pump duty outside 0 to 1");
    double density = duty * duty * spectrum.at(f);
    double weights = 0.0;
    for (int k = 1; k <= harmonics; ++k) {
        const double harmonic = std::sin(M_PI * k * duty) / (M_PI * k);
        const double weight = harmonic * harmonic;
        density += weight * (spectrum.at(std::fabs(f - k * fref)) + spectrum.at(f + k * fref));
        weights += 2.0 * weight;
    }
    // the harmonics left out carry the rest of the window's power, duty - duty^2,
    // at the table's last density
    return density + std::max(0.0, duty - duty * duty - weights) * spectrum.density.back();
}

PhaseNoise phase_noise(const LoopGain& gain, double pump_duty, double f)
{
    const LoopParameters& p = gain.filter().parameters();
    p.require_figures_group("the phase noise");
    const double carrier = gain.point().ratio * p.fref;
    const double thermal = 4.0 * boltzmann * p.temperature;
    const complex g = gain.at(f);
    const double error = std::norm(1.0 / (1.0 + g));
    const double tracking = std::norm(g / (1.0 + g));

    // each source reaches the tank as a frequency, so its phase is that over f
    auto through = [&](Input which, double density) { return std::norm(gain.tank(which, f) / f) * error * density; };

    PhaseNoise noise;
    noise.vco = free_running_vco(p, f) * error;
    noise.pump_prop = through(in_prop, gated_density(p.pump_prop_noise, pump_duty, p.fref, f));
    noise.pump_int = through(in_int, gated_density(p.pump_int_noise, pump_duty, p.fref, f));
    noise.resistors = through(in_rp, thermal / p.rp) + through(in_r4p, thermal / p.r4p)
                      + through(in_rv, thermal / p.rv) + through(in_r4i, thermal / p.r4i)
                      + through(in_rref, thermal / p.r_ref);
    noise.opamp_buffer = through(in_opamp, p.opamp_noise) + through(in_buffer, p.vcm_noise);
    // each input's edges as white time jitter over the reference's Nyquist band
    const double edge_density = 2.0 * (p.edge_ref_jitter * p.edge_ref_jitter + p.edge_div_jitter * p.edge_div_jitter) / p.fref;
    noise.edges = std::pow(2.0 * M_PI * carrier, 2.0) * tracking * edge_density;
    return noise;
}

RandomJitter random_jitter(const LoopGain& gain, double pump_duty, double low, double high)
{
    const LoopParameters& p = gain.filter().parameters();
    const double carrier = gain.point().ratio * p.fref;
    const int points = 400;
    std::vector<double> f(points);
    std::vector<double> vco(points), prop(points), integral(points), resistors(points), opamp(points), edges(points);
    for (int i = 0; i < points; ++i) {
        f[i] = low * std::pow(high / low, static_cast<double>(i) / (points - 1));
        const PhaseNoise noise = phase_noise(gain, pump_duty, f[i]);
        vco[i] = noise.vco;
        prop[i] = noise.pump_prop;
        integral[i] = noise.pump_int;
        resistors[i] = noise.resistors;
        opamp[i] = noise.opamp_buffer;
        edges[i] = noise.edges;
    }

    const double to_seconds = 1.0 / (2.0 * M_PI * carrier);
    auto rms = [&](const std::vector<double>& density) { return std::sqrt(integrate(f, density, low, high)) * to_seconds; };
    RandomJitter result;
    result.vco = rms(vco);
    result.pump_prop = rms(prop);
    result.pump_int = rms(integral);
    result.resistors = rms(resistors);
    result.opamp_buffer = rms(opamp);
    result.edges = rms(edges);
    return result;
}

}  // namespace lifsynth::model
