// Divider ratio check against the logged p code
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "record.hpp"

namespace lifsynth {

// p code of a divider period, by period index
using CodeSource = std::function<int(std::size_t period)>;

// Bits within this fraction of vdd of the threshold are garbled
constexpr double garbled_band = 0.1;

int sample_code(const Record& record, const std::vector<std::string>& bits, double t,
                double threshold, double vdd);

// Codes sampled at the midpoint of each divider period
CodeSource period_codes(const Record& record, const std::vector<std::string>& bits,
                        const std::vector<double>& div_edges, double threshold, double vdd);

struct RatioCheck {
    std::size_t periods = 0;
    std::size_t errors = 0;
    std::vector<std::size_t> error_periods;
    std::vector<int> expected;
    std::vector<int> counted;
};

RatioCheck check_ratios(const std::vector<double>& div_edges, const std::vector<double>& vco_edges,
                        const CodeSource& codes, int latency, int skip);

// Static: held at least two periods running. Changes: every ordered pair a, b.
std::vector<int> missing_static(const std::vector<int>& ratios, int low, int high);
std::vector<std::pair<int, int>> missing_changes(const std::vector<int>& ratios, int low, int high);

}  // namespace lifsynth
