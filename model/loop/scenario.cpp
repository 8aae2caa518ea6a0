#include "scenario.hpp"

#include <cmath>

namespace lifsynth::model {

Channel channel_of(double frequency, double fref)
{
    const double ratio = frequency / fref;
    Channel channel;
    channel.integer = static_cast<int>(std::floor(ratio));
    const double fraction = std::round((ratio - channel.integer) * two_to_24);
    if (fraction >= two_to_24) {
        ++channel.integer;
        channel.fraction = 0;
    } else {
        channel.fraction = static_cast<std::uint32_t>(fraction);
    }
    return channel;
}

std::vector<double> band_channels()
{
    std::vector<double> channels;
    for (int i = 0; i < 376; ++i)
        channels.push_back(1805.0e6 + 0.2e6 * i);
    return channels;
}

void program(Loop& loop, const Channel& channel, bool fractional)
{
    loop.write(reg::integer, static_cast<std::uint32_t>(channel.integer));
    loop.write(reg::fraction, channel.fraction);
    loop.write(reg::ctrl, (fractional ? reg::mode_fractional : reg::mode_integer) | reg::start);
}

Calibration await_calibration(Loop& loop, double limit)
{
    const double start = loop.time();
    // the start write lands one reference edge after the others
    loop.run_until(limit, [&] { return !loop.controller().writes_pending(); });
    loop.run_cycles(2);
    loop.run_until(limit, [&] { return loop.outputs().cal_done || loop.outputs().cal_fail; });
    Calibration result;
    result.done = loop.outputs().cal_done;
    result.failed = loop.outputs().cal_fail;
    result.band = loop.outputs().band;
    result.trim = loop.outputs().trimp;
    result.time = loop.time() - start;
    return result;
}

double settled_from(const std::vector<CycleSample>& cycles, double begin, double target, double tolerance)
{
    double from = -1.0;
    bool inside_at_end = false;
    for (std::size_t k = 1; k < cycles.size(); ++k) {
        if (cycles[k - 1].time < begin)
            continue;
        const double f = (cycles[k].phase - cycles[k - 1].phase) / (cycles[k].time - cycles[k - 1].time);
        const bool inside = std::fabs(f - target) <= tolerance;
        if (!inside)
            from = -1.0;
        else if (from < 0.0)
            from = cycles[k - 1].time;
        inside_at_end = inside;
    }
    return inside_at_end ? from : -1.0;
}

}  // namespace lifsynth::model
