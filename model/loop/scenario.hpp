// Channels, calibration and settling of model runs
#pragma once

#include <cstdint>
#include <vector>

#include "loop.hpp"

namespace lifsynth::model {

struct Channel {
    int integer = 17;
    std::uint32_t fraction = 0;

    double ratio() const { return integer + fraction / two_to_24; }
};

// Nearest ratio on the 24-bit grid
Channel channel_of(double frequency, double fref);

// The 376 channels from 1805.0 to 1880.0 MHz, in Hz
std::vector<double> band_channels();

// Writes INT, FRAC and a start in the given mode
void program(Loop& loop, const Channel& channel, bool fractional);

struct Calibration {
    bool done = false;
    bool failed = false;
    int band = 0;
    int trim = 0;
    double time = 0.0;
};

// Runs a started loop until calibration ends or the limit passes
Calibration await_calibration(Loop& loop, double limit);

// First time from which every reference cycle's mean VCO frequency stays within
// tolerance of target to the end of the cycles; negative when the last cycle is not
// within it. Cycles before begin are not looked at.
double settled_from(const std::vector<CycleSample>& cycles, double begin, double target, double tolerance);

}  // namespace lifsynth::model
