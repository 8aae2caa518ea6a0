#include <algorithm>
#include <string>
#include <utility>
#include <vector>

#include "check.hpp"
#include "ratios.hpp"
#include "synthetic.hpp"

namespace {

constexpr double vco_period = 500e-12;
constexpr int latency = 1;

// Every ordered pair of ratios low..high exactly once (a de Bruijn walk)
std::vector<int> every_change(int low, int high)
{
    const int nodes = high - low + 1;
    std::vector<int> next(static_cast<std::size_t>(nodes), 0);
    std::vector<int> stack = {0};
    std::vector<int> walk;
    while (!stack.empty()) {
        const int node = stack.back();
        if (next[static_cast<std::size_t>(node)] < nodes) {
            stack.push_back(next[static_cast<std::size_t>(node)]++);
        } else {
            walk.push_back(node + low);
            stack.pop_back();
        }
    }
    std::reverse(walk.begin(), walk.end());
    return walk;
}

std::vector<int> every_static(int low, int high)
{
    std::vector<int> ratios;
    for (int ratio = low; ratio <= high; ++ratio)
        ratios.insert(ratios.end(), {ratio, ratio});
    return ratios;
}

// Three start-up periods and one closing period at ratio 8, outside the change range
std::vector<int> padded(const std::vector<int>& body)
{
    std::vector<int> codes = {8, 8, 8};
    codes.insert(codes.end(), body.begin(), body.end());
    codes.push_back(8);
    return codes;
}

// Divider edges whose period j holds codes[j - latency] VCO edges
test::LoopScene divider(const std::vector<int>& codes, int divider_latency)
{
    test::LoopScene scene;
    scene.codes = codes;
    std::size_t count = 0;
    const std::size_t delay = static_cast<std::size_t>(divider_latency);
    for (std::size_t j = 0; j <= codes.size(); ++j) {
        scene.div.push_back(1e-9 + static_cast<double>(count) * vco_period + 150e-12);
        count += static_cast<std::size_t>(j >= delay ? codes[j - delay] : codes[0]);
    }
    for (std::size_t i = 0; i <= count + 2; ++i)
        scene.vco.push_back(1e-9 + static_cast<double>(i) * vco_period);
    return scene;
}

std::vector<std::string> arguments(const std::string& path, const std::string& bits, int assumed_latency)
{
    return {"ratios", "--record", path, "--vco-p", "v(outp)", "--vco-n", "v(outn)", "--div", "v(div)",
            "--p", bits, "--latency", std::to_string(assumed_latency), "--threshold", "0.6",
            "--require-static", "8:31", "--require-changes", "14:22"};
}

const std::string bits = "v(p0),v(p1),v(p2),v(p3),v(p4)";

std::vector<int> full_coverage()
{
    std::vector<int> body = every_static(8, 31);
    const std::vector<int> changes = every_change(14, 22);
    body.insert(body.end(), changes.begin(), changes.end());
    return padded(body);
}

test::Register walk("ratios: coverage sequence", [](test::Checker& check) {
    const std::vector<int> changes = every_change(14, 22);
    check.equal(static_cast<long long>(changes.size()), 82, "walk length");
    check(lifsynth::missing_changes(changes, 14, 22).empty(), "all 81 changes");
    check.equal(static_cast<long long>(lifsynth::missing_changes(changes, 14, 23).size()), 19,
                "changes to and from 23 missing");
    check.equal(static_cast<long long>(lifsynth::missing_static({9, 9, 10, 11, 11}, 9, 11).size()), 1,
                "10 held once only");
    check.equal(static_cast<long long>(lifsynth::missing_static({12, 13, 12, 13}, 12, 13).size()), 2,
                "alternating is not static");
});

test::Register clean("ratios: known counts pass", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_clean.txt";
    const std::vector<int> codes = full_coverage();
    test::write_scene_record(path, divider(codes, latency), 1.2);
    const test::RunOutput result = test::run(arguments(path, bits, latency));
    check.equal(result.status, 0, "exit status, " + result.err);
    check.near(result.figure("ratio_errors"), 0.0, 0.0, "ratio_errors");
    check.near(result.figure("periods"), static_cast<double>(static_cast<long long>(codes.size()) - 2), 0.0,
                "periods");
    check.near(result.figure("static_missing"), 0.0, 0.0, "static_missing");
    check.near(result.figure("changes_missing"), 0.0, 0.0, "changes_missing");
});

test::Register extra_edge("ratios: one extra VCO edge is one error", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_extra.txt";
    const std::vector<int> codes = full_coverage();
    test::LoopScene scene = divider(codes, latency);
    const double inside = scene.div[60] + 3.5 * vco_period;
    scene.vco.insert(std::upper_bound(scene.vco.begin(), scene.vco.end(), inside), inside);
    test::write_scene_record(path, scene, 1.2);
    const test::RunOutput result = test::run(arguments(path, bits, latency));
    check.near(result.figure("ratio_errors"), 1.0, 0.0, "ratio_errors");
    check(result.err.find("period 60:") != std::string::npos, "period named: " + result.err);
});

test::Register bit_order("ratios: swapped bit order is caught", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_order.txt";
    const std::vector<int> codes = full_coverage();
    test::write_scene_record(path, divider(codes, latency), 1.2);

    // Periods whose ratio reads differently with the bits reversed
    long long expected = 0;
    for (std::size_t j = 2; j < codes.size(); ++j) {
        const int code = codes[j - 1];
        int reversed = 0;
        for (int bit = 0; bit < 5; ++bit)
            reversed |= ((code >> bit) & 1) << (4 - bit);
        expected += reversed != code;
    }
    const test::RunOutput result = test::run(arguments(path, "v(p4),v(p3),v(p2),v(p1),v(p0)", latency));
    check(expected > 60, "periods that differ: " + std::to_string(expected));
    check.near(result.figure("ratio_errors"), static_cast<double>(expected), 0.0, "ratio_errors");
});

test::Register wrong_latency("ratios: latency off by one is caught", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_latency.txt";
    const std::vector<int> codes = full_coverage();
    test::write_scene_record(path, divider(codes, latency), 1.2);
    for (const int assumed : {latency - 1, latency + 1}) {
        // Checked periods start at the larger of the latency and the two skipped
        long long expected = 0;
        const std::size_t first = static_cast<std::size_t>(std::max(assumed, 2));
        for (std::size_t j = first; j < codes.size(); ++j)
            expected += codes[j - static_cast<std::size_t>(assumed)] != codes[j - latency];
        const test::RunOutput result = test::run(arguments(path, bits, assumed));
        check(expected > 60, "periods that differ: " + std::to_string(expected));
        check.near(result.figure("ratio_errors"), static_cast<double>(expected), 0.0,
                    "ratio_errors at latency " + std::to_string(assumed));
    }
});

test::Register missing_change("ratios: a missing change fails", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_change.txt";
    std::vector<int> body = every_static(8, 31);
    std::vector<int> changes = every_change(14, 22);
    const std::pair<int, int> dropped = {changes[changes.size() - 2], changes.back()};
    changes.pop_back();
    body.insert(body.end(), changes.begin(), changes.end());
    const std::vector<int> codes = padded(body);
    test::write_scene_record(path, divider(codes, latency), 1.2);
    const test::RunOutput result = test::run(arguments(path, bits, latency));
    check(result.status != 0, "exit status");
    check.near(result.figure("ratio_errors"), 0.0, 0.0, "ratio_errors");
    check.near(result.figure("changes_missing"), 1.0, 0.0, "changes_missing");
    check.near(result.figure("static_missing"), 0.0, 0.0, "static_missing");
    const std::string named = std::to_string(dropped.first) + "->" + std::to_string(dropped.second);
    check(result.err.find(named) != std::string::npos, "names " + named + ": " + result.err);
});

test::Register missing_static("ratios: a static ratio held once fails", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_static.txt";
    std::vector<int> body = every_static(8, 31);
    body.pop_back();
    const std::vector<int> changes = every_change(14, 22);
    body.insert(body.end(), changes.begin(), changes.end());
    const std::vector<int> codes = padded(body);
    test::write_scene_record(path, divider(codes, latency), 1.2);
    const test::RunOutput result = test::run(arguments(path, bits, latency));
    check(result.status != 0, "exit status");
    check.near(result.figure("static_missing"), 1.0, 0.0, "static_missing");
    check.near(result.figure("changes_missing"), 0.0, 0.0, "changes_missing");
    check(result.err.find(" 31") != std::string::npos, "names 31: " + result.err);
});

test::Register garbled("ratios: bit at mid-rail fails", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_garbled.txt";
    test::LoopScene scene = divider(full_coverage(), latency);
    test::write_scene_record(path, scene, 1.2);

    // Same record with v(p2) near mid-rail throughout
    const std::string garbled_path = test::scratch() + "/ratios_garbled_p2.txt";
    test::overwrite_column(path, garbled_path, 6, 0.0, 1.0, 0.55);
    const test::RunOutput result = test::run(arguments(garbled_path, bits, latency));
    check.equal(result.status, 2, "exit status");
    check(!test::has_figure_line(result.out), "no figures: " + result.out);
    check(result.err.find("v(p2)") != std::string::npos && result.err.find("garbled") != std::string::npos,
          "message: " + result.err);
});

test::Register no_column("ratios: missing column fails", [](test::Checker& check) {
    const std::string path = test::scratch() + "/ratios_clean.txt";
    const test::RunOutput result = test::run(arguments(path, "v(p0),v(p1),v(p2),v(p3),v(p5)", latency));
    check.equal(result.status, 2, "exit status");
    check(!test::has_figure_line(result.out), "no figures: " + result.out);
    check(result.err.find("no column 'v(p5)'") != std::string::npos, "message: " + result.err);
});

}  // namespace
