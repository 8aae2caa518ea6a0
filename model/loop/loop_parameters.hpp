// Typed loop parameters, with the tuning and pump tables
#pragma once

#include <string>
#include <vector>

#include "parameters.hpp"

namespace lifsynth::model {

constexpr int band_count = 16;
constexpr int trim_codes = 64;
constexpr double two_to_24 = 16777216.0;

// One band's f(vint) as a cubic Hermite curve through the table's points and slopes
struct TuningCurve {
    std::vector<double> vint;
    std::vector<double> frequency;
    std::vector<double> slope;

    double at(double v) const;
    double slope_at(double v) const;
    // vint at which the curve gives f, or NaN outside the curve
    double solve(double f) const;
};

struct PumpCurrents {
    double up = 0.0;
    double down = 0.0;
};

// A density tabulated at rising frequencies, read in log-log between its points and
// held at its end values beyond them
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;

    double at(double f) const;
    bool covers(double low, double high) const
    {
        return !frequency.empty() && frequency.front() <= low && frequency.back() >= high;
    }
};

// Three times the standard deviation of samples about their mean, with n - 1
double three_sigma(const std::vector<double>& samples);

// The jitter row's band
constexpr double jitter_low = 10e3;
constexpr double jitter_high = 40e6;

struct LoopParameters {
    // supply and taps
    double fref = 104e6;
    double vdd = 1.2;
    double vcm = 0.6;
    double v_lo = 0.3;
    double v_mid = 0.6;
    double v_hi = 0.9;
    double preset_tau = 45e-9;
    double vint_min = 0.25;
    double vint_max = 0.95;
    double temperature = 300.15;

    // proportional path and vcm
    double rp = 12e3;
    double cp = 2e-12;
    double c_iprop = 50e-15;
    double r4p = 40e3;
    double c4p = 0.3e-12;
    double cvar_prop = 0.4e-12;
    double rv = 500.0;
    double c_vcmp = 25e-12;
    double c_vcm = 10e-12;
    double r_buffer = 80.0;

    // integral path
    double ci = 29e-12;
    double c_iint = 50e-15;
    double opamp_gain = 1500.0;
    double opamp_ugf = 60e6;
    double r_ref = 100e3;
    double c_ref = 20e-12;
    double r4i = 15e3;
    double c4i = 2.2e-12;
    double cvar_int = 0.8e-12;

    // varactor gate-bias lead-lag: ratio + (1 - ratio) / (1 + s tau)
    double ki_hf_ratio = 1.0;
    double ki_tau = 1e-9;
    double kp_hf_ratio = 1.0;
    double kp_tau = 1e-9;

    // detector, pumps, divider, VCO start
    double pfd_reset = 0.4e-9;
    // dn's delay after div less up's after ref at the detector's pins, positive
    // when dn fires late
    double pfd_skew = 0.0;
    double div_delay = 0.5e-9;
    double vco_start = 1e-6;

    // noise; each pump's output noise current with both pumps conducting
    Spectrum pump_prop_noise;
    Spectrum pump_int_noise;
    double opamp_noise = 0.0;
    double vcm_noise = 0.0;

    // The figures' group: each pump's up/dn mismatch in kit-mismatch samples, in
    // percent, and three times their standard deviation as a fraction; the
    // free-running VCO's phase noise (white and flicker parts at an offset, FM
    // density of its slow nodes); the rms jitter of each detector input's edges. A
    // file has all of it or none.
    bool has_figures_group = false;
    std::vector<double> mismatch_prop_samples;
    std::vector<double> mismatch_int_samples;
    double mismatch_prop_3sigma = 0.0;
    double mismatch_int_3sigma = 0.0;
    double vco_white_dbc = -200.0;
    double vco_flicker_dbc = -200.0;
    double vco_noise_offset = 1e6;
    Spectrum vco_fm;
    double edge_ref_jitter = 0.0;
    double edge_div_jitter = 0.0;

    // A band that the file leaves out has an empty curve and a Kp of zero
    std::vector<TuningCurve> tuning;
    std::vector<double> kp;
    std::vector<PumpCurrents> pump_prop;
    std::vector<PumpCurrents> pump_int;
    std::string source;

    static LoopParameters from(const ParameterFile& file);
    static LoopParameters read(const std::string& path);

    bool has_band(int band) const;
    std::vector<int> bands() const;
    // Throw a ModelError naming the band, or the bands, that the file lacks
    const TuningCurve& curve(int band) const;
    double kp_of(int band) const;
    void require_band(int band, const std::string& use) const;
    void require_every_band(const std::string& use) const;
    void require_figures_group(const std::string& use) const;

    double vco_frequency(int band, double vint_effective, double vprop_effective) const;
    double ki(int band, double vint) const { return curve(band).slope_at(vint); }
    double c4p_total() const { return c4p + cvar_prop; }
    double c4i_total() const { return c4i + cvar_int; }
};

}  // namespace lifsynth::model
