// Column records written by ngspice wrdata
#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace lifsynth {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Record {
public:
    static constexpr std::size_t minimum_rows = 2;

    static Record read(const std::string& path);
    static Record parse(std::istream& input, const std::string& source);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t rows() const { return columns_.front().size(); }
    double value_at(const std::vector<double>& column, double t) const;
    const std::string& source() const { return source_; }

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// Time average of a piecewise-linear column over [begin, end]
double mean_over(const std::vector<double>& time, const std::vector<double>& value, double begin, double end);

// Times at which a digital node written by ngspice's eprint changes between 0 and 1
std::vector<double> read_toggles(const std::string& path);
std::vector<double> parse_toggles(std::istream& input, const std::string& source);

}  // namespace lifsynth
