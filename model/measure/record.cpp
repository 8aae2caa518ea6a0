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
