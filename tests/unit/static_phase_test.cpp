#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "record.hpp"
#include "sequence.hpp"
#include "static_phase.hpp"
#include "synthetic.hpp"

namespace {

constexpr double fref = 104e6;
constexpr double period = 1.0 / fref;
constexpr double vdd = 1.2;
constexpr double first_edge = 10e-9;
constexpr std::size_t lead = 2;
constexpr std::size_t cycles = 16;

// A tri-state detector with a delay to both outputs and a reset, driving an inverted pump
// whose up and down currents differ
struct Detector {
    double up_current = 40e-6;
    double dn_current = 40e-6;
    double reset = 400e-12;
    double delay = 300e-12;
    double skew = 50e-12;  // pins less sources
};

double up_width(const Detector& detector, double offset) { return detector.reset + std::max(0.0, offset); }
double dn_width(const Detector& detector, double offset) { return detector.reset + std::max(0.0, -offset); }

double cycle_charge(const Detector& detector, double offset)
{
    return -detector.up_current * up_width(detector, offset) + detector.dn_current * dn_width(detector, offset);
}

double net_charge(const Detector& detector, const std::vector<double>& phase, double offset)
{
    double sum = 0.0;
    for (std::size_t k = lead; k < phase.size(); ++k)
        sum += cycle_charge(detector, offset + phase[k]);
    return sum;
}

// the zero of the net charge, by bisection
double true_zero(const Detector& detector, const std::vector<double>& phase)
{
    double low = -500e-12;
    double high = 500e-12;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        if ((net_charge(detector, phase, middle) > 0.0) == (net_charge(detector, phase, low) > 0.0))
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// a run straight from the model, as measure_detector_run would give it
lifsynth::DetectorRun model_run(const Detector& detector, const std::vector<double>& phase, double lag)
{
    const double offset = lag + detector.skew;
    lifsynth::DetectorRun run;
    run.lag = lag;
    run.offset = offset;
    run.charge = net_charge(detector, phase, offset);
    std::vector<double> x;
    std::vector<double> q;
    for (std::size_t k = lead; k < phase.size(); ++k) {
        x.push_back(offset + phase[k]);
        q.push_back(cycle_charge(detector, offset + phase[k]));
        run.up_width += up_width(detector, offset + phase[k]) / static_cast<double>(cycles);
        run.dn_width += dn_width(detector, offset + phase[k]) / static_cast<double>(cycles);
    }
    double mx = 0.0;
    double mq = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mx += x[k] / static_cast<double>(x.size());
        mq += q[k] / static_cast<double>(x.size());
    }
    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        covariance += (x[k] - mx) * (q[k] - mq);
        variance += (x[k] - mx) * (x[k] - mx);
    }
    run.slope = variance > static_cast<double>(x.size()) * 1e-24
                    ? static_cast<double>(x.size()) * covariance / variance : 0.0;
    return run;
}

// lead-in and judged phases of the recorded modulator, centred on the judged ones
std::vector<double> mash_phase()
{
    const lifsynth::MashSequence sequence = lifsynth::read_mash(test::cases() + "/mash_y_1842.txt");
    const std::vector<double> phase = lifsynth::quantization_phase(sequence, fref);
    const lifsynth::PhaseWindow window = lifsynth::choose_window(phase, 100, cycles, 0.02);
    double mean = 0.0;
    for (std::size_t k = window.first; k < window.first + cycles; ++k)
        mean += phase[k] / static_cast<double>(cycles);
    std::vector<double> result;
    for (std::size_t k = window.first - lead; k < window.first + cycles; ++k)
        result.push_back(phase[k] - mean);
    return result;
}

struct SearchResult {
    lifsynth::SearchStep step;
    std::size_t runs = 0;
};

SearchResult search(const Detector& detector, const std::vector<double>& phase)
{
    std::vector<lifsynth::DetectorRun> runs{model_run(detector, phase, 0.0)};
    const lifsynth::SearchSettings settings;
    for (;;) {
        const lifsynth::SearchStep step = lifsynth::search_step(runs, settings);
        if (step.done)
            return {step, runs.size()};
        runs.push_back(model_run(detector, phase, step.next_lag));
    }
}

// ngspice-like record of a run: pins, detector outputs, pump current and the source lag
void write_run(const std::string& path, const Detector& detector, const std::vector<double>& phase, double lag,
               std::size_t extra_div = SIZE_MAX, bool long_up = false, bool lag_steps = false)
{
    const double ramp = 20e-12;
    std::vector<double> ref_rise, ref_fall, div_rise, div_fall, up_rise, up_fall, dn_rise, dn_fall;
    std::vector<double> corners{0.0};
    struct Pulse {
        double start, end, height;
    };
    std::vector<Pulse> pulses;
    const double offset = lag + detector.skew;
    for (std::size_t k = 0; k < phase.size(); ++k) {
        const double ref = first_edge + static_cast<double>(k) * period;
        const double div = ref + offset + phase[k];
        ref_rise.push_back(ref);
        ref_fall.push_back(ref + 0.5 * period);
        div_rise.push_back(div);
        div_fall.push_back(div + 0.5 * period);
        if (k == extra_div) {
            div_rise.push_back(div + 0.25 * period);
            div_fall.push_back(div + 0.3 * period);
        }
        const double up = ref + detector.delay;
        const double dn = div + detector.delay;
        const double reset = std::max(up, dn) + detector.reset;
        up_rise.push_back(up);
        up_fall.push_back(long_up && k == lead + 3 ? up + 0.6 * period : reset);
        dn_rise.push_back(dn);
        dn_fall.push_back(reset);
        pulses.push_back({up, reset, -detector.up_current});
        pulses.push_back({dn, reset, detector.dn_current});
        for (double t : {up, reset, dn})
            for (double side : {-0.5, 0.5})
                corners.push_back(t + side * ramp);
    }
    const double end = first_edge + static_cast<double>(phase.size()) * period;
    corners.push_back(end);
    std::sort(corners.begin(), corners.end());
    test::Waveform current;
    for (double t : corners) {
        double value = 0.0;
        for (const Pulse& pulse : pulses) {
            auto ramp_of = [&](double edge) { return std::clamp((t - edge) / ramp + 0.5, 0.0, 1.0); };
            value += pulse.height * (ramp_of(pulse.start) - ramp_of(pulse.end));
        }
        current.push_back({t, value});
    }
    test::Waveform lag_column{{0.0, lag}, {end, lag_steps ? lag + 1e-12 : lag}};
    test::write_record(path, {"v(ref_pfd)", "v(div)", "v(up)", "v(dn)", "i(vmint)", "source_lag"},
                       {test::logic_wave(ref_rise, ref_fall, 0.0, vdd, 50e-12),
                        test::logic_wave(div_rise, div_fall, 0.0, vdd, 50e-12),
                        test::logic_wave(up_rise, up_fall, 0.0, vdd, ramp),
                        test::logic_wave(dn_rise, dn_fall, 0.0, vdd, ramp), current, lag_column});
}

lifsynth::DetectorWindow detector_window()
{
    lifsynth::DetectorWindow window;
    window.threshold = 0.6;
    window.vdd = vdd;
    window.fref = fref;
    window.lead = lead;
    window.cycles = cycles;
    return window;
}

std::vector<std::string> command(const std::string& prefix, int runs, const std::string& next)
{
    return {"static-phase", "--records", prefix, "--runs", std::to_string(runs), "--threshold", "0.6",
            "--vdd", "1.2", "--fref", "104e6", "--lead", "2", "--cycles", "16", "--next", next};
}

// done and lag from the step's rawfile
std::pair<double, double> read_step(const std::string& path)
{
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line) && line != "Values:") {
    }
    double index = 0.0;
    double scale = 0.0;
    double done = -1.0;
    double lag = 0.0;
    if (!(file >> index >> scale >> done >> lag))
        return {-1.0, 0.0};
    return {done, lag};
}

test::Register constant_zero("static phase: known zero of a mismatched pump, both signs", [](test::Checker& check) {
    // Without the modulator the zero lies at reset times the current difference over
    // the current of the longer pulse: 400 ps x 2/39 = 20.51 ps
    const std::vector<double> still(lead + cycles, 0.0);
    for (int order = 0; order < 2; ++order) {
        Detector detector;
        detector.up_current = order == 0 ? 39e-6 : 41e-6;
        detector.dn_current = order == 0 ? 41e-6 : 39e-6;
        const double expected = (order == 0 ? 1.0 : -1.0) * 400e-12 * 2.0 / 39.0;
        const SearchResult result = search(detector, still);
        const std::string which = order == 0 ? "up weak" : "up strong";
        // Without the modulator the charge has a kink at zero offset, which the bracket
        // may straddle, so the interpolation is good to a tenth of a picosecond.
        check.near(result.step.offset, expected, 0.2e-12, which + ": offset");
        check.near(result.step.up_width, 400e-12 + std::max(0.0, expected), 3e-12, which + ": up width");
        check.near(result.step.dn_width, 400e-12 + std::max(0.0, -expected), 3e-12, which + ": dn width");
        check(result.runs <= 4, which + ": at most four runs");
    }
});

test::Register modulated_zero("static phase: the modulator moves the zero, and the search finds it",
                              [](test::Checker& check) {
    const std::vector<double> phase = mash_phase();
    Detector detector;
    detector.up_current = 39e-6;
    detector.dn_current = 41e-6;
    const double zero = true_zero(detector, phase);
    // about half the mismatch times the mean absolute phase further than without it
    check(zero > 20.51e-12 + 5e-12 && zero < 20.51e-12 + 12e-12, "zero moved by the modulator");
    const SearchResult result = search(detector, phase);
    check.near(result.step.offset, zero, 0.05e-12, "offset");
    check(result.runs <= 4, "at most four runs");
    const lifsynth::DetectorRun at_zero = model_run(detector, phase, zero - detector.skew);
    check.near(result.step.up_width, at_zero.up_width, 0.3e-12, "up width at the zero");
    check.near(result.step.dn_width, at_zero.dn_width, 0.3e-12, "dn width at the zero");

    // a zero far from the first run, and one beyond the limit
    detector.skew = -250e-12;
    check.near(search(detector, phase).step.offset, zero, 0.05e-12, "offset from 250 ps away");
    detector.skew = 50e-12;
    detector.up_current = 20e-6;
    bool refused = false;
    try {
        search(detector, phase);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "a zero beyond 400 ps is refused");
});

test::Register search_bounds("static phase: a search that cannot bracket fails", [](test::Checker& check) {
    const std::vector<double> still(lead + cycles, 0.0);
    lifsynth::SearchSettings settings;
    std::vector<lifsynth::DetectorRun> runs;
    for (int i = 0; i < 5; ++i) {
        lifsynth::DetectorRun run;
        run.lag = i * 1e-12;
        run.offset = i * 10e-12;
        run.charge = 1e-15;
        run.slope = -1e-3;
        runs.push_back(run);
    }
    bool refused = false;
    try {
        lifsynth::search_step(runs, settings);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "five runs of one sign");

    lifsynth::DetectorRun flat;
    flat.charge = 1e-15;
    flat.slope = 0.0;
    lifsynth::DetectorRun later = flat;
    later.offset = 24e-12;
    later.lag = 24e-12;
    const lifsynth::SearchStep probe = lifsynth::search_step({flat}, settings);
    check(!probe.done, "a first run with no slope asks for another");
    check.near(probe.next_lag, 24e-12, 1e-18, "six steps on");
    refused = false;
    try {
        lifsynth::search_step({flat, later}, settings);
    } catch (const lifsynth::MeasureError&) {
        refused = true;
    }
    check(refused, "a charge that does not follow the offset");

    // a bracket wider than three steps asks for another run
    lifsynth::DetectorRun low;
    low.offset = -50e-12;
    low.charge = 2e-15;
    low.slope = -2e-5;
    lifsynth::DetectorRun high = low;
    high.offset = 50e-12;
    high.charge = -2e-15;
    const lifsynth::SearchStep step = lifsynth::search_step({low, high}, settings);
    check(!step.done, "wide bracket not done");
});

test::Register run_record("static phase: a run's record gives its offset, charge and widths", [](test::Checker& check) {
    const std::vector<double> phase = mash_phase();
    Detector detector;
    detector.up_current = 39e-6;
    detector.dn_current = 41e-6;
    const double lag = 30e-12;
    const std::string path = test::scratch() + "/static_run.txt";
    write_run(path, detector, phase, lag);
    const lifsynth::DetectorRun run =
        lifsynth::measure_detector_run(lifsynth::Record::read(path), lifsynth::DetectorColumns{}, detector_window());
    const lifsynth::DetectorRun model = model_run(detector, phase, lag);
    check.near(run.lag, lag, 1e-18, "lag");
    check.near(run.offset, model.offset, 0.01e-12, "offset");
    check.near(run.charge, model.charge, 0.002e-15, "charge");
    check.near(run.up_width, model.up_width, 0.01e-12, "up width");
    check.near(run.dn_width, model.dn_width, 0.01e-12, "dn width");
    check.near(run.slope / model.slope, 1.0, 1e-3, "slope");
});

test::Register command_search("static phase: the command searches through records", [](test::Checker& check) {
    const std::vector<double> phase = mash_phase();
    Detector detector;
    detector.up_current = 41e-6;
    detector.dn_current = 39e-6;
    const double zero = true_zero(detector, phase);
    const std::string prefix = test::scratch() + "/search_run";
    const std::string next = test::scratch() + "/search_step.raw";
    double lag = 0.0;
    test::RunOutput result;
    int runs = 0;
    for (runs = 1; runs <= 5; ++runs) {
        write_run(prefix + std::to_string(runs) + ".txt", detector, phase, lag);
        result = test::run(command(prefix, runs, next));
        check.equal(result.status, 0, "status, stderr: " + result.err);
        const auto [done, next_lag] = read_step(next);
        if (done == 1.0)
            break;
        check.near(done, 0.0, 0.0, "step not done");
        lag = next_lag;
    }
    check(runs <= 4, "at most four runs");
    check.near(result.figure("static_phase_offset_ps"), zero * 1e12, 0.05, "offset");
    check.near(result.figure("static_phase_error_ps"), std::fabs(zero) * 1e12, 0.05, "magnitude");
    check(zero < -20e-12, "div early at the zero");
    check.near(result.figure("search_runs"), runs, 0.0, "runs printed");
    check.near(result.figure("charge_slope_ua"), -40.0, 1.5, "slope per cycle");
});

test::Register command_refused("static phase: missing and garbled runs fail", [](test::Checker& check) {
    const std::vector<double> phase = mash_phase();
    const Detector detector;
    const std::string next = test::scratch() + "/refused_step.raw";
    const test::RunOutput missing = test::run(command(test::scratch() + "/no_such_run", 1, next));
    check.equal(missing.status, 2, "missing record");
    check(!test::has_figure_line(missing.out), "no figures");

    const std::string extra = test::scratch() + "/extra_div";
    write_run(extra + "1.txt", detector, phase, 0.0, lead + 5);
    check.equal(test::run(command(extra, 1, next)).status, 2, "a cycle with two div edges");

    const std::string long_up = test::scratch() + "/long_up";
    write_run(long_up + "1.txt", detector, phase, 0.0, SIZE_MAX, true);
    check.equal(test::run(command(long_up, 1, next)).status, 2, "an up pulse that outlasts its window");

    const std::string stepping = test::scratch() + "/stepping_lag";
    write_run(stepping + "1.txt", detector, phase, 0.0, SIZE_MAX, false, true);
    check.equal(test::run(command(stepping, 1, next)).status, 2, "a lag that changes within the run");

    const std::string short_run = test::scratch() + "/short_run";
    write_run(short_run + "1.txt", detector, std::vector<double>(phase.begin(), phase.end() - 3), 0.0);
    check.equal(test::run(command(short_run, 1, next)).status, 2, "a run three cycles short");
});

}  // namespace
