// VCO phase noise from charge kicks and bias-point noise runs
#pragma once

#include <istream>
#include <ostream>
#include <map>
#include <string>
#include <vector>

namespace lifsynth {

// Trapezoidal current pulses into the tank node, one a period
struct KickTrain {
    double delay = 0.0;
    double period = 0.0;
    double rise = 0.0;
    double width = 0.0;
    double charge = 0.0;
    int count = 0;
    bool alternate = false;

    double start(int k) const { return delay + k * period; }
    double centre(int k) const { return start(k) + rise + 0.5 * width; }
    double charge_of(int k) const { return alternate && k % 2 ? -charge : charge; }
};

struct IsfSample {
    double phase = 0.0;     // rad after the rising zero crossing of outp - outn, in [0, 2 pi)
    double response = 0.0;  // phase advance per charge into the node, rad/C
    double drift = 0.0;     // phase change of the fitted line across the reading window, rad
};

// Each kick's phase step from the zero crossings of a kicked run and a reference run
// with the same breakpoints. Lines fitted to the phase over the last `window` crossings
// before the kick and before the next kick are both read at the kick, so a slow drift
// between kicks drops out.
std::vector<IsfSample> kick_response(const std::vector<double>& reference, const std::vector<double>& kicked,
                                     const KickTrain& kicks, int window);

// Periodic linear interpolation between samples sorted by phase
double isf_at(const std::vector<IsfSample>& isf, double phase);

// Mean and RMS of the response over one cycle, from the interpolated curve
double isf_mean(const std::vector<IsfSample>& isf);
double isf_rms(const std::vector<IsfSample>& isf);

// One ngspice noise run, printed as "name = value" with densities in V/sqrt(Hz).
// Stored squared: the total, each device's total, and each device's flicker part.
struct NoiseListing {
    double total = 0.0;
    std::map<std::string, double> devices;
    std::map<std::string, double> flicker;
};

NoiseListing parse_noise_listing(std::istream& input, const std::string& source);
NoiseListing read_noise_listing(const std::string& path);

// "name = value" settings
std::map<std::string, double> read_settings(const std::string& path);

// PSD of hp*ip + hn*in from the PSDs of ip, in and ip - in
double weighted_psd(double hp, double hn, double sp, double sn, double sd);

// Held-node noise at one point of the cycle, for the outputs ip, in and ip - in
struct BiasNoise {
    double phase = 0.0;
    NoiseListing p;
    NoiseListing n;
    NoiseListing d;
};

// Charge into outn sees the response of outp half a cycle later.
double response_p(const std::vector<IsfSample>& isf, double phase);
double response_n(const std::vector<IsfSample>& isf, double phase);

// Rate of phase change, one-sided PSD in rad^2/s^2/Hz: cycle mean of the weighted PSD
double white_rate_psd(const std::vector<IsfSample>& isf, const std::vector<BiasNoise>& points);

// The same, for each device
std::map<std::string, double> white_rate_by_device(const std::vector<IsfSample>& isf,
                                                   const std::vector<BiasNoise>& points);

// Flicker of the listed devices (substrings of the device names), upconverted by the
// cycle mean of response times noise amplitude. A device's transfer to the node that
// carries most of its noise is taken as positive over the whole cycle.
std::map<std::string, double> flicker_rate_by_device(const std::vector<IsfSample>& isf,
                                                     const std::vector<BiasNoise>& points,
                                                     const std::vector<std::string>& devices);

// FM density of the slow nodes over frequency, Hz^2/Hz, from the wrdata file of a
// .noise sweep of the frequency-deviation node (columns frequency, onoise_spectrum)
struct FmSpectrum {
    std::vector<double> frequency;
    std::vector<double> density;

    // log-log between the sweep's points; fails outside them
    double at(double f) const;
};

FmSpectrum parse_fm_spectrum(std::istream& input, const std::string& source);
FmSpectrum read_fm_spectrum(const std::string& path);

// Single-sideband phase noise in dBc/Hz from rate PSDs (rad^2/s^2/Hz) and an FM PSD (Hz^2/Hz)
double ssb_dbc(double rate_psd, double fm_psd, double offset);

}  // namespace lifsynth

namespace lifsynth {

// lifsynth_measure vco-noise: reads the noise bench's folder and prints the estimate
int run_vco_noise(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
