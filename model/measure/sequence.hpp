// Recorded modulator output and the reference and div edge trains that it places
#pragma once

#include <cstddef>
#include <cstdint>
#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

struct MashSequence {
    int integer = 0;
    std::int64_t fraction = -1;
    std::vector<int> y;
};

// '#' comment lines with '# int_ratio INT' and '# frac FRAC', then one y a line
MashSequence read_mash(const std::string& path);
MashSequence parse_mash(std::istream& input, const std::string& source);

// Quantization phase of div edge k, T_vco times the sum of y - FRAC/2^24 over the
// periods before it, for k = 0 to y.size()
std::vector<double> quantization_phase(const MashSequence& sequence, double fref);

struct PhaseWindow {
    std::size_t first = 0;
    double mean_abs = 0.0;  // about the window's own mean
    double rms = 0.0;
    double record_mean_abs = 0.0;  // from the skip on, about its own mean
    double record_rms = 0.0;
};

// The first window of cycles phases, from skip on, whose mean absolute phase and rms each
// lie within tolerance (a fraction) of those of the whole record from skip on
PhaseWindow choose_window(const std::vector<double>& phase, std::size_t skip, std::size_t cycles,
                          double tolerance);

// PWL pairs (time, volts) of one rising edge a cycle, ramps of edge seconds, each cycle
// high for half a period. div_shift is 1 at div's time entries, so that adding lag times
// it moves every div edge by lag.
struct EdgeTrains {
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<double> div_shift;
};

EdgeTrains edge_trains(const std::vector<double>& div_phase, double start, double period, double edge,
                       double vdd);

// ngspice ascii rawfile of one plot, the first column its scale
void write_raw(std::ostream& output, const std::string& plot, const std::vector<std::string>& names,
               const std::vector<std::vector<double>>& columns);
void write_raw_file(const std::string& path, const std::string& plot, const std::vector<std::string>& names,
                    const std::vector<std::vector<double>>& columns);

int run_edge_trains(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
