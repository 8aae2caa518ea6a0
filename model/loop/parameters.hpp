// Parameter files of the loop model
#pragma once

#include <cstddef>
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace lifsynth::model {

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;

    std::size_t column(const std::string& name) const;
};

// `name = value` lines and tables between `table NAME COLUMN...` and `end`.
// A `#` starts a comment. Every name is given once.
class ParameterFile {
public:
    static ParameterFile read(const std::string& path);
    static ParameterFile parse(std::istream& input, const std::string& source);

    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    bool has(const std::string& name) const { return scalars_.count(name) > 0; }
    const Table& table(const std::string& name) const;
    bool has_table(const std::string& name) const { return tables_.count(name) > 0; }

    // Names that were never asked for, so that a misspelt name fails
    std::vector<std::string> unused() const;

    void set(const std::string& name, double value) { scalars_[name] = value; }
    const std::string& source() const { return source_; }

    void write(std::ostream& output) const;

private:
    std::string source_;
    std::map<std::string, double> scalars_;
    std::map<std::string, Table> tables_;
    mutable std::map<std::string, bool> asked_;
};

}  // namespace lifsynth::model
