// Lock of the settling run, whose oscillator and divider are behavioural
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

struct SettledState {
    double vint = 0.0;
    double vprop = 0.0;
};

// Means of two control columns over the last cycles reference periods of the record
SettledState settled_state(const std::vector<double>& time, const std::vector<double>& vint,
                           const std::vector<double>& vprop, const std::vector<double>& ref_edges,
                           std::size_t cycles);

int run_settle(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
