#include <cmath>
#include <cstdint>
#include <vector>

#include "check.hpp"
#include "edges.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

struct Sampled {
    std::vector<double> time;
    std::vector<double> value;
};

// 0.6 + 0.6 sin(2 pi f t + phase) on an uneven grid
Sampled sine(double frequency, double phase, double duration, double points = 60.0)
{
    Sampled wave;
    std::uint32_t state = 12345;
    const double step = 1.0 / frequency / points;
    for (double t = 0.0; t < duration;) {
        wave.time.push_back(t);
        wave.value.push_back(0.6 + 0.6 * std::sin(2.0 * pi * frequency * t + phase));
        state = state * 1664525u + 1013904223u;
        t += step * (0.5 + static_cast<double>(state >> 8) / 16777216.0);
    }
    return wave;
}

test::Register sine_midrail("edges: sine crossing at mid-rail", [](test::Checker& check) {
    const double frequency = 1.842e9;
    const double phase = 0.3;
    const Sampled wave = sine(frequency, phase, 20e-9);
    const auto edges = lifsynth::rising_edges(wave.time, wave.value, 0.6, 0.03);

    // Rising through 0.6 where the phase reaches 2 pi n. The start at 0.78 V is not an edge.
    const double period = 1.0 / frequency;
    check.equal(static_cast<long long>(edges.size()), 36, "edge count");
    for (std::size_t n = 0; n < edges.size(); ++n)
        check.near(edges[n], (static_cast<double>(n + 1) - phase / (2.0 * pi)) * period, 0.05e-12,
                   "edge " + std::to_string(n));
});

test::Register sine_direction("edges: rising, never falling", [](test::Checker& check) {
    // At 0.9 V the rising crossing is at phase pi/6 and the falling one at 5 pi/6.
    // Away from the inflection the chord error grows with the square of the step, so 200 points a cycle.
    const double frequency = 104e6;
    const Sampled wave = sine(frequency, 0.0, 50e-9, 200.0);
    const auto edges = lifsynth::rising_edges(wave.time, wave.value, 0.9, 0.06);
    const double period = 1.0 / frequency;
    check.equal(static_cast<long long>(edges.size()), 6, "edge count");
    for (std::size_t n = 0; n < edges.size(); ++n)
        check.near(edges[n], (static_cast<double>(n) + 1.0 / 12.0) * period, 0.5e-12,
                   "edge " + std::to_string(n));

    std::vector<double> inverted;
    for (double value : wave.value)
        inverted.push_back(1.2 - value);
    const auto falling = lifsynth::rising_edges(wave.time, inverted, 0.3, 0.06);
    check.equal(static_cast<long long>(falling.size()), 5, "inverted edge count");
    for (std::size_t n = 0; n < falling.size(); ++n)
        check.near(falling[n], (static_cast<double>(n) + 5.0 / 12.0) * period, 0.5e-12,
                   "inverted edge " + std::to_string(n));
});

test::Register differential("edges: swapped differential pair", [](test::Checker& check) {
    const double frequency = 1.842e9;
    const Sampled positive = sine(frequency, 0.0, 5e-9);
    std::vector<double> negative;
    for (double value : positive.value)
        negative.push_back(1.2 - value);
    const auto edges = lifsynth::rising_edges(positive.time, lifsynth::difference(positive.value, negative), 0.0, 0.06);
    const auto swapped = lifsynth::rising_edges(positive.time, lifsynth::difference(negative, positive.value), 0.0, 0.06);
    const double period = 1.0 / frequency;
    check(!edges.empty() && !swapped.empty(), "edges found");
    if (!edges.empty() && !swapped.empty()) {
        check.near(edges[0], period, 0.05e-12, "first rising zero crossing");
        check.near(swapped[0], 0.5 * period, 0.05e-12, "swapped pair rises half a period earlier");
    }
});

test::Register ringing("edges: ringing gives one edge", [](test::Checker& check) {
    // Ramp to 0.62 V, back to 0.58 V, then on up: one edge, at the last rising crossing
    const std::vector<double> time = {0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9};
    const std::vector<double> value = {0.0, 0.2, 0.62, 0.58, 1.2, 1.2, 0.59, 1.2};
    const auto edges = lifsynth::rising_edges(time, value, 0.6, 0.06);
    check.equal(static_cast<long long>(edges.size()), 1, "edge count");
    if (edges.size() == 1)
        check.near(edges[0], 3e-9 + 0.02 / 0.62 * 1e-9, 1e-16, "edge time");
});

test::Register counting("edges: counting and nearest", [](test::Checker& check) {
    const std::vector<double> edges = {1.0, 2.0, 3.0, 4.0};
    check.equal(static_cast<long long>(lifsynth::count_edges(edges, 2.0, 4.0)), 2, "begin included, end not");
    check.equal(static_cast<long long>(lifsynth::count_edges(edges, 4.5, 3.0)), 0, "reversed window");
    check.equal(static_cast<long long>(lifsynth::nearest_edge(edges, 2.4)), 1, "nearest below");
    check.equal(static_cast<long long>(lifsynth::nearest_edge(edges, 2.6)), 2, "nearest above");
    check.equal(static_cast<long long>(lifsynth::nearest_edge(edges, -5.0)), 0, "before all");
    check.equal(static_cast<long long>(lifsynth::nearest_edge(edges, 9.0)), 3, "after all");
});

}  // namespace
