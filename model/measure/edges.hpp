// Threshold crossings of sampled waveforms
#pragma once

#include <cstddef>
#include <vector>

namespace lifsynth {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                  double level, double hysteresis);

std::vector<double> difference(const std::vector<double>& positive, const std::vector<double>& negative);

// Edges in [begin, end)
std::size_t count_edges(const std::vector<double>& edges, double begin, double end);

std::size_t nearest_edge(const std::vector<double>& edges, double t);

}  // namespace lifsynth
