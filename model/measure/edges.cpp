#include "edges.hpp"

#include <algorithm>
#include <cmath>

namespace lifsynth {

std::vector<double> rising_edges(const std::vector<double>& time, const std::vector<double>& value,
                                 double level, double hysteresis)
{
    std::vector<double> edges;
    bool armed = false;
    double crossing = 0.0;

    // The edge time is the last rising crossing of level before the signal clears
    // level + hysteresis, so ringing near the level gives one edge at the real crossing.
    for (std::size_t i = 0; i < value.size(); ++i) {
        if (value[i] <= level - hysteresis) {
            armed = true;
            continue;
        }
        if (!armed || i == 0)
            continue;
        if (value[i - 1] < level && value[i] >= level) {
            const double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
            crossing = time[i - 1] + fraction * (time[i] - time[i - 1]);
        }
        if (value[i] >= level + hysteresis) {
            edges.push_back(crossing);
            armed = false;
        }
    }
    return edges;
}

std::vector<double> difference(const std::vector<double>& positive, const std::vector<double>& negative)
{
    std::vector<double> result(positive.size());
    for (std::size_t i = 0; i < positive.size(); ++i)
        result[i] = positive[i] - negative[i];
    return result;
}

std::size_t count_edges(const std::vector<double>& edges, double begin, double end)
{
    const auto first = std::lower_bound(edges.begin(), edges.end(), begin);
    const auto last = std::lower_bound(edges.begin(), edges.end(), end);
    return last > first ? static_cast<std::size_t>(last - first) : 0;
}

std::size_t nearest_edge(const std::vector<double>& edges, double t)
{
    const auto above = std::lower_bound(edges.begin(), edges.end(), t);
    if (above == edges.begin())
        return 0;
    if (above == edges.end())
        return edges.size() - 1;
    const std::size_t index = static_cast<std::size_t>(above - edges.begin());
    return (t - edges[index - 1] <= edges[index] - t) ? index - 1 : index;
}

}  // namespace lifsynth
