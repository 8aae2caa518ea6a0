#include "vcofit.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <sstream>

#include "arguments.hpp"
#include "edges.hpp"
#include "record.hpp"

namespace lifsynth {

namespace {

constexpr std::size_t least_cycles = 200;
constexpr double edge_hysteresis = 0.05;
constexpr double step_limit = 1e-3;
constexpr double least_plateau = 20e-9;
constexpr std::size_t least_plateaus = 5;
constexpr double charge_window = 10e-9;

// Lag time constants searched, 20 a decade from 2 ns to 100 ns, then refined. The lag
// is the gate-bias RC of the varactors (20 kohm with 1 to 2 pF, 20 to 40 ns). In a run
// of a few hundred ns anything much slower trades off against the start-up drift and
// the static gain, so the search stops at 100 ns.
std::vector<double> tau_grid()
{
    std::vector<double> grid;
    for (int i = 0; i <= 34; ++i)
        grid.push_back(2e-9 * std::pow(10.0, i / 20.0));
    return grid;
}

// Means of a piecewise-linear column over consecutive intervals between bounds, for the
// intervals that are kept
class CycleMeans {
public:
    CycleMeans(const std::vector<double>& time, const std::vector<double>& bounds) : time_(time), bounds_(bounds)
    {
        for (double bound : bounds) {
            const auto above = std::upper_bound(time.begin(), time.end(), bound);
            rows_.push_back(static_cast<std::size_t>(std::max<std::ptrdiff_t>(above - time.begin() - 1, 0)));
        }
        keep_.assign(bounds.size() - 1, true);
    }

    // Leaves out the intervals in which the column moves by more than limit
    void leave_out_steps(const std::vector<double>& value, double limit)
    {
        for (std::size_t k = 0; k + 1 < bounds_.size(); ++k) {
            double low = INFINITY;
            double high = -INFINITY;
            for (std::size_t i = rows_[k]; i <= rows_[k + 1] + 1 && i < value.size(); ++i) {
                low = std::min(low, value[i]);
                high = std::max(high, value[i]);
            }
            if (high - low > limit)
                keep_[k] = false;
        }
    }

    std::vector<double> select(const std::vector<double>& all) const
    {
        std::vector<double> kept;
        for (std::size_t k = 0; k < all.size(); ++k)
            if (keep_[k])
                kept.push_back(all[k]);
        return kept;
    }

    std::vector<double> operator()(const std::vector<double>& value) const
    {
        std::vector<double> integral(time_.size(), 0.0);
        for (std::size_t i = 1; i < time_.size(); ++i)
            integral[i] = integral[i - 1] + 0.5 * (value[i] + value[i - 1]) * (time_[i] - time_[i - 1]);

        auto at = [&](std::size_t k) {
            const std::size_t i = rows_[k];
            const double t = bounds_[k];
            if (i + 1 >= time_.size())
                return integral[i];
            const double slope = (value[i + 1] - value[i]) / (time_[i + 1] - time_[i]);
            const double here = value[i] + slope * (t - time_[i]);
            return integral[i] + 0.5 * (value[i] + here) * (t - time_[i]);
        };

        std::vector<double> means;
        double previous = at(0);
        for (std::size_t k = 1; k < bounds_.size(); ++k) {
            const double next = at(k);
            if (keep_[k - 1])
                means.push_back((next - previous) / (bounds_[k] - bounds_[k - 1]));
            previous = next;
        }
        return means;
    }

private:
    const std::vector<double>& time_;
    std::vector<double> bounds_;
    std::vector<std::size_t> rows_;
    std::vector<bool> keep_;
};

// Least squares by the normal equations and Cholesky, on columns scaled to unit norm;
// false when the columns are dependent
bool least_squares(const std::vector<std::vector<double>>& columns, const std::vector<double>& target,
                   std::vector<double>& solution, double& sse)
{
    const std::size_t n = columns.size();
    const std::size_t rows = target.size();
    std::vector<double> norm(n, 0.0);
    for (std::size_t a = 0; a < n; ++a) {
        for (std::size_t r = 0; r < rows; ++r)
            norm[a] += columns[a][r] * columns[a][r];
        norm[a] = std::sqrt(norm[a]);
        if (!(norm[a] > 0.0))
            return false;
    }
    std::vector<double> gram(n * n, 0.0);
    std::vector<double> right(n, 0.0);
    for (std::size_t a = 0; a < n; ++a) {
        for (std::size_t b = 0; b <= a; ++b) {
            double sum = 0.0;
            for (std::size_t r = 0; r < rows; ++r)
                sum += columns[a][r] * columns[b][r];
            gram[a * n + b] = gram[b * n + a] = sum / (norm[a] * norm[b]);
        }
        double sum = 0.0;
        for (std::size_t r = 0; r < rows; ++r)
            sum += columns[a][r] * target[r];
        right[a] = sum / norm[a];
    }

    std::vector<double> lower(n * n, 0.0);
    for (std::size_t a = 0; a < n; ++a) {
        for (std::size_t b = 0; b <= a; ++b) {
            double sum = gram[a * n + b];
            for (std::size_t c = 0; c < b; ++c)
                sum -= lower[a * n + c] * lower[b * n + c];
            if (a == b) {
                if (!(sum > 1e-12))
                    return false;
                lower[a * n + a] = std::sqrt(sum);
            } else {
                lower[a * n + b] = sum / lower[b * n + b];
            }
        }
    }
    std::vector<double> middle(n, 0.0);
    for (std::size_t a = 0; a < n; ++a) {
        double sum = right[a];
        for (std::size_t c = 0; c < a; ++c)
            sum -= lower[a * n + c] * middle[c];
        middle[a] = sum / lower[a * n + a];
    }
    solution.assign(n, 0.0);
    for (std::size_t a = n; a-- > 0;) {
        double sum = middle[a];
        for (std::size_t c = a + 1; c < n; ++c)
            sum -= lower[c * n + a] * solution[c];
        solution[a] = sum / lower[a * n + a];
    }
    for (std::size_t a = 0; a < n; ++a)
        solution[a] /= norm[a];

    sse = 0.0;
    for (std::size_t r = 0; r < rows; ++r) {
        double model = 0.0;
        for (std::size_t a = 0; a < n; ++a)
            model += solution[a] * columns[a][r];
        sse += (target[r] - model) * (target[r] - model);
    }
    return true;
}

std::vector<double> offsets(const std::vector<double>& value, double origin)
{
    std::vector<double> result(value.size());
    for (std::size_t i = 0; i < value.size(); ++i)
        result[i] = value[i] - origin;
    return result;
}

// A control path: its offset averaged over each cycle, and the same after a lowpass of tau
class LagPath {
public:
    LagPath(const std::vector<double>& time, const std::vector<double>& offset, std::size_t first, double start,
            const CycleMeans& means)
        : time_(time), offset_(offset), first_(first), start_(start), means_(means), plain_(means(offset))
    {
    }

    const std::vector<double>& plain() const { return plain_; }

    std::vector<double> lagged(double tau) const { return means_(lowpass(time_, offset_, tau, first_, start_)); }

private:
    const std::vector<double>& time_;
    const std::vector<double>& offset_;
    std::size_t first_;
    double start_;
    const CycleMeans& means_;
    std::vector<double> plain_;
};

struct Lag {
    double ratio = 1.0;
    double tau = 1e-8;
};

// Effective offset of a path with its lead-lag, scaled
std::vector<double> effective(const std::vector<double>& plain, const std::vector<double>& lagged, double ratio,
                              double scale)
{
    std::vector<double> result(plain.size());
    for (std::size_t k = 0; k < plain.size(); ++k)
        result[k] = (ratio * plain[k] + (1.0 - ratio) * lagged[k]) / scale;
    return result;
}

struct Polynomial {
    std::vector<double> coefficients;
    double sse = std::numeric_limits<double>::infinity();
};

// The polynomial, and a drift linear in time, which is what remains of the oscillator's
// start-up; the fit leaves the drift out. A quadratic drift trades off against the lags.
Polynomial fit_polynomial(const std::vector<double>& a, const std::vector<double>& b,
                          const std::vector<double>& drift, const std::vector<double>& target)
{
    const std::size_t count = target.size();
    std::vector<std::vector<double>> columns(7, std::vector<double>(count));
    for (std::size_t k = 0; k < count; ++k) {
        columns[0][k] = 1.0;
        columns[1][k] = a[k];
        columns[2][k] = b[k];
        columns[3][k] = a[k] * a[k];
        columns[4][k] = b[k] * b[k];
        columns[5][k] = a[k] * b[k];
        columns[6][k] = drift[k];
    }
    Polynomial result;
    if (!least_squares(columns, target, result.coefficients, result.sse))
        result.sse = std::numeric_limits<double>::infinity();
    return result;
}

// Best lead-lag of one path with the other held, over a ratio grid and the given lagged means
void search_lag(const LagPath& moving, const std::vector<std::vector<double>>& lagged, const std::vector<double>& taus,
                double ratio_low, double ratio_high, double ratio_step, double scale,
                const std::vector<double>& other, bool moving_first, const std::vector<double>& drift,
                const std::vector<double>& target, Lag& best, double& best_sse)
{
    const int steps = static_cast<int>(std::lround((ratio_high - ratio_low) / ratio_step));
    for (std::size_t j = 0; j < taus.size(); ++j) {
        for (int i = 0; i <= steps; ++i) {
            const double ratio = std::min(highest_ratio, std::max(lowest_ratio, ratio_low + i * ratio_step));
            const std::vector<double> path = effective(moving.plain(), lagged[j], ratio, scale);
            const Polynomial fit = moving_first ? fit_polynomial(path, other, drift, target)
                                                : fit_polynomial(other, path, drift, target);
            if (fit.sse < best_sse) {
                best_sse = fit.sse;
                best = {ratio, taus[j]};
            }
        }
    }
}

std::vector<std::vector<double>> lagged_means(const LagPath& path, const std::vector<double>& taus)
{
    std::vector<std::vector<double>> result;
    for (double tau : taus)
        result.push_back(path.lagged(tau));
    return result;
}

std::vector<double> fine_taus(double tau)
{
    const double longest = tau_grid().back();
    std::vector<double> taus;
    for (int i = -10; i <= 10; ++i)
        taus.push_back(std::min(longest, tau * std::pow(10.0, i / 200.0)));
    return taus;
}

// Plateaus: spans of at least least_plateau in which neither control moves by more than step_limit
struct Plateau {
    double begin = 0.0;
    double end = 0.0;
};

std::vector<Plateau> plateaus(const std::vector<double>& time, const std::vector<double>& vint,
                              const std::vector<double>& vprop, std::size_t first)
{
    std::vector<Plateau> found;
    std::size_t start = first;
    auto close = [&](std::size_t last) {
        if (time[last] - time[start] >= least_plateau)
            found.push_back({time[start], time[last]});
    };
    for (std::size_t i = first + 1; i < time.size(); ++i) {
        if (std::fabs(vint[i] - vint[start]) > step_limit || std::fabs(vprop[i] - vprop[start]) > step_limit) {
            close(i - 1);
            start = i;
        }
    }
    close(time.size() - 1);
    return found;
}

// Capacitance at v0 from the charge a control source has delivered at the end of each
// plateau: charge = q0 + C (v - v0) + C2 (v - v0)^2 + drift (t - t0)
double fit_load(const std::vector<double>& time, const std::vector<double>& current,
                const std::vector<double>& control, double origin, const std::vector<Plateau>& spans,
                std::size_t first, const std::string& name)
{
    std::vector<double> charge(time.size(), 0.0);
    for (std::size_t i = first + 1; i < time.size(); ++i)
        charge[i] = charge[i - 1] - 0.5 * (current[i] + current[i - 1]) * (time[i] - time[i - 1]);

    std::vector<std::vector<double>> columns(4);
    std::vector<double> target;
    for (const Plateau& span : spans) {
        const double begin = span.end - charge_window;
        const double offset = mean_over(time, control, begin, span.end) - origin;
        columns[0].push_back(1.0);
        columns[1].push_back(offset);
        columns[2].push_back(offset * offset);
        columns[3].push_back(span.end - spans.front().end);
        target.push_back(mean_over(time, charge, begin, span.end));
    }
    std::vector<double> solution;
    double sse = 0.0;
    if (!least_squares(columns, target, solution, sse))
        throw MeasureError("the plateaus do not hold " + name + " at three levels");
    return solution[1];
}

double largest_magnitude(const std::vector<double>& value, std::size_t first)
{
    double peak = 0.0;
    for (std::size_t i = first; i < value.size(); ++i)
        peak = std::max(peak, std::fabs(value[i]));
    return peak;
}

}  // namespace

std::vector<double> lowpass(const std::vector<double>& time, const std::vector<double>& input, double tau,
                            std::size_t first)
{
    return lowpass(time, input, tau, first, input[first]);
}

std::vector<double> lowpass(const std::vector<double>& time, const std::vector<double>& input, double tau,
                            std::size_t first, double start)
{
    std::vector<double> output(input);
    output[first] = start;
    for (std::size_t i = first + 1; i < input.size(); ++i) {
        const double step = time[i] - time[i - 1];
        const double decay = std::exp(-step / tau);
        const double ramp = step > 0.0 ? 1.0 - tau / step * (1.0 - decay) : 0.0;
        output[i] = decay * output[i - 1] + (1.0 - decay) * input[i - 1] + ramp * (input[i] - input[i - 1]);
    }
    return output;
}

VcoFit fit_vco(const VcoRecord& record, double from, double vint0, double vprop0)
{
    const std::vector<double>& time = record.time;
    const std::size_t rows = time.size();
    const std::vector<double>& pin_i = record.vint_pin.empty() ? record.vint : record.vint_pin;
    const std::vector<double>& pin_p = record.vprop_pin.empty() ? record.vprop : record.vprop_pin;
    for (const std::vector<double>* column :
         {&record.tank, &record.vint, &record.vprop, &record.iint, &record.iprop, &pin_i, &pin_p})
        if (column->size() != rows)
            throw MeasureError("fit record columns differ in length");
    if (rows < 2 || from < time.front() || from >= time.back())
        throw MeasureError("--from lies outside the fit record");
    const std::size_t first = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from) - time.begin()) - 1;

    // cycles from the tank's rising zero crossings
    const double peak = largest_magnitude(record.tank, first);
    if (peak == 0.0)
        throw MeasureError("the tank carries no swing after --from");
    std::vector<double> crossings;
    for (double t : rising_edges(time, record.tank, 0.0, edge_hysteresis * peak))
        if (t >= from)
            crossings.push_back(t);
    if (crossings.size() < least_cycles + 1)
        throw MeasureError("only " + std::to_string(crossings.empty() ? 0 : crossings.size() - 1)
                           + " oscillator cycles after --from, at least " + std::to_string(least_cycles) + " needed");
    // A cycle in which a source steps has a mean frequency that no polynomial of the
    // mean controls gives, so it is left out. The pins' ripple at twice the tank
    // frequency would leave out every cycle, so the steps are found on the sources.
    const std::vector<double> di = offsets(pin_i, vint0);
    const std::vector<double> dp = offsets(pin_p, vprop0);
    CycleMeans means(time, crossings);
    means.leave_out_steps(offsets(record.vint, vint0), step_limit);
    means.leave_out_steps(offsets(record.vprop, vprop0), step_limit);
    std::vector<double> periods;
    for (std::size_t k = 0; k + 1 < crossings.size(); ++k)
        periods.push_back(crossings[k + 1] - crossings[k]);
    std::vector<double> frequency;
    double mean_frequency = 0.0;
    for (double period : means.select(periods)) {
        frequency.push_back(1.0 / period);
        mean_frequency += frequency.back();
    }
    if (frequency.size() < least_cycles)
        throw MeasureError("only " + std::to_string(frequency.size()) + " oscillator cycles without a step");
    mean_frequency /= static_cast<double>(frequency.size());
    std::vector<double> target = offsets(frequency, mean_frequency);

    const double scale_i = largest_magnitude(di, first);
    const double scale_p = largest_magnitude(dp, first);
    if (scale_i < 1e-4 || scale_p < 1e-4)
        throw MeasureError("vint or vprop is not stepped after --from");
    // The lags start settled at the first cycle's mean, because a pin's ripple would
    // start them off by its value in that row.
    const LagPath path_i(time, di, first, mean_over(time, di, crossings[0], crossings[1]), means);
    const LagPath path_p(time, dp, first, mean_over(time, dp, crossings[0], crossings[1]), means);

    // drift, in time from --from
    std::vector<double> middles;
    for (std::size_t k = 0; k + 1 < crossings.size(); ++k)
        middles.push_back(0.5 * (crossings[k] + crossings[k + 1]) - from);
    const std::vector<double> drift = means.select(middles);

    // both lead-lags, by turns, on the coarse grid
    const std::vector<double> taus = tau_grid();
    const std::vector<std::vector<double>> lagged_i = lagged_means(path_i, taus);
    const std::vector<std::vector<double>> lagged_p = lagged_means(path_p, taus);
    Lag lag_i;
    Lag lag_p;
    double sse = std::numeric_limits<double>::infinity();
    for (int round = 0; round < 6; ++round) {
        const Lag before_i = lag_i;
        const Lag before_p = lag_p;
        const std::vector<double> fixed_p = effective(path_p.plain(), path_p.lagged(lag_p.tau), lag_p.ratio, scale_p);
        search_lag(path_i, lagged_i, taus, lowest_ratio, highest_ratio, 0.01, scale_i, fixed_p, true, drift, target,
                   lag_i, sse);
        const std::vector<double> fixed_i = effective(path_i.plain(), path_i.lagged(lag_i.tau), lag_i.ratio, scale_i);
        search_lag(path_p, lagged_p, taus, lowest_ratio, highest_ratio, 0.01, scale_p, fixed_i, false, drift, target,
                   lag_p, sse);
        if (round > 0 && before_i.ratio == lag_i.ratio && before_i.tau == lag_i.tau && before_p.ratio == lag_p.ratio
            && before_p.tau == lag_p.tau)
            break;
    }
    if (!std::isfinite(sse))
        throw MeasureError("the fit record does not separate the polynomial terms");

    // finer grid about the best
    for (int round = 0; round < 2; ++round) {
        const std::vector<double> fine_i = fine_taus(lag_i.tau);
        const std::vector<double> fixed_p = effective(path_p.plain(), path_p.lagged(lag_p.tau), lag_p.ratio, scale_p);
        search_lag(path_i, lagged_means(path_i, fine_i), fine_i, lag_i.ratio - 0.01, lag_i.ratio + 0.01, 0.0005,
                   scale_i, fixed_p, true, drift, target, lag_i, sse);
        const std::vector<double> fine_p = fine_taus(lag_p.tau);
        const std::vector<double> fixed_i = effective(path_i.plain(), path_i.lagged(lag_i.tau), lag_i.ratio, scale_i);
        search_lag(path_p, lagged_means(path_p, fine_p), fine_p, lag_p.ratio - 0.01, lag_p.ratio + 0.01, 0.0005,
                   scale_p, fixed_i, false, drift, target, lag_p, sse);
    }

    const std::vector<double> a = effective(path_i.plain(), path_i.lagged(lag_i.tau), lag_i.ratio, scale_i);
    const std::vector<double> b = effective(path_p.plain(), path_p.lagged(lag_p.tau), lag_p.ratio, scale_p);
    const Polynomial polynomial = fit_polynomial(a, b, drift, target);
    const std::vector<double>& c = polynomial.coefficients;

    VcoFit fit;
    fit.f0 = mean_frequency + c[0];
    fit.ki = c[1] / scale_i;
    fit.kp = c[2] / scale_p;
    fit.kii = c[3] / (scale_i * scale_i);
    fit.kpp = c[4] / (scale_p * scale_p);
    fit.kip = c[5] / (scale_i * scale_p);
    fit.ki_ratio = lag_i.ratio;
    fit.ki_tau = lag_i.tau;
    fit.kp_ratio = lag_p.ratio;
    fit.kp_tau = lag_p.tau;
    fit.drift = c[6];
    fit.cycles = frequency.size();
    fit.rms = std::sqrt(polynomial.sse / static_cast<double>(frequency.size()));

    if (!(fit.ki > 0.0) || !(fit.kp > 0.0))
        throw MeasureError("the fit gives ki = " + std::to_string(fit.ki * 1e-6) + " MHz/V and kp = "
                           + std::to_string(fit.kp * 1e-6)
                           + " MHz/V; the oscillator must rise with both controls");
    for (const Lag& lag : {lag_i, lag_p})
        if (lag.ratio <= lowest_ratio + 1e-9)
            throw MeasureError("a lead-lag ratio sits at the bottom of its range, " + std::to_string(lowest_ratio));

    const std::vector<Plateau> spans = plateaus(time, record.vint, record.vprop, first);
    if (spans.size() < least_plateaus)
        throw MeasureError("only " + std::to_string(spans.size()) + " plateaus of at least "
                           + std::to_string(least_plateau * 1e9) + " ns after --from");
    fit.cint = fit_load(time, record.iint, record.vint, vint0, spans, first, "vint");
    fit.cprop = fit_load(time, record.iprop, record.vprop, vprop0, spans, first, "vprop");
    fit.plateaus = spans.size();
    if (!(fit.cint > 0.0) || !(fit.cprop > 0.0))
        throw MeasureError("the charge record gives a varactor load that is not positive (vint "
                           + std::to_string(fit.cint * 1e12) + " pF, vprop " + std::to_string(fit.cprop * 1e12)
                           + " pF)");
    return fit;
}

double channel_offset(const VcoFit& fit, double target)
{
    const double gap = target - fit.f0;
    double offset = gap / fit.ki;
    if (fit.kii != 0.0) {
        const double discriminant = fit.ki * fit.ki + 4.0 * fit.kii * gap;
        if (discriminant < 0.0)
            throw MeasureError("the fit never reaches the target at vprop0");
        const double root = std::sqrt(discriminant);
        const double upper = (-fit.ki + root) / (2.0 * fit.kii);
        const double lower = (-fit.ki - root) / (2.0 * fit.kii);
        offset = std::fabs(upper) < std::fabs(lower) ? upper : lower;
    }
    return offset;
}

int run_vcofit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& /*err*/)
{
    const Arguments options(arguments, {"record", "tank", "vint", "vprop", "iint", "iprop", "vint-pin", "vprop-pin",
                                        "from", "vint0", "vprop0", "band", "tstep", "div-delay", "target", "out"});
    const double from = options.number("from");
    const double vint0 = options.number("vint0");
    const double vprop0 = options.number("vprop0");
    const long long band = options.integer("band");
    const double tstep = options.number("tstep");
    const double div_delay = options.number("div-delay");
    const std::string path = options.text("out");
    if (band < 0 || band > 15)
        throw MeasureError("--band must lie in 0 to 15");
    if (!(tstep > 0.0) || !(div_delay > 0.0))
        throw MeasureError("--tstep and --div-delay must be positive");

    const Record record = Record::read(options.text("record"));
    VcoRecord columns;
    columns.time = record.time();
    columns.tank = record.column(options.text("tank"));
    columns.vint = record.column(options.text("vint"));
    columns.vprop = record.column(options.text("vprop"));
    columns.iint = record.column(options.text("iint"));
    columns.iprop = record.column(options.text("iprop"));
    if (options.has("vint-pin") != options.has("vprop-pin"))
        throw MeasureError("--vint-pin and --vprop-pin go together");
    if (options.has("vint-pin")) {
        columns.vint_pin = record.column(options.text("vint-pin"));
        columns.vprop_pin = record.column(options.text("vprop-pin"));
    }
    const VcoFit fit = fit_vco(columns, from, vint0, vprop0);

    std::ostringstream figures;
    figures << std::setprecision(6);
    figures << "f0_mhz = " << std::fixed << std::setprecision(4) << fit.f0 * 1e-6 << "\n";
    figures << std::setprecision(3);
    figures << "ki_mhz_per_v = " << fit.ki * 1e-6 << "\n";
    figures << "kp_mhz_per_v = " << fit.kp * 1e-6 << "\n";
    figures << "kii_mhz_per_v2 = " << fit.kii * 1e-6 << "\n";
    figures << "kpp_mhz_per_v2 = " << fit.kpp * 1e-6 << "\n";
    figures << "kip_mhz_per_v2 = " << fit.kip * 1e-6 << "\n";
    figures << "ki_hf_ratio = " << fit.ki_ratio << "\n";
    figures << "ki_tau_ns = " << fit.ki_tau * 1e9 << "\n";
    figures << "kp_hf_ratio = " << fit.kp_ratio << "\n";
    figures << "kp_tau_ns = " << fit.kp_tau * 1e9 << "\n";
    figures << "cint_pf = " << fit.cint * 1e12 << "\n";
    figures << "cprop_pf = " << fit.cprop * 1e12 << "\n";
    figures << "fit_rms_khz = " << fit.rms * 1e-3 << "\n";
    figures << "drift_khz_per_us = " << fit.drift * 1e-9 << "\n";
    figures << "fit_cycles = " << fit.cycles << "\n";
    figures << "fit_plateaus = " << fit.plateaus << "\n";
    if (options.has("target")) {
        const double offset = channel_offset(fit, options.number("target"));
        if (std::fabs(offset) > 0.3)
            throw MeasureError("the channel's vint lies " + std::to_string(offset) + " V from vint0, outside the fit");
        figures << std::setprecision(5) << "vint_channel_v = " << vint0 + offset << "\n";
    }

    std::ofstream file(path);
    file << std::setprecision(10);
    file << "band = " << band << "\n"
         << "tstep_s = " << tstep << "\n"
         << "vint0_v = " << vint0 << "\n"
         << "vprop0_v = " << vprop0 << "\n"
         << "f0_hz = " << fit.f0 << "\n"
         << "ki_hz_per_v = " << fit.ki << "\n"
         << "kp_hz_per_v = " << fit.kp << "\n"
         << "kii_hz_per_v2 = " << fit.kii << "\n"
         << "kpp_hz_per_v2 = " << fit.kpp << "\n"
         << "kip_hz_per_v2 = " << fit.kip << "\n"
         << "ki_hf_ratio = " << fit.ki_ratio << "\n"
         << "ki_tau_s = " << fit.ki_tau << "\n"
         << "kp_hf_ratio = " << fit.kp_ratio << "\n"
         << "kp_tau_s = " << fit.kp_tau << "\n"
         << "cint_f = " << fit.cint << "\n"
         << "cprop_f = " << fit.cprop << "\n"
         << "div_delay_s = " << div_delay << "\n";
    if (!file)
        throw MeasureError("cannot write the fit " + path);
    out << figures.str();
    return 0;
}

}  // namespace lifsynth
