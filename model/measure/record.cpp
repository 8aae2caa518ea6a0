#include "record.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace lifsynth {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

Record Record::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open record " + path);
    return parse(file, path);
}

Record Record::parse(std::istream& input, const std::string& source)
{
    Record record;
    record.source_ = source;

    std::string line;
    std::size_t line_number = 0;
    while (record.names_.empty() && std::getline(input, line)) {
        ++line_number;
        record.names_ = split(line);
    }
    if (record.names_.empty())
        throw MeasureError(source + ": empty record, no header line");
    for (std::string& name : record.names_)
        name = lower(name);
    if (record.names_.front() != "time")
        throw MeasureError(source + ": first column is '" + record.names_.front()
                           + "', expected 'time' (write with wr_singlescale and wr_vecnames)");
    for (std::size_t i = 0; i < record.names_.size(); ++i)
        for (std::size_t j = i + 1; j < record.names_.size(); ++j)
            if (record.names_[i] == record.names_[j])
                throw MeasureError(source + ": column '" + record.names_[i] + "' appears twice");

    record.columns_.assign(record.names_.size(), {});
    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(line_number);
        if (fields.size() != record.names_.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) + " fields, header has "
                               + std::to_string(record.names_.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0.0;
            if (!parse_number(fields[i], value))
                throw MeasureError(where + ": field '" + fields[i] + "' of column '"
                                   + record.names_[i] + "' is not a number");
            record.columns_[i].push_back(value);
        }
        const std::vector<double>& time = record.columns_.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw MeasureError(where + ": time does not increase");
    }

    if (record.rows() < minimum_rows)
        throw MeasureError(source + ": " + std::to_string(record.rows()) + " rows, at least "
                           + std::to_string(minimum_rows) + " needed");
    return record;
}

bool Record::has(const std::string& name) const
{
    return std::find(names_.begin(), names_.end(), lower(name)) != names_.end();
}

const std::vector<double>& Record::column(const std::string& name) const
{
    const auto found = std::find(names_.begin(), names_.end(), lower(name));
    if (found == names_.end()) {
        std::string known;
        for (const std::string& other : names_)
            known += " " + other;
        throw MeasureError(source_ + ": no column '" + name + "' (columns:" + known + ")");
    }
    return columns_[static_cast<std::size_t>(found - names_.begin())];
}

double Record::value_at(const std::vector<double>& column, double t) const
{
    const std::vector<double>& time = this->time();
    if (t <= time.front())
        return column.front();
    if (t >= time.back())
        return column.back();
    const std::size_t upper = static_cast<std::size_t>(
        std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const std::size_t lower_index = upper - 1;
    const double fraction = (t - time[lower_index]) / (time[upper] - time[lower_index]);
    return column[lower_index] + fraction * (column[upper] - column[lower_index]);
}

}  // namespace lifsynth

namespace lifsynth {

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double begin, double end)
{
    double area = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double low = std::max(begin, time[i - 1]);
        const double high = std::min(end, time[i]);
        if (high <= low)
            continue;
        const double span = time[i] - time[i - 1];
        const double at_low = value[i - 1] + (value[i] - value[i - 1]) * (low - time[i - 1]) / span;
        const double at_high = value[i - 1] + (value[i] - value[i - 1]) * (high - time[i - 1]) / span;
        area += 0.5 * (at_low + at_high) * (high - low);
    }
    return area / (end - begin);
}

std::vector<double> read_toggles(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open event log " + path);
    return parse_toggles(file, path);
}

// The data section follows "Time or Step" and the node name, one "time state" pair
// a line (state 0, 1 or U with a strength letter), and ends at the next "****" line.
std::vector<double> parse_toggles(std::istream& input, const std::string& source)
{
    std::string line;
    std::size_t line_number = 0;
    bool header = false;
    while (!header && std::getline(input, line)) {
        ++line_number;
        header = line.find("Time or Step") != std::string::npos;
    }
    if (!header)
        throw MeasureError(source + ": no eprint data section ('Time or Step')");

    std::string node;
    while (node.empty() && std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> fields = split(line);
        if (fields.size() > 1)
            throw MeasureError(source + ": eprint of more than one node");
        if (!fields.empty())
            node = fields.front();
    }

    std::vector<double> toggles;
    std::size_t entries = 0;
    char level = 0;
    double last_time = -INFINITY;
    while (std::getline(input, line)) {
        ++line_number;
        if (line.rfind("****", 0) == 0)
            break;
        const std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(line_number);
        double t = 0.0;
        if (fields.size() != 2 || !parse_number(fields[0], t) || fields[1].size() != 2)
            throw MeasureError(where + ": '" + line + "' is not a time and a logic state");
        const char state = fields[1][0];
        if (state != '0' && state != '1' && state != 'U')
            throw MeasureError(where + ": state '" + fields[1] + "' is not 0, 1 or U");
        if (t < last_time)
            throw MeasureError(where + ": time goes back");
        ++entries;
        if (state == 'U') {
            if (entries > 1)
                throw MeasureError(where + ": node " + node + " goes unknown at " + fields[0] + " s");
            continue;
        }
        if (level != 0 && state != level)
            toggles.push_back(t);
        level = state;
        last_time = t;
    }
    if (toggles.size() < 2)
        throw MeasureError(source + ": fewer than two changes of node '" + node + "'");
    return toggles;
}

}  // namespace lifsynth
