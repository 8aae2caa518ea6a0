// Self-checking bench of the control logic, closed around the loop model
#include <algorithm>
#include <cmath>
#include <functional>
#include <iomanip>
#include <sstream>

#include "cli.hpp"
#include "figures.hpp"
#include "options.hpp"

namespace lifsynth::model {

namespace {

constexpr double twenty_us = 20e-6;
constexpr double calibration_limit = 60e-6;
constexpr double lock_limit = 40e-6;

struct Verdict {
    bool pass = false;
    std::string detail;
};

std::string format(double value, int digits = 2)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

double started(Loop& loop)
{
    loop.run_until(loop.time() + 1e-6, [&] { return !loop.controller().writes_pending(); });
    return loop.time();
}

// Reference edges at which an output rose, from now until limit
struct Watch {
    Watch() = default;
    explicit Watch(const ControlOutputs& out) : close(out.close), locked(out.locked), lost(out.lost) {}

    int close_rises = 0;
    int lock_rises = 0;
    int lost_rises = 0;
    bool close = false;
    bool locked = false;
    bool lost = false;

    void look(const ControlOutputs& out)
    {
        close_rises += out.close && !close;
        lock_rises += out.locked && !locked;
        lost_rises += out.lost && !lost;
        close = out.close;
        locked = out.locked;
        lost = out.lost;
    }
};

bool run_watched(Loop& loop, double limit, Watch& watch, const std::function<bool()>& done = nullptr)
{
    return loop.run_until(limit, [&] {
        watch.look(loop.outputs());
        return done && done();
    });
}

// Band whose v_mid frequency lies nearest f
int nearest_band(const LoopParameters& p, double f)
{
    int best = 0;
    for (int band = 1; band < band_count; ++band)
        if (std::fabs(p.curve(band).at(p.v_mid) - f) < std::fabs(p.curve(best).at(p.v_mid) - f))
            best = band;
    return best;
}

// cold start to lock; returns the lock time from the start write, or negative
double lock_from_cold(Loop& loop, const Channel& channel, bool fractional)
{
    loop.run_cycles(4);
    program(loop, channel, fractional);
    const double start = started(loop);
    loop.run_cycles(4);
    if (!loop.run_until(start + calibration_limit + lock_limit, [&] { return loop.outputs().locked; }))
        return -1.0;
    return loop.time() - start;
}

Verdict unreachable_channel(const LoopParameters& p)
{
    Loop loop(p);
    const double top = p.curve(band_count - 1).at(p.vint_max);
    const Channel channel{static_cast<int>(std::ceil((top + 40e6) / p.fref)), 0};
    loop.run_cycles(4);
    program(loop, channel, false);
    const double start = started(loop);
    Watch watch;
    run_watched(loop, start + calibration_limit, watch,
                [&] { return loop.outputs().cal_fail || loop.outputs().cal_done; });
    const bool failed = loop.outputs().cal_fail && !loop.outputs().cal_done;
    const double failed_at = loop.time() - start;
    run_watched(loop, loop.time() + twenty_us, watch);
    const ControlOutputs& out = loop.outputs();
    Verdict verdict;
    verdict.pass = failed && watch.close_rises == 0 && watch.lock_rises == 0 && out.en && out.hold && !out.close;
    verdict.detail = format(channel.ratio() * p.fref / 1e6, 1) + " MHz, " + format(top / 1e6, 1)
                     + " MHz at the top of band 15: cal_fail " + std::to_string(out.cal_fail) + " at "
                     + format(failed_at * 1e6) + " us, loop closed " + std::to_string(watch.close_rises)
                     + " times, locked " + std::to_string(watch.lock_rises) + " times in the next 20 us";
    return verdict;
}

Verdict lock_held(const LoopParameters& p, double frequency, bool fractional)
{
    Loop loop(p);
    const Channel channel = channel_of(frequency, p.fref);
    const double lock = lock_from_cold(loop, channel, fractional);
    Watch watch(loop.outputs());
    const double phase = loop.phase();
    const double since = loop.time();
    run_watched(loop, loop.time() + twenty_us, watch);
    const double error = (loop.phase() - phase) / (loop.time() - since) - channel.ratio() * p.fref;
    Verdict verdict;
    verdict.pass = lock > 0.0 && loop.outputs().locked && !loop.outputs().lost && watch.lost_rises == 0
                   && watch.lock_rises == 0;
    verdict.detail = "locked " + format(lock * 1e6) + " us after the start, " + std::to_string(watch.lock_rises)
                     + " more rises, then locked "
                     + std::to_string(loop.outputs().locked) + " lost " + std::to_string(loop.outputs().lost)
                     + " after 20 us, mean frequency error over them " + format(error, 1) + " Hz";
    return verdict;
}

Verdict extra_divider_edge(const LoopParameters& p, double frequency, bool fractional)
{
    Loop loop(p);
    const Channel channel = channel_of(frequency, p.fref);
    const double lock = lock_from_cold(loop, channel, fractional);
    Verdict verdict;
    if (lock < 0.0) {
        verdict.detail = "never locked";
        return verdict;
    }
    loop.run_cycles(100);
    loop.inject_divider_edge(2e-9);
    Watch watch(loop.outputs());
    run_watched(loop, loop.time() + 12 * loop.reference_period(), watch, [&] { return loop.outputs().lost; });
    const double after = (loop.time() - loop.injected_edge()) / loop.reference_period();
    verdict.pass = loop.injected_edge() > 0.0 && loop.outputs().lost && !loop.outputs().locked && after <= 3.0;
    verdict.detail = "lost " + std::to_string(loop.outputs().lost) + " locked " + std::to_string(loop.outputs().locked)
                     + ", " + format(after) + " reference cycles after the extra edge";
    return verdict;
}

Verdict residual_at_closure(const LoopParameters& p)
{
    // The band is forced and the channel placed 10 MHz under its v_mid frequency,
    // so the loop closes from the preset 10 MHz off.
    const int forced = std::min(nearest_band(p, 1842.0e6) + 1, band_count - 1);
    const double frequency = std::round((p.curve(forced).at(p.v_mid) - 10e6) / 0.2e6) * 0.2e6;
    const Channel channel = channel_of(frequency, p.fref);
    const double residual = p.curve(forced).at(p.v_mid) - channel.ratio() * p.fref;

    LoopOptions modulated_options;
    Loop modulated(p, modulated_options);
    modulated.write(reg::force, reg::force_band(forced));
    const double lock = lock_from_cold(modulated, channel, true);

    LoopOptions twin_options;
    twin_options.exact_ratio = true;
    twin_options.record_cycles = true;
    Loop twin(p, twin_options);
    twin.write(reg::force, reg::force_band(forced));
    twin.run_cycles(4);
    program(twin, channel, true);
    const double start = started(twin);
    twin.run_until(start + calibration_limit + lock_limit);
    const double settled = settled_from(twin.cycles, start, channel.ratio() * p.fref, 1e3);

    Verdict verdict;
    verdict.pass = std::fabs(residual) > 9.8e6 && lock > 0.0 && settled > 0.0 && lock >= settled - start;
    verdict.detail = "band " + std::to_string(forced) + ", " + format(residual / 1e6) + " MHz off at closure: locked "
                     + format(lock * 1e6) + " us, twin within 1 kHz from " + format((settled - start) * 1e6)
                     + " us after the start";
    return verdict;
}

Verdict near_band_step(const LoopParameters& p, int band, int direction)
{
    const double from = p.curve(band).at(p.v_mid);
    const double to = p.curve(band + direction).at(p.v_mid);
    const double frequency = from + 0.95 * (to - from);
    Loop loop(p);
    const Channel channel = channel_of(frequency, p.fref);
    const double lock = lock_from_cold(loop, channel, true);
    const int expected = nearest_band(p, channel.ratio() * p.fref);
    Verdict verdict;
    verdict.pass = lock > 0.0 && loop.outputs().band == expected && expected == band + direction;
    verdict.detail = format(channel.ratio() * p.fref / 1e6, 3) + " MHz, 0.95 of the step from band "
                     + std::to_string(band) + ": band " + std::to_string(loop.outputs().band) + " (nearest "
                     + std::to_string(expected) + "), locked " + format(lock * 1e6) + " us";
    return verdict;
}

// trim code that a hop must set from the calibration's Kv counts
int hop_code(std::uint32_t kv, double ratio_cal, double ratio_new)
{
    const double low = kv & 0x7ff;
    const double high = (kv >> 16) & 0x7ff;
    const double level = 32.0 * std::log2(24.375 / (high - low)) + 96.0 * std::log2(ratio_cal / ratio_new);
    return std::clamp(32 + static_cast<int>(std::floor(level + 0.5)), 0, trim_codes - 1);
}

Verdict hop_and_back(const LoopParameters& p)
{
    Loop loop(p);
    const Channel low = channel_of(1805.0e6, p.fref);
    const Channel high = channel_of(1880.0e6, p.fref);
    const double cold = lock_from_cold(loop, low, true);
    const int cold_band = loop.outputs().band;
    const int cold_trim = loop.outputs().trimp;
    const std::uint32_t kv = loop.read(reg::kv);
    loop.run_cycles(200);

    program(loop, high, true);
    double start = started(loop);
    loop.run_cycles(4);
    const bool up_locked = loop.run_until(start + calibration_limit + lock_limit, [&] { return loop.outputs().locked; });
    const int up_band = loop.outputs().band;
    const int up_trim = loop.outputs().trimp;
    const double up_time = loop.time() - start;
    const int up_expected = hop_code(kv, low.ratio(), high.ratio());
    loop.run_cycles(200);

    program(loop, low, true);
    start = started(loop);
    loop.run_cycles(4);
    const bool back_locked = loop.run_until(start + calibration_limit + lock_limit, [&] { return loop.outputs().locked; });

    Verdict verdict;
    verdict.pass = cold > 0.0 && up_locked && back_locked && up_band == nearest_band(p, high.ratio() * p.fref)
                   && up_trim == up_expected && up_trim < cold_trim && loop.outputs().band == cold_band
                   && loop.outputs().trimp == cold_trim;
    verdict.detail = "cold band " + std::to_string(cold_band) + " trim " + std::to_string(cold_trim) + "; up: band "
                     + std::to_string(up_band) + " trim " + std::to_string(up_trim) + " (expected "
                     + std::to_string(up_expected) + "), locked " + format(up_time * 1e6) + " us; back: band "
                     + std::to_string(loop.outputs().band) + " trim " + std::to_string(loop.outputs().trimp)
                     + ", locked " + std::to_string(back_locked);
    return verdict;
}

Verdict forced_out_of_reach(const LoopParameters& p)
{
    // a band whose top lies at least 20 MHz under the channel
    const double frequency = 1842.0e6;
    int forced = -1;
    for (int band = band_count - 1; band >= 0; --band)
        if (p.curve(band).at(p.vint_max) < frequency - 20e6) {
            forced = band;
            break;
        }
    Verdict verdict;
    if (forced < 0) {
        verdict.detail = "no band lies 20 MHz under the channel";
        return verdict;
    }
    Loop loop(p);
    loop.write(reg::force, reg::force_band(forced));
    loop.run_cycles(4);
    const Channel channel = channel_of(frequency, p.fref);
    program(loop, channel, true);
    const double start = started(loop);
    Watch watch;
    run_watched(loop, start + 100e-6, watch);
    const double short_by = channel.ratio() * p.fref - loop.frequency();
    verdict.pass = watch.close_rises == 1 && watch.lock_rises == 0 && !loop.outputs().locked && short_by > 5e6;
    verdict.detail = "band " + std::to_string(forced) + ", VCO " + format(short_by / 1e6, 1)
                     + " MHz short after 100 us, loop closed " + std::to_string(watch.close_rises) + " times, locked "
                     + std::to_string(watch.lock_rises) + " times";
    return verdict;
}

// Highest frequency of a band, with vint at its rail and vprop as high as the
// proportional pump can drive it, seen in a run whose channel lies far above
double band_top(const LoopParameters& p, int band)
{
    Loop loop(p);
    loop.write(reg::force, reg::force_band(band));
    loop.run_cycles(4);
    program(loop, channel_of(p.curve(band).at(p.vint_max) + 30e6, p.fref), true);
    const double start = started(loop);
    loop.run_until(start + 30e-6);
    double vprop = loop.vprop();
    loop.run_until(start + 60e-6, [&] {
        vprop = std::max(vprop, loop.vprop());
        return false;
    });
    return p.vco_frequency(band, p.vint_max, vprop);
}

Verdict short_at_rails(const LoopParameters& p)
{
    // The band whose v_mid frequency lies 35 MHz under 1842 MHz reaches about
    // 1842 MHz with vint and vprop at their rails. Below that top, vprop alone
    // holds the channel with a large phase offset. 1.25 MHz above it the VCO
    // falls about 1.4 MHz short, since vprop leaves its rail in every slip, and
    // the slips come over 1000 cycles apart.
    const int forced = nearest_band(p, 1842.0e6 - 35e6);
    const Channel channel = channel_of(band_top(p, forced) + 1.25e6, p.fref);
    const double target = channel.ratio() * p.fref;

    Loop loop(p);
    loop.write(reg::force, reg::force_band(forced));
    loop.run_cycles(4);
    program(loop, channel, true);
    const double start = started(loop);
    Watch watch;
    run_watched(loop, start + 100e-6, watch, [&] { return loop.outputs().close; });
    const double closed = loop.time();
    const std::uint32_t settle = loop.read(reg::settle);
    run_watched(loop, closed + (settle + 64) * loop.reference_period(), watch);

    // after the settle wait: mean frequency, rail and vprop
    const double phase = loop.phase();
    const double since = loop.time();
    long cycles = 0;
    long off_rail = 0;
    double vprop_sum = 0.0;
    run_watched(loop, start + 100e-6, watch, [&] {
        ++cycles;
        off_rail += !loop.vint_at_rail();
        vprop_sum += loop.vprop();
        return false;
    });
    const double short_by = target - (loop.phase() - phase) / (loop.time() - since);
    const double slip_interval = channel.ratio() * p.fref / short_by;
    const ControlOutputs& out = loop.outputs();

    Verdict verdict;
    verdict.pass = watch.close_rises == 1 && watch.lock_rises == 0 && !out.locked && out.lost && cycles >= 3000
                   && off_rail == 0 && short_by >= 1e6 && short_by <= 2e6;
    verdict.detail = "band " + std::to_string(forced) + ", " + format(target / 1e6, 3) + " MHz, VCO "
                     + format(short_by / 1e6) + " MHz short (a slip every " + format(slip_interval, 0)
                     + " cycles) over " + std::to_string(cycles) + " cycles after the settle wait, vint off its rail in "
                     + std::to_string(off_rail) + ", mean vprop " + format(vprop_sum / std::max(cycles, 1L), 3)
                     + " V; locked " + std::to_string(watch.lock_rises) + " times, lost " + std::to_string(out.lost);
    return verdict;
}

// A start the divider cannot follow, written to a loop locked at 1842.0 MHz
Verdict refused_start(const LoopParameters& p, int integer, std::uint32_t ctrl)
{
    Loop loop(p);
    const double lock = lock_from_cold(loop, channel_of(1842.0e6, p.fref), true);
    loop.write(reg::integer, static_cast<std::uint32_t>(integer));
    loop.write(reg::ctrl, ctrl);
    const double start = started(loop);
    loop.run_cycles(4);
    Watch watch(loop.outputs());
    int p_low = loop.outputs().p;
    int p_high = p_low;
    int loaded_low = loop.controller().loaded_integer();
    int loaded_high = loaded_low;
    run_watched(loop, start + twenty_us, watch, [&] {
        p_low = std::min(p_low, loop.outputs().p);
        p_high = std::max(p_high, loop.outputs().p);
        loaded_low = std::min(loaded_low, loop.controller().loaded_integer());
        loaded_high = std::max(loaded_high, loop.controller().loaded_integer());
        return false;
    });
    const bool error = (loop.read(reg::status) & reg::status_cfg_err) != 0;
    const ControlOutputs& out = loop.outputs();
    Verdict verdict;
    verdict.pass = lock > 0.0 && error && watch.close_rises == 0 && watch.lock_rises == 0 && !out.close
                   && !out.locked && !out.en && p_low >= 8 && p_high <= 31 && loaded_low >= 8 && loaded_high <= 31;
    verdict.detail = "locked " + format(lock * 1e6) + " us, then cfg_err " + std::to_string(error) + ", en "
                     + std::to_string(out.en) + ", loop closed " + std::to_string(watch.close_rises)
                     + " times and locked " + std::to_string(watch.lock_rises) + " times in 20 us, p "
                     + std::to_string(p_low) + " to " + std::to_string(p_high) + ", divider's INT "
                     + std::to_string(loaded_low) + " to " + std::to_string(loaded_high);
    return verdict;
}

}  // namespace

int run_logic(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Options options(arguments, {"params"});
    const LoopParameters p = LoopParameters::read(options.text("params"));
    p.require_every_band("the logic bench");
    const int middle = nearest_band(p, 1842.0e6);

    const std::vector<std::pair<std::string, std::function<Verdict()>>> cases = {
        {"channel no band reaches", [&] { return unreachable_channel(p); }},
        {"fractional lock held 20 us", [&] { return lock_held(p, 1842.0e6, true); }},
        {"integer lock held 20 us", [&] { return lock_held(p, 1872.0e6, false); }},
        {"extra divider edge, fractional", [&] { return extra_divider_edge(p, 1842.0e6, true); }},
        {"extra divider edge, integer", [&] { return extra_divider_edge(p, 1872.0e6, false); }},
        {"10 MHz residual at closure", [&] { return residual_at_closure(p); }},
        {"0.95 of a step above a band", [&] { return near_band_step(p, middle, 1); }},
        {"0.95 of a step below a band", [&] { return near_band_step(p, middle, -1); }},
        {"hop up the band and back", [&] { return hop_and_back(p); }},
        {"forced band out of reach", [&] { return forced_out_of_reach(p); }},
        {"1 to 2 MHz short at both rails", [&] { return short_at_rails(p); }},
        {"INT 10 in fractional mode", [&] { return refused_start(p, 10, reg::mode_fractional | reg::start); }},
        {"INT 28 in fractional mode", [&] { return refused_start(p, 28, reg::mode_fractional | reg::start); }},
        {"mode 3", [&] { return refused_start(p, 17, 3 | reg::start); }},
    };

    int failures = 0;
    for (const auto& [name, run] : cases) {
        const Verdict verdict = run();
        failures += !verdict.pass;
        out << (verdict.pass ? "pass  " : "FAIL  ") << name << ": " << verdict.detail << "\n";
    }
    out << "failures = " << failures << "\n";
    out << "cases = " << cases.size() << "\n";
    return 0;
}

}  // namespace lifsynth::model
