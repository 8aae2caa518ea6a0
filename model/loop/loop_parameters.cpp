#include "loop_parameters.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <sstream>

namespace lifsynth::model {

namespace {

std::size_t segment(const std::vector<double>& x, double v)
{
    const auto above = std::upper_bound(x.begin(), x.end(), v);
    std::size_t i = static_cast<std::size_t>(above - x.begin());
    if (i == 0)
        return 0;
    return std::min(i - 1, x.size() - 2);
}

double positive(const ParameterFile& file, const std::string& name)
{
    const double value = file.number(name);
    if (!(value > 0.0))
        throw ModelError(file.source() + ": " + name + " must be positive");
    return value;
}

double not_negative(const ParameterFile& file, const std::string& name)
{
    const double value = file.number(name);
    if (value < 0.0)
        throw ModelError(file.source() + ": " + name + " must not be negative");
    return value;
}

double ratio(const ParameterFile& file, const std::string& name)
{
    const double value = file.number(name);
    if (!(value > 0.0 && value <= 1.0))
        throw ModelError(file.source() + ": " + name + " must lie in (0, 1]");
    return value;
}

// "9", "0, 3" or "0 to 8 and 10 to 15"
std::string band_list(const std::vector<int>& bands)
{
    std::vector<std::string> runs;
    for (std::size_t i = 0; i < bands.size();) {
        std::size_t j = i;
        while (j + 1 < bands.size() && bands[j + 1] == bands[j] + 1)
            ++j;
        runs.push_back(j > i + 1 ? std::to_string(bands[i]) + " to " + std::to_string(bands[j])
                                 : std::to_string(bands[i]));
        if (j == i + 1)
            runs.push_back(std::to_string(bands[j]));
        i = j + 1;
    }
    std::string text;
    for (std::size_t i = 0; i < runs.size(); ++i)
        text += (i == 0 ? "" : i + 1 == runs.size() ? " and " : ", ") + runs[i];
    return text;
}

void usable(const TuningCurve& curve)
{
    if (curve.vint.size() < 2)
        throw ModelError("a tuning curve with fewer than two points was read");
}

int whole(const ParameterFile& file, double value, const std::string& what, int low, int high)
{
    if (value != std::floor(value) || value < low || value > high)
        throw ModelError(file.source() + ": " + what + " " + std::to_string(value) + " is not a whole number in "
                         + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

// A table of rising frequencies and positive densities in the named column
Spectrum spectrum(const ParameterFile& file, const std::string& name, const std::string& column)
{
    const Table& table = file.table(name);
    const std::size_t f_column = table.column("freq_hz");
    const std::size_t d_column = table.column(column);
    Spectrum result;
    for (const auto& row : table.rows) {
        if (!(row[f_column] > 0.0) || (!result.frequency.empty() && row[f_column] <= result.frequency.back()))
            throw ModelError(file.source() + ": " + name + " frequencies must be positive and rise");
        if (!(row[d_column] > 0.0))
            throw ModelError(file.source() + ": " + name + " " + column + " must be positive");
        result.frequency.push_back(row[f_column]);
        result.density.push_back(row[d_column]);
    }
    return result;
}

void require_span(const ParameterFile& file, const std::string& name, const Spectrum& spectrum, double low,
                  double high)
{
    if (!spectrum.covers(low, high)) {
        std::ostringstream text;
        text << file.source() << ": " << name << " must span " << low << " to " << high << " Hz";
        throw ModelError(text.str());
    }
}

double phase_noise_dbc(const ParameterFile& file, const std::string& name)
{
    const double value = file.number(name);
    if (value > -60.0)
        throw ModelError(file.source() + ": " + name + " must be a phase noise in dBc/Hz");
    return value;
}

// The figures' group, all of it or none
const std::vector<std::string> figures_scalars = {"vco_white_dbc_hz", "vco_flicker_dbc_hz", "vco_noise_offset_hz",
                                                  "edge_ref_jitter_s", "edge_div_jitter_s"};
const std::vector<std::string> figures_tables = {"pump_mismatch", "vco_fm"};

}  // namespace

double three_sigma(const std::vector<double>& samples)
{
    if (samples.size() < 2)
        throw ModelError("a standard deviation needs at least two samples");
    double mean = 0.0;
    for (double value : samples)
        mean += value;
    mean /= static_cast<double>(samples.size());
    double sum = 0.0;
    for (double value : samples)
        sum += (value - mean) * (value - mean);
    return 3.0 * std::sqrt(sum / static_cast<double>(samples.size() - 1));
}

double Spectrum::at(double f) const
{
    if (frequency.empty())
        throw ModelError("a spectrum with no points was read");
    if (f <= frequency.front())
        return density.front();
    if (f >= frequency.back())
        return density.back();
    const std::size_t i = segment(frequency, f);
    const double t = std::log(f / frequency[i]) / std::log(frequency[i + 1] / frequency[i]);
    return density[i] * std::pow(density[i + 1] / density[i], t);
}

double TuningCurve::at(double v) const
{
    usable(*this);
    const std::size_t i = segment(vint, v);
    const double h = vint[i + 1] - vint[i];
    const double t = (v - vint[i]) / h;
    if (t < 0.0)
        return frequency[i] + slope[i] * (v - vint[i]);
    if (t > 1.0)
        return frequency[i + 1] + slope[i + 1] * (v - vint[i + 1]);
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * frequency[i] + (t3 - 2 * t2 + t) * h * slope[i]
           + (-2 * t3 + 3 * t2) * frequency[i + 1] + (t3 - t2) * h * slope[i + 1];
}

double TuningCurve::slope_at(double v) const
{
    usable(*this);
    const std::size_t i = segment(vint, v);
    const double h = vint[i + 1] - vint[i];
    const double t = (v - vint[i]) / h;
    if (t < 0.0)
        return slope[i];
    if (t > 1.0)
        return slope[i + 1];
    const double t2 = t * t;
    return ((6 * t2 - 6 * t) * frequency[i] + (-6 * t2 + 6 * t) * frequency[i + 1]) / h
           + (3 * t2 - 4 * t + 1) * slope[i] + (3 * t2 - 2 * t) * slope[i + 1];
}

double TuningCurve::solve(double f) const
{
    usable(*this);
    double low = vint.front();
    double high = vint.back();
    if (f < at(low) || f > at(high))
        return std::numeric_limits<double>::quiet_NaN();
    for (int i = 0; i < 80; ++i) {
        const double middle = 0.5 * (low + high);
        if (at(middle) < f)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

LoopParameters LoopParameters::read(const std::string& path)
{
    const ParameterFile file = ParameterFile::read(path);
    return from(file);
}

LoopParameters LoopParameters::from(const ParameterFile& file)
{
    LoopParameters p;
    p.source = file.source();
    p.fref = positive(file, "fref_hz");
    p.vdd = positive(file, "vdd_v");
    p.vcm = positive(file, "vcm_v");
    p.v_lo = positive(file, "v_lo_v");
    p.v_mid = positive(file, "v_mid_v");
    p.v_hi = positive(file, "v_hi_v");
    p.preset_tau = positive(file, "preset_tau_s");
    p.vint_min = positive(file, "vint_min_v");
    p.vint_max = positive(file, "vint_max_v");
    p.temperature = positive(file, "temperature_k");
    if (!(p.v_lo < p.v_mid && p.v_mid < p.v_hi && p.vint_min < p.vint_max && p.vint_max < p.vdd))
        throw ModelError(file.source() + ": the taps and the vint range are out of order");

    p.rp = positive(file, "rp_ohm");
    p.cp = positive(file, "cp_f");
    p.c_iprop = positive(file, "c_iprop_f");
    p.r4p = positive(file, "r4p_ohm");
    p.c4p = positive(file, "c4p_f");
    p.cvar_prop = not_negative(file, "cvar_prop_f");
    p.rv = positive(file, "rv_ohm");
    p.c_vcmp = positive(file, "c_vcmp_f");
    p.c_vcm = positive(file, "c_vcm_f");
    p.r_buffer = positive(file, "r_buffer_ohm");

    p.ci = positive(file, "ci_f");
    p.c_iint = positive(file, "c_iint_f");
    p.opamp_gain = positive(file, "opamp_gain");
    p.opamp_ugf = positive(file, "opamp_ugf_hz");
    p.r_ref = positive(file, "r_ref_ohm");
    p.c_ref = positive(file, "c_ref_f");
    p.r4i = positive(file, "r4i_ohm");
    p.c4i = positive(file, "c4i_f");
    p.cvar_int = not_negative(file, "cvar_int_f");

    p.ki_hf_ratio = ratio(file, "ki_hf_ratio");
    p.ki_tau = positive(file, "ki_tau_s");
    p.kp_hf_ratio = ratio(file, "kp_hf_ratio");
    p.kp_tau = positive(file, "kp_tau_s");

    p.pfd_reset = positive(file, "pfd_reset_s");
    p.pfd_skew = file.number("pfd_skew_s");
    if (!(std::fabs(p.pfd_skew) < p.pfd_reset))
        throw ModelError(file.source() + ": pfd_skew_s must be smaller than the detector's reset");
    p.div_delay = not_negative(file, "div_delay_s");
    p.vco_start = not_negative(file, "vco_start_s");

    p.pump_prop_noise = spectrum(file, "pump_noise", "prop_a2_per_hz");
    p.pump_int_noise = spectrum(file, "pump_noise", "int_a2_per_hz");
    require_span(file, "pump_noise", p.pump_prop_noise, jitter_low, p.fref);
    p.opamp_noise = not_negative(file, "opamp_noise_v2_hz");
    p.vcm_noise = not_negative(file, "vcm_noise_v2_hz");

    std::vector<std::string> given;
    std::vector<std::string> absent;
    for (const std::string& name : figures_scalars)
        (file.has(name) ? given : absent).push_back(name);
    for (const std::string& name : figures_tables)
        (file.has_table(name) ? given : absent).push_back("table " + name);
    if (!given.empty() && !absent.empty()) {
        std::string list;
        for (const std::string& name : absent)
            list += (list.empty() ? "" : ", ") + name;
        throw ModelError(file.source() + ": the figures' noise and mismatch are given in part, without " + list);
    }
    p.has_figures_group = absent.empty();
    if (p.has_figures_group) {
        const Table& samples = file.table("pump_mismatch");
        const std::size_t seed_column = samples.column("seed");
        const std::size_t prop_column = samples.column("prop_pct");
        const std::size_t int_column = samples.column("int_pct");
        std::map<int, bool> seeds;
        for (const auto& row : samples.rows) {
            const int seed = whole(file, row[seed_column], "pump_mismatch seed", 0, 1 << 30);
            if (seeds.count(seed))
                throw ModelError(file.source() + ": pump_mismatch seed " + std::to_string(seed) + " is given twice");
            seeds[seed] = true;
            if (std::fabs(row[prop_column]) > 50.0 || std::fabs(row[int_column]) > 50.0)
                throw ModelError(file.source() + ": pump_mismatch seed " + std::to_string(seed)
                                 + " is not a mismatch in percent");
            p.mismatch_prop_samples.push_back(row[prop_column]);
            p.mismatch_int_samples.push_back(row[int_column]);
        }
        if (samples.rows.size() < 2)
            throw ModelError(file.source() + ": pump_mismatch needs at least two samples");
        p.mismatch_prop_3sigma = three_sigma(p.mismatch_prop_samples) / 100.0;
        p.mismatch_int_3sigma = three_sigma(p.mismatch_int_samples) / 100.0;
        p.vco_white_dbc = phase_noise_dbc(file, "vco_white_dbc_hz");
        p.vco_flicker_dbc = phase_noise_dbc(file, "vco_flicker_dbc_hz");
        p.vco_noise_offset = positive(file, "vco_noise_offset_hz");
        p.vco_fm = spectrum(file, "vco_fm", "fm_hz2_per_hz");
        require_span(file, "vco_fm", p.vco_fm, jitter_low, jitter_high);
        p.edge_ref_jitter = not_negative(file, "edge_ref_jitter_s");
        p.edge_div_jitter = not_negative(file, "edge_div_jitter_s");
    }

    // tuning: band vint_v freq_hz ki_hz_per_v, vint rising within each band. A file
    // may hold some bands only, each of them complete.
    const Table& tuning = file.table("tuning");
    const std::size_t band_column = tuning.column("band");
    const std::size_t vint_column = tuning.column("vint_v");
    const std::size_t f_column = tuning.column("freq_hz");
    const std::size_t ki_column = tuning.column("ki_hz_per_v");
    p.tuning.assign(band_count, TuningCurve{});
    for (const auto& row : tuning.rows) {
        const int band = whole(file, row[band_column], "tuning band", 0, band_count - 1);
        TuningCurve& curve = p.tuning[band];
        if (!curve.vint.empty() && row[vint_column] <= curve.vint.back())
            throw ModelError(file.source() + ": tuning band " + std::to_string(band) + " vint does not rise");
        if (!(row[f_column] > 0.0 && row[ki_column] > 0.0))
            throw ModelError(file.source() + ": tuning band " + std::to_string(band)
                             + " needs a positive frequency and Ki");
        curve.vint.push_back(row[vint_column]);
        curve.frequency.push_back(row[f_column]);
        curve.slope.push_back(row[ki_column]);
    }
    for (int band = 0; band < band_count; ++band) {
        const TuningCurve& curve = p.tuning[band];
        if (curve.vint.empty())
            continue;
        if (curve.vint.size() < 2)
            throw ModelError(file.source() + ": tuning band " + std::to_string(band) + " has fewer than two points");
        for (std::size_t i = 1; i < curve.frequency.size(); ++i)
            if (curve.frequency[i] <= curve.frequency[i - 1])
                throw ModelError(file.source() + ": tuning band " + std::to_string(band)
                                 + " frequency does not rise with vint");
    }

    const Table& kp = file.table("kp");
    const std::size_t kp_band_column = kp.column("band");
    const std::size_t kp_column = kp.column("kp_hz_per_v");
    p.kp.assign(band_count, 0.0);
    for (const auto& row : kp.rows) {
        const int band = whole(file, row[kp_band_column], "kp band", 0, band_count - 1);
        const double value = row[kp_column];
        if (!(value > 0.0) || p.kp[band] > 0.0)
            throw ModelError(file.source() + ": kp band " + std::to_string(band) + " is not positive or given twice");
        p.kp[band] = value;
    }
    for (int band = 0; band < band_count; ++band) {
        if (p.kp[band] > 0.0 && p.tuning[band].vint.empty())
            throw ModelError(file.source() + ": kp has band " + std::to_string(band) + ", which tuning lacks");
        if (!(p.kp[band] > 0.0) && !p.tuning[band].vint.empty())
            throw ModelError(file.source() + ": kp has no band " + std::to_string(band));
    }

    // Pump currents at some codes, interpolated in log between them, because the
    // trim is exponential
    const Table& pump = file.table("pump");
    std::map<int, std::vector<double>> measured;
    const std::vector<std::string> names = {"prop_up_a", "prop_dn_a", "int_up_a", "int_dn_a"};
    for (const auto& row : pump.rows) {
        const int code = whole(file, row[pump.column("code")], "pump code", 0, trim_codes - 1);
        std::vector<double> values;
        for (const std::string& name : names) {
            const double value = row[pump.column(name)];
            if (!(value > 0.0))
                throw ModelError(file.source() + ": pump code " + std::to_string(code) + " " + name
                                 + " must be positive");
            values.push_back(value);
        }
        if (measured.count(code))
            throw ModelError(file.source() + ": pump code " + std::to_string(code) + " is given twice");
        measured[code] = values;
    }
    if (!measured.count(0) || !measured.count(trim_codes - 1))
        throw ModelError(file.source() + ": pump needs codes 0 and 63");
    p.pump_prop.resize(trim_codes);
    p.pump_int.resize(trim_codes);
    for (int code = 0; code < trim_codes; ++code) {
        auto above = measured.lower_bound(code);
        auto below = above;
        if (above->first != code)
            --below;
        const double t = above->first == below->first
                             ? 0.0
                             : static_cast<double>(code - below->first) / (above->first - below->first);
        std::vector<double> values(4);
        for (int i = 0; i < 4; ++i)
            values[i] = std::exp((1 - t) * std::log(below->second[i]) + t * std::log(above->second[i]));
        p.pump_prop[code] = {values[0], values[1]};
        p.pump_int[code] = {values[2], values[3]};
    }

    const std::vector<std::string> unused = file.unused();
    if (!unused.empty()) {
        std::string list;
        for (const std::string& name : unused)
            list += (list.empty() ? "" : ", ") + name;
        throw ModelError(file.source() + ": unknown parameters " + list);
    }
    return p;
}

bool LoopParameters::has_band(int band) const
{
    return band >= 0 && band < static_cast<int>(tuning.size()) && !tuning[band].vint.empty();
}

std::vector<int> LoopParameters::bands() const
{
    std::vector<int> present;
    for (int band = 0; band < band_count; ++band)
        if (has_band(band))
            present.push_back(band);
    return present;
}

const TuningCurve& LoopParameters::curve(int band) const
{
    if (!has_band(band))
        throw ModelError(source + ": no tuning curve of band " + std::to_string(band));
    return tuning[band];
}

double LoopParameters::kp_of(int band) const
{
    if (!has_band(band) || band >= static_cast<int>(kp.size()))
        throw ModelError(source + ": no Kp of band " + std::to_string(band));
    return kp[band];
}

void LoopParameters::require_band(int band, const std::string& use) const
{
    if (!has_band(band))
        throw ModelError(source + " has no tuning curve of band " + std::to_string(band) + ", which " + use
                         + " needs (the file holds band" + (bands().size() == 1 ? " " : "s ") + band_list(bands())
                         + ")");
}

void LoopParameters::require_every_band(const std::string& use) const
{
    std::vector<int> missing;
    for (int band = 0; band < band_count; ++band)
        if (!has_band(band))
            missing.push_back(band);
    if (!missing.empty())
        throw ModelError(use + " needs all 16 bands, and " + source + " lacks band" + (missing.size() == 1 ? " " : "s ")
                         + band_list(missing));
}

void LoopParameters::require_figures_group(const std::string& use) const
{
    if (!has_figures_group)
        throw ModelError(use + " needs the pump mismatch, the VCO's phase noise and the edge jitter, which " + source
                         + " lacks");
}

double LoopParameters::vco_frequency(int band, double vint_effective, double vprop_effective) const
{
    return curve(band).at(vint_effective) + kp_of(band) * (vprop_effective - vcm);
}

}  // namespace lifsynth::model
