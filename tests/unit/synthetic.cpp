#include "synthetic.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "cli.hpp"

namespace test {

Waveform logic_wave(const std::vector<double>& rising, const std::vector<double>& falling,
                    double low, double high, double ramp)
{
    struct Transition {
        double time;
        bool up;
    };
    std::vector<Transition> transitions;
    for (double t : rising)
        transitions.push_back({t, true});
    for (double t : falling)
        transitions.push_back({t, false});
    std::sort(transitions.begin(), transitions.end(),
              [](const Transition& a, const Transition& b) { return a.time < b.time; });

    Waveform wave;
    const bool starts_low = transitions.empty() || transitions.front().up;
    wave.push_back({0.0, starts_low ? low : high});
    for (const Transition& transition : transitions) {
        wave.push_back({transition.time - 0.5 * ramp, transition.up ? low : high});
        wave.push_back({transition.time + 0.5 * ramp, transition.up ? high : low});
    }
    return wave;
}

Waveform bit_wave(const std::vector<double>& div_edges, const std::vector<int>& codes, int bit,
                  double delay, double vdd, double ramp)
{
    Waveform wave;
    int level = -1;
    for (std::size_t j = 0; j < codes.size() && j < div_edges.size(); ++j) {
        const int next = (codes[j] >> bit) & 1;
        if (level < 0) {
            wave.push_back({0.0, next * vdd});
        } else if (next != level) {
            const double t = div_edges[j] + delay;
            wave.push_back({t - 0.5 * ramp, level * vdd});
            wave.push_back({t + 0.5 * ramp, next * vdd});
        }
        level = next;
    }
    return wave;
}

void write_record(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<Waveform>& columns)
{
    std::vector<double> times;
    for (const Waveform& wave : columns)
        for (const Point& point : wave)
            times.push_back(point.time);
    std::sort(times.begin(), times.end());

    // Points closer than the printed resolution would repeat a time
    std::vector<double> rows;
    for (double t : times)
        if (t >= 0.0 && (rows.empty() || t - rows.back() > 1e-13))
            rows.push_back(t);

    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);
    std::fprintf(file, " %-15s", "time");
    for (const std::string& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");

    std::vector<std::size_t> cursor(columns.size(), 0);
    for (double t : rows) {
        std::fprintf(file, " %.8e", t);
        for (std::size_t c = 0; c < columns.size(); ++c) {
            const Waveform& wave = columns[c];
            std::size_t& i = cursor[c];
            while (i + 1 < wave.size() && wave[i + 1].time <= t)
                ++i;
            double value = wave[i].value;
            if (i + 1 < wave.size() && t > wave[i].time) {
                const double fraction = (t - wave[i].time) / (wave[i + 1].time - wave[i].time);
                value = wave[i].value + fraction * (wave[i + 1].value - wave[i].value);
            }
            std::fprintf(file, "  %.8e", value);
        }
        std::fprintf(file, " \n");
    }
    std::fclose(file);
}

MashRecord read_mash_record(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    MashRecord record;
    std::string line;
    while (std::getline(file, line)) {
        const std::size_t begin = line.find_first_not_of(" \t\r");
        if (begin == std::string::npos)
            continue;
        if (line[begin] == '#') {
            std::istringstream words(line.substr(begin + 1));
            std::string key;
            long long value = 0;
            if (words >> key >> value) {
                if (key == "int_ratio")
                    record.integer = static_cast<int>(value);
                else if (key == "frac")
                    record.fraction = value;
            }
            continue;
        }
        std::size_t used = 0;
        const int value = std::stoi(line.substr(begin), &used);
        if (line.find_first_not_of(" \t\r", begin + used) != std::string::npos)
            throw std::runtime_error(path + ": '" + line + "' is not one integer");
        record.y.push_back(value);
    }
    if (record.integer == 0 || record.fraction < 0)
        throw std::runtime_error(path + ": no '# int_ratio' or '# frac' line");
    return record;
}

LoopScene make_loop(const std::vector<int>& y, const LoopStimulus& stimulus)
{
    const double ratio = stimulus.integer + static_cast<double>(stimulus.fraction) / 16777216.0;
    const double ref_period = 1.0 / stimulus.fref;
    const double vco_period = ref_period / ratio * (1.0 + stimulus.frequency_error);
    const double origin = stimulus.start - stimulus.before;
    const double offset = 1e-9;
    const double end = stimulus.start + stimulus.after;

    // The VCO lags by the decaying step, so every divider edge carries it
    auto vco_edge = [&](std::size_t i) {
        const double ideal = origin + offset + static_cast<double>(i) * vco_period;
        const double late = ideal < stimulus.start
                                ? stimulus.step
                                : stimulus.step * std::exp(-(ideal - stimulus.start) / stimulus.decay);
        return ideal + late;
    };

    LoopScene scene;
    const std::size_t periods = static_cast<std::size_t>((end - origin) / ref_period) + 2;
    if (y.size() < periods + static_cast<std::size_t>(stimulus.shift) + 1)
        throw std::runtime_error("y sequence too short for the scene");

    std::size_t count = 0;
    for (std::size_t j = 0; j < periods; ++j) {
        scene.div.push_back(vco_edge(count) + stimulus.div_delay);
        scene.codes.push_back(stimulus.integer + y[j + static_cast<std::size_t>(stimulus.shift)]);
        const std::size_t latency = static_cast<std::size_t>(stimulus.latency);
        count += static_cast<std::size_t>(j >= latency ? stimulus.integer + y[j - latency] : stimulus.integer);
    }
    for (std::size_t i = 0; i <= count + 2; ++i)
        scene.vco.push_back(vco_edge(i));
    for (std::size_t k = 0; k < periods; ++k)
        scene.ref.push_back(origin + offset + stimulus.div_delay - stimulus.static_error
                            + static_cast<double>(k) * ref_period);
    return scene;
}

void write_scene_record(const std::string& path, const LoopScene& scene, double vdd)
{
    std::vector<double> ref_fall;
    for (std::size_t k = 0; k + 1 < scene.ref.size(); ++k)
        ref_fall.push_back(0.5 * (scene.ref[k] + scene.ref[k + 1]));
    std::vector<double> div_fall;
    for (double t : scene.div)
        div_fall.push_back(t + 2.5e-9);
    std::vector<double> vco_fall;
    for (std::size_t i = 0; i + 1 < scene.vco.size(); ++i)
        vco_fall.push_back(0.5 * (scene.vco[i] + scene.vco[i + 1]));

    const double swing = 0.3;
    std::vector<std::string> names = {"v(div)", "v(outp)", "v(outn)"};
    std::vector<Waveform> columns = {
        logic_wave(scene.div, div_fall, 0.0, vdd, 50e-12),
        logic_wave(scene.vco, vco_fall, 0.5 * vdd - swing, 0.5 * vdd + swing, 40e-12),
        logic_wave(vco_fall, scene.vco, 0.5 * vdd - swing, 0.5 * vdd + swing, 40e-12),
    };
    if (!scene.ref.empty()) {
        names.push_back("v(ref)");
        columns.push_back(logic_wave(scene.ref, ref_fall, 0.0, vdd, 50e-12));
    }
    for (int bit = 0; bit < 5; ++bit) {
        names.push_back("v(p" + std::to_string(bit) + ")");
        columns.push_back(bit_wave(scene.div, scene.codes, bit, 200e-12, vdd, 30e-12));
    }
    write_record(path, names, columns);
}

void overwrite_column(const std::string& from, const std::string& to, std::size_t column,
                      double begin, double end, double value)
{
    std::ifstream in(from);
    std::ofstream out(to);
    std::string line;
    std::getline(in, line);
    out << line << "\n";
    char text[32];
    std::snprintf(text, sizeof text, "%.8e", value);
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<std::string> values;
        std::string field;
        while (fields >> field)
            values.push_back(field);
        const double t = std::stod(values.at(0));
        if (t >= begin && t <= end)
            values.at(column) = text;
        for (const std::string& item : values)
            out << " " << item;
        out << "\n";
    }
}

RunOutput run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    RunOutput result;
    result.status = lifsynth::run_measure(arguments, out, err);
    result.out = out.str();
    result.err = err.str();

    static const std::regex figure(R"(^\s*(\w+)\s*=\s*(\S+)\s*$)");
    std::istringstream lines(result.out);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_match(line, match, figure))
            result.figures[match[1]] = std::stod(match[2]);
    return result;
}

double RunOutput::figure(const std::string& name) const
{
    const auto found = figures.find(name);
    return found == figures.end() ? std::nan("") : found->second;
}

bool has_figure_line(const std::string& text)
{
    static const std::regex figure(R"((^|\n)\s*\w+\s*=\s*[-+0-9.eE]+\s*(\n|$))");
    return std::regex_search(text, figure);
}

}  // namespace test
