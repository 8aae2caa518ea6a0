// Command-line options of lifsynth_model
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "parameters.hpp"

namespace lifsynth::model {

class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& valued,
            const std::set<std::string>& flags = {})
    {
        for (std::size_t i = 0; i < words.size(); ++i) {
            const std::string& word = words[i];
            if (word.rfind("--", 0) != 0)
                throw ModelError("unexpected argument '" + word + "'");
            const std::string name = word.substr(2);
            if (flags.count(name)) {
                flags_.insert(name);
            } else if (valued.count(name)) {
                if (i + 1 >= words.size())
                    throw ModelError("option --" + name + " needs a value");
                values_[name] = words[++i];
            } else {
                throw ModelError("unknown option --" + name);
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }
    bool flag(const std::string& name) const { return flags_.count(name) > 0; }

    const std::string& text(const std::string& name) const
    {
        const auto found = values_.find(name);
        if (found == values_.end())
            throw ModelError("option --" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        errno = 0;
        const double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw ModelError("--" + name + " '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    long integer(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value))
            throw ModelError("--" + name + " must be a whole number");
        return static_cast<long>(value);
    }

    long integer(const std::string& name, long fallback) const { return has(name) ? integer(name) : fallback; }

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

}  // namespace lifsynth::model
