#include "ratios.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "edges.hpp"

namespace lifsynth {

int sample_code(const Record& record, const std::vector<std::string>& bits, double t,
                double threshold, double vdd)
{
    int code = 0;
    for (std::size_t bit = 0; bit < bits.size(); ++bit) {
        const double value = record.value_at(record.column(bits[bit]), t);
        if (std::fabs(value - threshold) < garbled_band * vdd) {
            std::ostringstream message;
            message << record.source() << ": bit '" << bits[bit] << "' is " << value
                    << " V at " << t << " s, within " << garbled_band * vdd
                    << " V of the threshold (garbled p record)";
            throw MeasureError(message.str());
        }
        if (value > threshold)
            code |= 1 << bit;
    }
    return code;
}

CodeSource period_codes(const Record& record, const std::vector<std::string>& bits,
                        const std::vector<double>& div_edges, double threshold, double vdd)
{
    for (const std::string& bit : bits)
        record.column(bit);
    return [&record, bits, &div_edges, threshold, vdd](std::size_t period) {
        if (period + 1 >= div_edges.size())
            throw MeasureError(record.source() + ": divider period " + std::to_string(period)
                               + " is not complete in the record");
        const double middle = 0.5 * (div_edges[period] + div_edges[period + 1]);
        return sample_code(record, bits, middle, threshold, vdd);
    };
}

RatioCheck check_ratios(const std::vector<double>& div_edges, const std::vector<double>& vco_edges,
                        const CodeSource& codes, int latency, int skip)
{
    if (latency < 0 || skip < 0)
        throw MeasureError("latency and skip must not be negative");

    RatioCheck check;
    const std::size_t first = static_cast<std::size_t>(std::max(latency, skip));
    for (std::size_t period = first; period + 1 < div_edges.size(); ++period) {
        const int expected = codes(period - static_cast<std::size_t>(latency));
        const int counted = static_cast<int>(
            count_edges(vco_edges, div_edges[period], div_edges[period + 1]));
        check.expected.push_back(expected);
        check.counted.push_back(counted);
        if (counted != expected) {
            ++check.errors;
            check.error_periods.push_back(period);
        }
    }
    check.periods = check.expected.size();
    return check;
}

std::vector<int> missing_static(const std::vector<int>& ratios, int low, int high)
{
    std::vector<int> missing;
    for (int ratio = low; ratio <= high; ++ratio) {
        bool held = false;
        for (std::size_t i = 1; i < ratios.size() && !held; ++i)
            held = ratios[i - 1] == ratio && ratios[i] == ratio;
        if (!held)
            missing.push_back(ratio);
    }
    return missing;
}

std::vector<std::pair<int, int>> missing_changes(const std::vector<int>& ratios, int low, int high)
{
    std::vector<std::pair<int, int>> missing;
    for (int from = low; from <= high; ++from)
        for (int to = low; to <= high; ++to) {
            bool seen = false;
            for (std::size_t i = 1; i < ratios.size() && !seen; ++i)
                seen = ratios[i - 1] == from && ratios[i] == to;
            if (!seen)
                missing.emplace_back(from, to);
        }
    return missing;
}

}  // namespace lifsynth
