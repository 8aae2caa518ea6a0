#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <numeric>

namespace lifsynth::model {

namespace {

constexpr double calibration_limit = 60e-6;
constexpr double lock_limit = 40e-6;
constexpr double settled_margin = 10e-6;
constexpr int full_band_hops = 5;

// the time of the reference edge that takes the start write
double started(Loop& loop)
{
    loop.run_until(loop.time() + 1e-6, [&] { return !loop.controller().writes_pending(); });
    return loop.time();
}

double await_lock(Loop& loop, double since, double limit)
{
    loop.run_cycles(4);
    if (loop.run_until(since + limit, [&] { return loop.outputs().locked; }))
        return loop.time() - since;
    return -1.0;
}

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> step = std::polar(1.0, -2.0 * M_PI / length);
        for (std::size_t i = 0; i < n; i += length) {
            std::complex<double> w = 1.0;
            for (std::size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> a = data[i + k];
                const std::complex<double> b = data[i + k + length / 2] * w;
                data[i + k] = a + b;
                data[i + k + length / 2] = a - b;
                w *= step;
            }
        }
    }
}

// removes the best straight line
std::vector<double> detrended(const std::vector<double>& value)
{
    const double n = static_cast<double>(value.size());
    double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
    for (std::size_t k = 0; k < value.size(); ++k) {
        sx += k;
        sy += value[k];
        sxx += static_cast<double>(k) * k;
        sxy += k * value[k];
    }
    const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    const double offset = (sy - slope * sx) / n;
    std::vector<double> result(value.size());
    for (std::size_t k = 0; k < value.size(); ++k)
        result[k] = value[k] - offset - slope * k;
    return result;
}

double fold(double f, double fref)
{
    double folded = std::fmod(f, fref);
    if (folded > 0.5 * fref)
        folded = fref - folded;
    return folded;
}

}  // namespace

std::vector<ChannelResult> sweep_channels(const LoopParameters& parameters, const std::vector<double>& channels,
                                          bool hops)
{
    const Filter filter(parameters);
    Loop loop(parameters);
    loop.run_cycles(4);

    auto calibrate = [&](double frequency) {
        const Channel channel = channel_of(frequency, parameters.fref);
        program(loop, channel, true);
        return await_calibration(loop, loop.time() + calibration_limit);
    };

    if (hops) {
        const double low = channels.front();
        const double high = channels.back();
        calibrate(low);
        for (int i = 0; i < full_band_hops; ++i)
            calibrate(i % 2 == 0 ? high : low);
    }

    std::vector<ChannelResult> results;
    for (double frequency : channels) {
        if (!hops) {
            loop.write(reg::ctrl, 0);
            loop.run_cycles(4);
        }
        ChannelResult result;
        result.frequency = frequency;
        result.calibration = calibrate(frequency);
        const Channel channel = channel_of(frequency, parameters.fref);
        if (!hops && result.calibration.done) {
            const long closed = loop.reference_edges();
            result.locked = loop.run_until(loop.time() + lock_wait_cycles * loop.reference_period(),
                                           [&] { return loop.outputs().locked; });
            if (result.locked)
                result.lock_cycles = loop.reference_edges() - closed;
        }
        if (result.calibration.done) {
            result.point = operating_point(parameters, result.calibration.band, result.calibration.trim,
                                           channel.ratio());
            if (!std::isnan(result.point.vint))
                result.margins = margins(LoopGain(filter, result.point));
        }
        results.push_back(result);
    }
    return results;
}

Extremes extremes(const std::vector<ChannelResult>& results)
{
    Extremes worst;
    bool first = true;
    for (const ChannelResult& result : results) {
        if (!result.calibration.done || !result.margins.found) {
            ++worst.failures;
            continue;
        }
        const double fc = result.margins.bandwidth;
        const double pm = result.margins.phase_margin;
        if (first || fc < worst.bandwidth_low.value)
            worst.bandwidth_low = {fc, result.frequency};
        if (first || fc > worst.bandwidth_high.value)
            worst.bandwidth_high = {fc, result.frequency};
        if (first || pm < worst.phase_margin_low.value)
            worst.phase_margin_low = {pm, result.frequency};
        first = false;
    }
    return worst;
}

ChannelFailures channel_failures(const std::vector<ChannelResult>& results)
{
    ChannelFailures failures;
    for (const ChannelResult& result : results) {
        failures.cal_fail += !result.calibration.done;
        failures.lock_fail += !result.locked;
        if (result.locked)
            failures.latest_lock_cycles = std::max(failures.latest_lock_cycles, result.lock_cycles);
    }
    return failures;
}

std::vector<ChannelResult> with_trim_offset(const LoopParameters& parameters, const std::vector<ChannelResult>& results,
                                            int offset)
{
    const Filter filter(parameters);
    std::vector<ChannelResult> moved;
    for (ChannelResult result : results) {
        result.margins = Margins{};
        const int trim = result.calibration.trim + offset;
        if (result.calibration.done && trim >= 0 && trim < trim_codes) {
            const Channel channel = channel_of(result.frequency, parameters.fref);
            result.point = operating_point(parameters, result.calibration.band, trim, channel.ratio());
            if (!std::isnan(result.point.vint))
                result.margins = margins(LoopGain(filter, result.point));
        }
        moved.push_back(result);
    }
    return moved;
}

KvTrial kv_trial(const LoopParameters& parameters, double frequency, int offset)
{
    LoopOptions options;
    options.kv_offset = offset;
    Loop loop(parameters, options);
    loop.run_cycles(4);
    const Channel channel = channel_of(frequency, parameters.fref);
    program(loop, channel, true);
    KvTrial trial;
    trial.calibration = await_calibration(loop, loop.time() + calibration_limit);
    const std::uint32_t counts = loop.read(reg::kv);
    trial.count_low = static_cast<int>(counts & 0x7ff);
    trial.count_high = static_cast<int>((counts >> 16) & 0x7ff);
    if (trial.calibration.done) {
        const Filter filter(parameters);
        const OperatingPoint point = operating_point(parameters, trial.calibration.band, trial.calibration.trim,
                                                     channel.ratio());
        if (!std::isnan(point.vint))
            trial.margins = margins(LoopGain(filter, point));
    }
    return trial;
}

Settling cold_start(const LoopParameters& parameters, double frequency, double tolerance)
{
    const Channel channel = channel_of(frequency, parameters.fref);
    Settling result;

    Loop modulated(parameters);
    modulated.run_cycles(4);
    program(modulated, channel, true);
    const double start = started(modulated);
    modulated.run_until(start + calibration_limit, [&] { return modulated.outputs().cal_done || modulated.outputs().cal_fail; });
    result.calibrated = modulated.outputs().cal_done;
    if (result.calibrated)
        result.lock = await_lock(modulated, start, calibration_limit + lock_limit);

    LoopOptions twin_options;
    twin_options.exact_ratio = true;
    twin_options.record_cycles = true;
    Loop twin(parameters, twin_options);
    twin.run_cycles(4);
    program(twin, channel, true);
    const double twin_start = started(twin);
    const double end = twin_start + calibration_limit + lock_limit;
    twin.run_until(end);
    const double from = settled_from(twin.cycles, twin_start, channel.ratio() * parameters.fref, tolerance);
    if (from >= 0.0 && from < end - settled_margin)
        result.settle = from - twin_start;
    return result;
}

Settling hop(const LoopParameters& parameters, double from, double to, double tolerance)
{
    const Channel first = channel_of(from, parameters.fref);
    const Channel second = channel_of(to, parameters.fref);
    Settling result;

    Loop modulated(parameters);
    modulated.run_cycles(4);
    program(modulated, first, true);
    const double cold = started(modulated);
    if (await_lock(modulated, cold, calibration_limit + lock_limit) < 0.0)
        return result;
    modulated.run_cycles(200);
    program(modulated, second, true);
    const double start = started(modulated);
    modulated.run_until(start + calibration_limit, [&] { return modulated.outputs().cal_done || modulated.outputs().cal_fail; });
    result.calibrated = modulated.outputs().cal_done;
    if (result.calibrated)
        result.lock = await_lock(modulated, start, calibration_limit + lock_limit);

    LoopOptions twin_options;
    twin_options.exact_ratio = true;
    twin_options.record_cycles = true;
    Loop twin(parameters, twin_options);
    twin.run_cycles(4);
    program(twin, first, true);
    const double twin_cold = started(twin);
    if (await_lock(twin, twin_cold, calibration_limit + lock_limit) < 0.0)
        return result;
    twin.run_cycles(200);
    program(twin, second, true);
    const double twin_start = started(twin);
    const double end = twin_start + calibration_limit + lock_limit;
    twin.run_until(end);
    const double settled = settled_from(twin.cycles, twin_start, second.ratio() * parameters.fref, tolerance);
    if (settled >= 0.0 && settled < end - settled_margin)
        result.settle = settled - twin_start;
    return result;
}

PhaseRecord locked_phase(const LoopParameters& parameters, double frequency, long count, double mismatch_prop,
                         double mismatch_int)
{
    const Channel channel = channel_of(frequency, parameters.fref);
    LoopOptions options;
    options.mismatch_prop = mismatch_prop;
    options.mismatch_int = mismatch_int;
    options.record_cycles = true;
    Loop loop(parameters, options);
    loop.run_cycles(4);
    program(loop, channel, true);
    const double start = started(loop);
    PhaseRecord record;
    record.channel = frequency;
    loop.run_until(start + calibration_limit, [&] { return loop.outputs().cal_done || loop.outputs().cal_fail; });
    record.calibration.done = loop.outputs().cal_done;
    record.calibration.failed = loop.outputs().cal_fail;
    record.calibration.band = loop.outputs().band;
    record.calibration.trim = loop.outputs().trimp;
    if (!record.calibration.done || await_lock(loop, start, calibration_limit + lock_limit) < 0.0)
        return record;

    // settle past the lock detector's wait, then keep count cycles
    loop.run_until(loop.time() + settled_margin);
    loop.cycles.clear();
    const double on_before = loop.pump_on_time();
    const double time_before = loop.time();
    loop.run_cycles(count);
    record.pump_duty = (loop.pump_on_time() - on_before) / (loop.time() - time_before);

    const double carrier = channel.ratio() * parameters.fref;
    std::vector<double> phase;
    for (const CycleSample& sample : loop.cycles)
        phase.push_back(2.0 * M_PI * (sample.phase - carrier * (sample.time - loop.cycles.front().time)));
    record.phase = detrended(phase);
    return record;
}

void phase_spectrum(const std::vector<double>& phase, double rate, std::size_t segment, std::vector<double>& frequency,
                    std::vector<double>& density)
{
    frequency.clear();
    density.assign(segment / 2, 0.0);
    std::vector<double> window(segment);
    double power = 0.0;
    for (std::size_t n = 0; n < segment; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2.0 * M_PI * n / segment);
        power += window[n] * window[n];
    }
    int segments = 0;
    for (std::size_t begin = 0; begin + segment <= phase.size(); begin += segment / 2) {
        std::vector<double> piece(phase.begin() + static_cast<std::ptrdiff_t>(begin),
                                  phase.begin() + static_cast<std::ptrdiff_t>(begin + segment));
        piece = detrended(piece);
        std::vector<std::complex<double>> data(segment);
        for (std::size_t n = 0; n < segment; ++n)
            data[n] = piece[n] * window[n];
        fft(data);
        for (std::size_t k = 1; k < segment / 2; ++k)
            density[k] += 2.0 * std::norm(data[k]) / (rate * power);
        ++segments;
    }
    for (std::size_t k = 1; k < segment / 2; ++k)
        frequency.push_back(k * rate / segment);
    density.erase(density.begin());
    for (double& value : density)
        value /= std::max(segments, 1);
}

double tone_amplitude(const std::vector<double>& signal, double rate, double f)
{
    std::complex<double> sum = 0.0;
    double weight = 0.0;
    const std::size_t n = signal.size();
    for (std::size_t k = 0; k < n; ++k) {
        const double w = 0.5 - 0.5 * std::cos(2.0 * M_PI * k / n);
        sum += w * signal[k] * std::polar(1.0, -2.0 * M_PI * f * k / rate);
        weight += w;
    }
    return 2.0 * std::abs(sum) / weight;
}

JitterResult jitter(const LoopParameters& parameters, double frequency, long count, double mismatch_prop,
                    double mismatch_int, double low, double high)
{
    JitterResult result;
    const PhaseRecord record = locked_phase(parameters, frequency, count, mismatch_prop, mismatch_int);
    if (record.phase.empty()) {
        result.total = -1.0;
        return result;
    }
    const Channel channel = channel_of(frequency, parameters.fref);
    const Filter filter(parameters);
    const OperatingPoint point = operating_point(parameters, record.calibration.band, record.calibration.trim,
                                                 channel.ratio());
    result.pump_duty = record.pump_duty;
    result.point = point;
    result.random = random_jitter(LoopGain(filter, point), record.pump_duty, low, high);

    // the lowest bin's density is taken down to low
    std::vector<double> f, density;
    phase_spectrum(record.phase, parameters.fref, 4096, f, density);
    result.modulator_frequency = f;
    result.modulator_density = density;
    f.insert(f.begin(), low);
    density.insert(density.begin(), density.front());
    const double carrier = channel.ratio() * parameters.fref;
    result.modulator = std::sqrt(integrate(f, density, low, high)) / (2.0 * M_PI * carrier);
    result.total = std::sqrt(std::pow(result.random.total(), 2.0) + result.modulator * result.modulator);
    return result;
}

double band_mean(const std::vector<double>& frequency, const std::vector<double>& density, double f)
{
    const std::size_t count = std::min(frequency.size(), density.size());
    if (count == 0)
        throw ModelError("a spectrum with no bins was read");
    double sum = 0.0;
    int inside = 0;
    std::size_t nearest = 0;
    for (std::size_t i = 0; i < count; ++i) {
        if (std::fabs(frequency[i] - f) <= 0.1 * f) {
            sum += density[i];
            ++inside;
        }
        if (std::fabs(frequency[i] - f) < std::fabs(frequency[nearest] - f))
            nearest = i;
    }
    return inside > 0 ? sum / inside : density[nearest];
}

std::vector<double> spur_channels(double fref, std::size_t count)
{
    std::vector<std::pair<double, double>> ranked;
    for (double frequency : band_channels()) {
        const Channel channel = channel_of(frequency, fref);
        if (channel.fraction == 0)
            continue;
        const double offset = channel.fraction / two_to_24 * fref;
        double nearest = fref;
        for (int m = 1; m <= 3; ++m) {
            const double f = fold(m * offset, fref);
            if (f > 1e3)
                nearest = std::min(nearest, f);
        }
        ranked.emplace_back(nearest, frequency);
    }
    std::sort(ranked.begin(), ranked.end());
    std::vector<double> chosen;
    for (std::size_t i = 0; i < ranked.size() && chosen.size() < count; ++i)
        chosen.push_back(ranked[i].second);
    return chosen;
}

Spur fractional_spur(const LoopParameters& parameters, double frequency, long count, double mismatch_prop,
                     double mismatch_int)
{
    Spur spur;
    spur.channel = frequency;
    const PhaseRecord record = locked_phase(parameters, frequency, count, mismatch_prop, mismatch_int);
    if (record.phase.empty()) {
        spur.level = 0.0;
        return spur;
    }
    const Channel channel = channel_of(frequency, parameters.fref);
    const double offset = channel.fraction / two_to_24 * parameters.fref;
    const double resolution = 4.0 * parameters.fref / static_cast<double>(record.phase.size());
    for (int m = 1; m <= 4; ++m) {
        const double f = fold(m * offset, parameters.fref);
        if (f < resolution || f > 40e6)
            continue;
        const double amplitude = tone_amplitude(record.phase, parameters.fref, f);
        const double level = 20.0 * std::log10(std::max(amplitude, 1e-30) / 2.0);
        if (level > spur.level) {
            spur.level = level;
            spur.offset = f;
        }
    }
    return spur;
}

}  // namespace lifsynth::model
