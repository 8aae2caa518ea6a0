// Synthetic edges, waveforms and records
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace test {

struct Point {
    double time;
    double value;
};

using Waveform = std::vector<Point>;

// Logic level from alternating rising and falling edge times
Waveform logic_wave(const std::vector<double>& rising, const std::vector<double>& falling,
                    double low, double high, double ramp);

// Bit of a code held over each divider period, switching a little after the divider edge
Waveform bit_wave(const std::vector<double>& div_edges, const std::vector<int>& codes, int bit,
                  double delay, double vdd, double ramp);

// ngspice wrdata layout with wr_singlescale and wr_vecnames
void write_record(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Waveform>& columns);

// '#' comment lines, then one y a line. INT and FRAC come from '# int_ratio' and '# frac'.
struct MashRecord {
    int integer = 0;
    std::int64_t fraction = -1;
    std::vector<int> y;
};

MashRecord read_mash_record(const std::string& path);

struct LoopScene {
    std::vector<double> ref;
    std::vector<double> div;
    std::vector<double> vco;
    std::vector<int> codes;
};

struct LoopStimulus {
    int integer = 17;
    std::int64_t fraction = 11937634;
    double fref = 104e6;
    double start = 0.0;
    double before = 0.2e-6;
    double after = 5e-6;
    double step = 250e-12;
    double decay = 0.6e-6;
    double static_error = -30e-12;
    double frequency_error = 0.0;
    double div_delay = 150e-12;
    int latency = 1;
    int shift = 0;
};

LoopScene make_loop(const std::vector<int>& y, const LoopStimulus& stimulus);

// Columns v(div), v(outp), v(outn), v(ref) when the scene has reference edges, v(p0) to v(p4)
void write_scene_record(const std::string& path, const LoopScene& scene, double vdd);

// Copy of a record with one column held at value over [begin, end]
void overwrite_column(const std::string& from, const std::string& to, std::size_t column,
                      double begin, double end, double value);

struct RunOutput {
    int status = 0;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;

    // NaN when the figure was not printed
    double figure(const std::string& name) const;
};

RunOutput run(const std::vector<std::string>& arguments);

// A figure-like line: name = number
bool has_figure_line(const std::string& text);

}  // namespace test
