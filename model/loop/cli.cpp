#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iomanip>
#include <sstream>

#include "analysis.hpp"
#include "compare.hpp"
#include "edges.hpp"
#include "ratios.hpp"
#include "record.hpp"
#include "figures.hpp"
#include "options.hpp"

namespace lifsynth::model {

namespace {

const char* usage =
    "usage: lifsynth_model figures --params FILE [--channels N] [--jitter-cycles N] [--spur-cycles N]\n"
    "           [--spur-channels N] [--noise-table FILE]\n"
    "       lifsynth_model compare --params FILE --trace FILE --record FILE --div NAME --p NAMES\n"
    "           --threshold V --int N --frac N --band B --trim T --vint V [--early-ps 250] [--span-us 2]\n"
    "           [--search-cycles 4096]\n"
    "       lifsynth_model predict --params FILE --record FILE --div NAME --p NAMES --threshold V\n"
    "           --int N --frac N --band B --trim T --start SECONDS --early-ps PS [--cycles 10] [--tail 3]\n"
    "           [--search-cycles 64] [--model-trace FILE]\n"
    "       lifsynth_model logic --params FILE\n"
    "       lifsynth_model margins --params FILE --band B --trim T --mhz F\n";

constexpr double unsettled_us = 1000.0;
constexpr double tolerance_hz = 1e3;

std::string mhz(double hz)
{
    std::ostringstream text;
    text << std::fixed << std::setprecision(1) << hz / 1e6;
    return text.str();
}

void print_sweep(std::ostream& out, const std::string& name, const Extremes& worst)
{
    out << std::fixed << std::setprecision(4);
    out << name << "_bw_low_mhz = " << worst.bandwidth_low.value / 1e6 << "\n";
    out << name << "_bw_low_channel_mhz = " << mhz(worst.bandwidth_low.channel) << "\n";
    out << name << "_bw_high_mhz = " << worst.bandwidth_high.value / 1e6 << "\n";
    out << name << "_bw_high_channel_mhz = " << mhz(worst.bandwidth_high.channel) << "\n";
    out << std::setprecision(2);
    out << name << "_pm_deg = " << worst.phase_margin_low.value << "\n";
    out << name << "_pm_channel_mhz = " << mhz(worst.phase_margin_low.channel) << "\n";
    out << name << "_failures = " << worst.failures << "\n";
}

// the systematic up-current error of the pumps at a trim code
void systematic(const LoopParameters& p, int trim, double& prop, double& integral)
{
    prop = p.pump_prop[trim].up / p.pump_prop[trim].down - 1.0;
    integral = p.pump_int[trim].up / p.pump_int[trim].down - 1.0;
}

double worst_sign(double systematic_part) { return systematic_part < 0.0 ? -1.0 : 1.0; }

// "minus2", "nominal", "plus2"
std::string offset_name(int offset)
{
    if (offset == 0)
        return "nominal";
    return (offset < 0 ? "minus" : "plus") + std::to_string(std::abs(offset));
}

void print_trim_offset(std::ostream& out, const LoopParameters& parameters, const std::vector<ChannelResult>& both,
                       int offset)
{
    const std::string name = offset_name(offset);
    const Extremes worst = extremes(with_trim_offset(parameters, both, offset));
    const bool complete = worst.failures == 0;
    out << std::fixed << std::setprecision(4);
    out << "bw_trim_" << name << "_low_mhz = " << (complete ? worst.bandwidth_low.value / 1e6 : 0.0) << "\n";
    out << "bw_trim_" << name << "_high_mhz = " << worst.bandwidth_high.value / 1e6 << "\n";
    out << std::setprecision(2);
    out << "pm_trim_" << name << "_deg = " << (complete ? worst.phase_margin_low.value : 0.0) << "\n";
    out << "pm_trim_" << name << "_channel_mhz = " << mhz(worst.phase_margin_low.channel) << "\n";
    out << "trim_" << name << "_failures = " << worst.failures << "\n";
}

void print_kv_trial(std::ostream& out, const LoopParameters& parameters, double channel, int offset)
{
    const std::string name = "kv_" + offset_name(offset);
    const KvTrial trial = kv_trial(parameters, channel, offset);
    const bool good = trial.calibration.done && trial.margins.found;
    out << std::fixed;
    out << name << "_span = " << trial.count_high - trial.count_low << "\n";
    out << name << "_cal_fail = " << (trial.calibration.done ? 0 : 1) << "\n";
    out << name << "_band = " << trial.calibration.band << "\n";
    out << name << "_trim = " << trial.calibration.trim << "\n";
    out << std::setprecision(4) << name << "_bw_mhz = " << (good ? trial.margins.bandwidth / 1e6 : 0.0) << "\n";
    out << std::setprecision(2) << name << "_pm_deg = " << (good ? trial.margins.phase_margin : 0.0) << "\n";
    if (!good)
        out << "no margins: Kv count " << offset_name(offset) << " at " << mhz(channel) << " MHz, "
            << (trial.calibration.done ? "no crossover" : "did not calibrate") << "\n";
}

}  // namespace

int run_model(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.empty()) {
        err << usage;
        return 2;
    }
    const std::string& command = arguments.front();
    const std::vector<std::string> rest(arguments.begin() + 1, arguments.end());
    try {
        std::ostringstream figures;
        int status = 2;
        if (command == "figures")
            status = run_figures(rest, figures);
        else if (command == "compare")
            status = run_compare(rest, figures);
        else if (command == "predict")
            status = run_predict(rest, figures);
        else if (command == "logic")
            status = run_logic(rest, figures);
        else if (command == "margins")
            status = run_margins(rest, figures);
        else {
            err << "unknown command " << command << "\n" << usage;
            return 2;
        }
        out << figures.str();
        return status;
    } catch (const std::exception& error) {
        err << "lifsynth_model " << command << ": " << error.what() << "\n";
        return 2;
    }
}

int run_margins(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Options options(arguments, {"params", "band", "trim", "mhz"});
    const LoopParameters parameters = LoopParameters::read(options.text("params"));
    const int band = static_cast<int>(options.integer("band"));
    const int trim = static_cast<int>(options.integer("trim"));
    if (band < 0 || band >= band_count || trim < 0 || trim >= trim_codes)
        throw ModelError("band must lie in 0 to 15 and trim in 0 to 63");
    parameters.require_band(band, "margins --band");
    const Channel channel = channel_of(options.number("mhz") * 1e6, parameters.fref);
    const Filter filter(parameters);
    const OperatingPoint point = operating_point(parameters, band, trim, channel.ratio());
    if (std::isnan(point.vint))
        throw ModelError("band " + std::to_string(band) + " does not reach the channel");
    const Margins result = margins(LoopGain(filter, point));
    out << std::fixed << std::setprecision(4);
    out << "vint_v = " << point.vint << "\n";
    out << "ki_mhz_per_v = " << point.ki / 1e6 << "\n";
    out << "kp_mhz_per_v = " << point.kp / 1e6 << "\n";
    out << "icp_prop_ua = " << point.icp_prop * 1e6 << "\n";
    out << "icp_int_ua = " << point.icp_int * 1e6 << "\n";
    if (!result.found)
        throw ModelError("the open-loop gain has no crossover between 1 kHz and 1 GHz");
    out << "bw_mhz = " << result.bandwidth / 1e6 << "\n";
    out << std::setprecision(2) << "pm_deg = " << result.phase_margin << "\n";
    return 0;
}

// single-sideband phase noise in dBc/Hz of a one-sided phase density
double dbc(double density) { return 10.0 * std::log10(std::max(0.5 * density, 1e-300)); }

void print_sources(std::ostream& out, const std::string& prefix, const PhaseNoise& noise, double modulator)
{
    out << prefix << "vco_dbc = " << dbc(noise.vco) << "\n";
    out << prefix << "pump_prop_dbc = " << dbc(noise.pump_prop) << "\n";
    out << prefix << "pump_int_dbc = " << dbc(noise.pump_int) << "\n";
    out << prefix << "resistors_dbc = " << dbc(noise.resistors) << "\n";
    out << prefix << "opamp_buffer_dbc = " << dbc(noise.opamp_buffer) << "\n";
    out << prefix << "modulator_dbc = " << dbc(modulator) << "\n";
    out << prefix << "edges_dbc = " << dbc(noise.edges) << "\n";
}

// output phase noise by source, 20 points a decade over the jitter band, dBc/Hz
void write_noise_table(const std::string& path, const LoopGain& gain, const JitterResult& run)
{
    std::ofstream table(path);
    table << "offset_hz total vco pump_prop pump_int resistors opamp_buffer edges modulator\n"
          << std::fixed << std::setprecision(2);
    const int per_decade = 20;
    const int points = static_cast<int>(std::ceil(per_decade * std::log10(jitter_high / jitter_low))) + 1;
    for (int i = 0; i < points; ++i) {
        const double f = std::min(jitter_high, jitter_low * std::pow(10.0, static_cast<double>(i) / per_decade));
        const PhaseNoise noise = phase_noise(gain, run.pump_duty, f);
        const double modulator = band_mean(run.modulator_frequency, run.modulator_density, f);
        table << std::setprecision(0) << f << std::setprecision(2) << " " << dbc(noise.total() + modulator) << " "
              << dbc(noise.vco) << " " << dbc(noise.pump_prop) << " " << dbc(noise.pump_int) << " "
              << dbc(noise.resistors) << " " << dbc(noise.opamp_buffer) << " " << dbc(noise.edges) << " "
              << dbc(modulator) << "\n";
    }
    if (!table)
        throw ModelError("cannot write " + path);
}

int run_figures(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Options options(arguments,
                          {"params", "channels", "jitter-cycles", "spur-cycles", "spur-channels", "noise-table"});
    const LoopParameters parameters = LoopParameters::read(options.text("params"));
    parameters.require_every_band("figures");
    parameters.require_figures_group("figures");
    std::vector<double> channels = band_channels();
    const long channel_count = options.integer("channels", static_cast<long>(channels.size()));
    if (channel_count < 2 || channel_count > static_cast<long>(channels.size()))
        throw ModelError("--channels must lie in 2 to 376");
    if (channel_count < static_cast<long>(channels.size())) {
        std::vector<double> spread;
        for (long i = 0; i < channel_count; ++i)
            spread.push_back(channels[static_cast<std::size_t>(i * (channels.size() - 1) / (channel_count - 1))]);
        channels = spread;
    }
    const long jitter_cycles = options.integer("jitter-cycles", 16384);
    const long spur_cycles = options.integer("spur-cycles", 8192);
    const long spur_count = options.integer("spur-channels", 4);
    if (jitter_cycles < 8192 || spur_cycles < 1024 || spur_count < 1)
        throw ModelError("--jitter-cycles must be at least 8192, --spur-cycles 1024 and --spur-channels 1");

    // margins over the channels, from cold starts and after full-band hops
    const std::vector<ChannelResult> cold = sweep_channels(parameters, channels, false);
    const std::vector<ChannelResult> hopped = sweep_channels(parameters, channels, true);
    const Extremes cold_worst = extremes(cold);
    const Extremes hop_worst = extremes(hopped);
    std::vector<ChannelResult> both = cold;
    both.insert(both.end(), hopped.begin(), hopped.end());
    const Extremes worst = extremes(both);
    print_sweep(out, "cold", cold_worst);
    print_sweep(out, "hops", hop_worst);
    // a channel without margins fails both rows that look for the lowest value
    out << "channels = " << channels.size() << "\n";
    out << "sweep_failures = " << worst.failures << "\n";
    for (const ChannelResult& result : both)
        if (!result.calibration.done || !result.margins.found)
            out << "no margins: channel " << mhz(result.frequency) << " MHz, "
                << (result.calibration.failed ? "cal_fail" : "no crossover") << "\n";
    const bool complete = worst.failures == 0;
    out << std::setprecision(4);
    out << "bw_low_mhz = " << (complete ? worst.bandwidth_low.value / 1e6 : 0.0) << "\n";
    out << "bw_high_mhz = " << worst.bandwidth_high.value / 1e6 << "\n";
    out << std::setprecision(2) << "pm_deg = " << (complete ? worst.phase_margin_low.value : 0.0) << "\n";

    // settled vint against the rail flag's thresholds, over every calibrated channel
    double vint_low = parameters.vint_max;
    double vint_high = parameters.vint_min;
    double vint_low_channel = 0.0;
    double vint_high_channel = 0.0;
    for (const ChannelResult& result : both) {
        if (!result.calibration.done || std::isnan(result.point.vint))
            continue;
        if (result.point.vint < vint_low) {
            vint_low = result.point.vint;
            vint_low_channel = result.frequency;
        }
        if (result.point.vint > vint_high) {
            vint_high = result.point.vint;
            vint_high_channel = result.frequency;
        }
    }
    const double rail_clearance = std::min(vint_low - rail_low_share * parameters.vdd,
                                           rail_high_share * parameters.vdd - vint_high);
    out << std::setprecision(4);
    out << "vint_settled_low_v = " << vint_low << "\n";
    out << "vint_settled_low_channel_mhz = " << mhz(vint_low_channel) << "\n";
    out << "vint_settled_high_v = " << vint_high << "\n";
    out << "vint_settled_high_channel_mhz = " << mhz(vint_high_channel) << "\n";
    out << "rail_clearance_mv = " << (complete ? rail_clearance * 1e3 : 0.0) << "\n";

    // cal_fail and lock of the cold starts, one a channel (DR-8)
    const ChannelFailures failures = channel_failures(cold);
    for (const ChannelResult& result : cold)
        if (result.calibration.done && !result.locked)
            out << "no lock: channel " << mhz(result.frequency) << " MHz, locked low " << lock_wait_cycles
                << " reference cycles after closure\n";
    out << "channel_cal_fail = " << failures.cal_fail << "\n";
    out << "channel_lock_fail = " << failures.lock_fail << "\n";
    out << "channel_lock_latest_cycles = " << failures.latest_lock_cycles << "\n";

    // margins with the trim two codes either side of the logic's (DR-3)
    for (int offset : {-2, 2})
        print_trim_offset(out, parameters, both, offset);

    // Kv count two counts either side at the bottom channel (DR-10)
    const double kv_channel = 1805.2e6;
    out << "kv_channel_mhz = " << mhz(kv_channel) << "\n";
    for (int offset : {-2, 0, 2})
        print_kv_trial(out, parameters, kv_channel, offset);

    // cold start and full-band hop
    double cold_start_us = 0.0;
    for (double channel : {channels.front(), 1842.0e6, channels.back()}) {
        const Settling run = cold_start(parameters, channel, tolerance_hz);
        const bool good = run.calibrated && run.lock >= 0.0 && run.settle >= 0.0;
        const double us = good ? std::max(run.lock, run.settle) * 1e6 : unsettled_us;
        out << std::setprecision(3) << "cold_start_" << mhz(channel) << "_lock_us = " << (run.lock >= 0 ? run.lock * 1e6 : unsettled_us) << "\n";
        out << "cold_start_" << mhz(channel) << "_settle_us = " << (run.settle >= 0 ? run.settle * 1e6 : unsettled_us) << "\n";
        if (!good)
            out << "no lock: cold start at " << mhz(channel) << " MHz "
                << (!run.calibrated ? "did not calibrate" : run.lock < 0 ? "never locked" : "did not settle within 1 kHz")
                << "\n";
        cold_start_us = std::max(cold_start_us, us);
    }
    out << "cold_start_us = " << cold_start_us << "\n";

    double hop_us = 0.0;
    const double low = channels.front();
    const double high = channels.back();
    for (const auto& [from, to] : {std::pair<double, double>{low, high}, std::pair<double, double>{high, low}}) {
        const Settling run = hop(parameters, from, to, tolerance_hz);
        const bool good = run.calibrated && run.lock >= 0.0 && run.settle >= 0.0;
        const double us = good ? run.settle * 1e6 : unsettled_us;
        const std::string name = "hop_" + mhz(from) + "_" + mhz(to);
        out << name << "_settle_us = " << (run.settle >= 0 ? run.settle * 1e6 : unsettled_us) << "\n";
        out << name << "_lock_us = " << (run.lock >= 0 ? run.lock * 1e6 : unsettled_us) << "\n";
        if (!good)
            out << "no lock: hop from " << mhz(from) << " to " << mhz(to) << " MHz "
                << (!run.calibrated ? "did not calibrate" : run.lock < 0 ? "never locked" : "did not settle within 1 kHz")
                << "\n";
        hop_us = std::max(hop_us, us);
    }
    out << "hop_us = " << hop_us << "\n";

    // jitter at the channel of the highest bandwidth, with the proportional pump's
    // systematic mismatch plus 3 sigma, and again with none
    const double jitter_channel = worst.bandwidth_high.channel > 0 ? worst.bandwidth_high.channel : 1842.0e6;
    const ChannelResult* chosen = nullptr;
    for (const ChannelResult& result : cold)
        if (result.frequency == jitter_channel)
            chosen = &result;
    const int trim = chosen ? chosen->calibration.trim : 32;
    double prop = 0.0, integral = 0.0;
    systematic(parameters, trim, prop, integral);
    const JitterResult with = jitter(parameters, jitter_channel, jitter_cycles,
                                     worst_sign(prop) * parameters.mismatch_prop_3sigma,
                                     worst_sign(integral) * parameters.mismatch_int_3sigma, jitter_low, jitter_high);
    const JitterResult without = jitter(parameters, jitter_channel, jitter_cycles, 1.0 / (1.0 + prop) - 1.0,
                                        1.0 / (1.0 + integral) - 1.0, jitter_low, jitter_high);
    if (with.total < 0.0 || without.total < 0.0)
        throw ModelError("the jitter run at " + mhz(jitter_channel) + " MHz did not lock");
    out << std::setprecision(4);
    out << "jitter_channel_mhz = " << mhz(jitter_channel) << "\n";
    out << "jitter_trim = " << trim << "\n";
    out << "mismatch_prop_systematic_pct = " << 100.0 * prop << "\n";
    out << "mismatch_samples = " << parameters.mismatch_prop_samples.size() << "\n";
    out << "mismatch_prop_3sigma_pct = " << 100.0 * parameters.mismatch_prop_3sigma << "\n";
    out << "mismatch_int_systematic_pct = " << 100.0 * integral << "\n";
    out << "mismatch_int_3sigma_pct = " << 100.0 * parameters.mismatch_int_3sigma << "\n";
    out << "jitter_vco_ps = " << with.random.vco * 1e12 << "\n";
    out << "jitter_pumps_ps = " << with.random.pumps() * 1e12 << "\n";
    out << "jitter_pump_prop_ps = " << with.random.pump_prop * 1e12 << "\n";
    out << "jitter_pump_int_ps = " << with.random.pump_int * 1e12 << "\n";
    out << "jitter_filter_ps = " << with.random.filter() * 1e12 << "\n";
    out << "jitter_resistors_ps = " << with.random.resistors * 1e12 << "\n";
    out << "jitter_opamp_buffer_ps = " << with.random.opamp_buffer * 1e12 << "\n";
    out << "jitter_edges_ps = " << with.random.edges * 1e12 << "\n";
    out << "jitter_modulator_ps = " << with.modulator * 1e12 << "\n";
    out << "jitter_modulator_no_mismatch_ps = " << without.modulator * 1e12 << "\n";
    out << "jitter_no_mismatch_ps = " << without.total * 1e12 << "\n";
    out << "pump_duty = " << with.pump_duty << "\n";
    out << "jitter_ps = " << with.total * 1e12 << "\n";

    // output phase noise by source at the blocking tests' offsets, and over the band
    const Filter filter(parameters);
    const LoopGain gain(filter, with.point);
    for (const auto& [name, offset] : {std::pair<std::string, double>{"600khz", 600e3}, {"3mhz", 3e6}}) {
        const PhaseNoise noise = phase_noise(gain, with.pump_duty, offset);
        const double modulator = band_mean(with.modulator_frequency, with.modulator_density, offset);
        out << std::setprecision(1);
        out << "phase_noise_" << name << "_dbc = " << dbc(noise.total() + modulator) << "\n";
        print_sources(out, "phase_noise_" + name + "_", noise, modulator);
        out << "phase_noise_" << name << "_modulator_no_mismatch_dbc = "
            << dbc(band_mean(without.modulator_frequency, without.modulator_density, offset)) << "\n";
    }
    if (options.has("noise-table"))
        write_noise_table(options.text("noise-table"), gain, with);

    // fractional spur
    Spur spur;
    spur.level = -400.0;
    for (double channel : spur_channels(parameters.fref, static_cast<std::size_t>(spur_count))) {
        const Spur found = fractional_spur(parameters, channel, spur_cycles, worst_sign(prop) * parameters.mismatch_prop_3sigma,
                                           worst_sign(integral) * parameters.mismatch_int_3sigma);
        out << std::setprecision(2) << "spur_" << mhz(channel) << "_dbc = " << found.level << "\n";
        if (found.level > spur.level)
            spur = found;
    }
    out << "frac_spur_channel_mhz = " << mhz(spur.channel) << "\n";
    out << std::setprecision(4) << "frac_spur_offset_mhz = " << spur.offset / 1e6 << "\n";
    out << std::setprecision(2) << "frac_spur_dbc = " << spur.level << "\n";
    return 0;
}

// Divider edges of a recorded run, and the code of the period that each starts.
// The codes refer to the record and the edges, so it is never copied.
struct DividerRecord {
    explicit DividerRecord(const Options& options);
    DividerRecord(const DividerRecord&) = delete;
    DividerRecord& operator=(const DividerRecord&) = delete;

    Record record;
    std::vector<double> div;
    CodeSource codes;
};

DividerRecord::DividerRecord(const Options& options) : record(Record::read(options.text("record")))
{
    const double threshold = options.number("threshold");
    const double vdd = options.number("vdd", 2.0 * threshold);
    std::vector<std::string> bits;
    std::istringstream list(options.text("p"));
    std::string bit;
    while (std::getline(list, bit, ','))
        bits.push_back(bit);
    if (bits.size() != 5)
        throw ModelError("--p must name five columns, LSB first");
    div = rising_edges(record.time(), record.column(options.text("div")), threshold, 0.05 * vdd);
    codes = period_codes(record, bits, div, threshold, vdd);
}

int run_compare(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Options options(arguments, {"params", "trace", "record", "div", "p", "threshold", "vdd", "int", "frac",
                                      "band", "trim", "vint", "early-ps", "span-us", "search-cycles",
                                      "model-trace"});
    const LoopParameters parameters = LoopParameters::read(options.text("params"));
    StartSettings start;
    start.channel.integer = static_cast<int>(options.integer("int"));
    const long fraction = options.integer("frac");
    if (fraction < 0 || fraction >= (1L << 24))
        throw ModelError("--frac must lie in 0 to 2^24 - 1");
    start.channel.fraction = static_cast<std::uint32_t>(fraction);
    start.band = static_cast<int>(options.integer("band"));
    start.trim = static_cast<int>(options.integer("trim"));
    if (start.band < 0 || start.band >= band_count || start.trim < 0 || start.trim >= trim_codes)
        throw ModelError("band must lie in 0 to 15 and trim in 0 to 63");
    parameters.require_band(start.band, "compare --band");
    start.vint = options.number("vint");
    start.early = options.number("early-ps", 250.0) * 1e-12;
    const double span = options.number("span-us", 2.0) * 1e-6;

    // The settling run's modulator leaves reset about a microsecond before closure.
    // A run that closes sooner needs a shorter search where its channel's codes repeat.
    const long search = options.integer("search-cycles", 4096);
    if (search < 1)
        throw ModelError("--search-cycles must be at least 1");

    // the run's divider codes, from the period that starts at each paired edge
    PhaseTrace run = read_trace(options.text("trace"));
    const DividerRecord recorded(options);
    const std::vector<double>& div = recorded.div;
    const CodeSource& codes = recorded.codes;
    const std::size_t anchor = nearest_edge(div, run.time.front());
    for (std::size_t k = 0; k < run.time.size(); ++k) {
        if (anchor + k + 1 >= div.size())
            break;
        run.codes.push_back(codes(anchor + k));
    }

    const Comparison result = compare_runs(parameters, start, run, span, static_cast<std::size_t>(search));
    out << std::fixed << std::setprecision(2);
    out << "model_error_pct = " << result.error_pct << "\n";
    out << "model_difference_rms_ps = " << result.difference_rms * 1e12 << "\n";
    out << "run_rms_ps = " << result.reference_rms * 1e12 << "\n";
    out << "compared_cycles = " << result.cycles << "\n";
    out << "first_modulator_cycle = " << result.first_code << "\n";

    // both corrected errors, cycle by cycle, for a plot
    if (options.has("model-trace")) {
        std::ofstream trace(options.text("model-trace"));
        trace << "time_us run_ps model_ps\n" << std::setprecision(6);
        for (std::size_t k = 0; k < result.cycles; ++k)
            trace << (run.time[k] - run.time.front()) * 1e6 << " " << run.corrected[k] * 1e12 << " "
                  << result.model.corrected[k] * 1e12 << "\n";
        if (!trace)
            throw ModelError("cannot write " + options.text("model-trace"));
    }
    return 0;
}

int run_predict(const std::vector<std::string>& arguments, std::ostream& out)
{
    const Options options(arguments, {"params", "record", "div", "p", "threshold", "vdd", "int", "frac", "band",
                                      "trim", "start", "early-ps", "cycles", "tail", "search-cycles", "model-trace"});
    const LoopParameters parameters = LoopParameters::read(options.text("params"));
    StartSettings start;
    start.channel.integer = static_cast<int>(options.integer("int"));
    const long fraction = options.integer("frac");
    if (fraction < 0 || fraction >= (1L << 24))
        throw ModelError("--frac must lie in 0 to 2^24 - 1");
    start.channel.fraction = static_cast<std::uint32_t>(fraction);
    start.band = static_cast<int>(options.integer("band"));
    start.trim = static_cast<int>(options.integer("trim"));
    if (start.band < 0 || start.band >= band_count || start.trim < 0 || start.trim >= trim_codes)
        throw ModelError("band must lie in 0 to 15 and trim in 0 to 63");
    parameters.require_band(start.band, "predict --band");
    start.early = options.number("early-ps") * 1e-12;
    const long cycles = options.integer("cycles", 10);
    const long tail = options.integer("tail", 3);
    const long search = options.integer("search-cycles", 64);
    if (tail < 1 || cycles <= tail || search < 1)
        throw ModelError("--cycles must exceed --tail, which must be at least 1, and --search-cycles at least 1");

    // the run's divider codes, from the period that starts at each paired edge
    const DividerRecord recorded(options);
    const std::vector<double>& div = recorded.div;
    if (div.empty())
        throw ModelError("no divider edge in " + options.text("record"));
    const CodeSource& codes = recorded.codes;
    const std::size_t anchor = nearest_edge(div, options.number("start"));
    if (anchor + static_cast<std::size_t>(cycles) + 1 > div.size())
        throw ModelError("the record holds fewer than " + std::to_string(cycles) + " divider periods from the start");
    std::vector<int> run_codes;
    for (long k = 0; k < cycles; ++k)
        run_codes.push_back(codes(anchor + static_cast<std::size_t>(k)));

    const Prediction result = predict_change(parameters, start, run_codes, static_cast<int>(tail),
                                             static_cast<std::size_t>(search));
    out << std::fixed << std::setprecision(2);
    out << "predicted_change_ps = " << result.change * 1e12 << "\n";
    out << "model_first_offset_ps = " << result.model.corrected.front() * 1e12 << "\n";
    out << std::setprecision(5) << "model_vint_v = " << result.vint << "\n";
    out << "first_modulator_cycle = " << result.first_code << "\n";
    if (options.has("model-trace")) {
        std::ofstream trace(options.text("model-trace"));
        trace << "cycle corrected_ps code\n" << std::setprecision(2);
        for (std::size_t k = 0; k < result.model.corrected.size(); ++k)
            trace << k << " " << result.model.corrected[k] * 1e12 << " " << result.model.codes[k] << "\n";
        if (!trace)
            throw ModelError("cannot write " + options.text("model-trace"));
    }
    return 0;
}

}  // namespace lifsynth::model
