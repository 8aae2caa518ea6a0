// Command-line options of the lifsynth_measure commands
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "record.hpp"

namespace lifsynth {

class Arguments {
public:
    Arguments(const std::vector<std::string>& arguments, const std::set<std::string>& valued,
              const std::set<std::string>& flags = {})
    {
        for (std::size_t i = 1; i < arguments.size(); ++i) {
            const std::string& word = arguments[i];
            if (word.rfind("--", 0) != 0)
                throw MeasureError("unexpected argument '" + word + "'");
            const std::string name = word.substr(2);
            if (flags.count(name)) {
                flags_.insert(name);
            } else if (valued.count(name)) {
                if (i + 1 >= arguments.size())
                    throw MeasureError("option --" + name + " needs a value");
                values_[name] = arguments[++i];
            } else {
                throw MeasureError("unknown option --" + name);
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    bool flag(const std::string& name) const { return flags_.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw MeasureError("option --" + name + " is required");
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        errno = 0;
        const double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw MeasureError("--" + name + " '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    long long integer(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        errno = 0;
        const long long result = std::strtoll(value.c_str(), &end, 10);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE)
            throw MeasureError("--" + name + " '" + value + "' is not an integer");
        return result;
    }

    long long integer(const std::string& name, long long fallback) const
    {
        return has(name) ? integer(name) : fallback;
    }

    std::vector<std::string> list(const std::string& name, std::size_t count) const
    {
        std::vector<std::string> names;
        std::istringstream stream(text(name));
        std::string item;
        while (std::getline(stream, item, ','))
            names.push_back(item);
        bool empty = false;
        for (const std::string& entry : names)
            empty = empty || entry.empty();
        if (names.size() != count || empty)
            throw MeasureError("--" + name + " needs " + std::to_string(count)
                               + " column names, LSB first, separated by commas");
        return names;
    }

    std::pair<int, int> range(const std::string& name) const
    {
        const std::string& value = text(name);
        int low = 0;
        int high = 0;
        char separator = 0;
        std::istringstream stream(value);
        if (!(stream >> low >> separator >> high) || separator != ':' || !stream.eof() || low > high)
            throw MeasureError("--" + name + " '" + value + "' is not a range A:B");
        return {low, high};
    }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

}  // namespace lifsynth
