// Charge per reference cycle of a charge pump against the phase offset at its PFD
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

struct PumpCycle {
    double time = 0.0;    // reference edge
    double offset = 0.0;  // div edge less reference edge, positive when div is late
    double charge = 0.0;  // into the pump output, over the reference period centred on the edge
};

// Trapezoidal integral of a sampled signal over [begin, end], interpolating at both ends
double integrate(const std::vector<double>& time, const std::vector<double>& value, double begin, double end);

// One cycle for each reference edge whose whole window lies in the record. Each window must
// hold exactly one div edge, or the record is refused.
std::vector<PumpCycle> pump_cycles(const std::vector<double>& time, const std::vector<double>& current,
                                   const std::vector<double>& ref_edges, const std::vector<double>& div_edges,
                                   double period);

struct Steadiness {
    double mean = 0.0;
    double spread = 0.0;          // largest less smallest
    double tone = 0.0;            // largest sinusoid amplitude at a frequency other than 0
    double tone_frequency = 0.0;  // Hz
};

// Over the whole sequence, sampled at the reference rate
Steadiness steadiness(const std::vector<double>& charge, double fref);

struct TransferError {
    double static_charge = 0.0;   // mean of charge less icp * offset
    double rms_error = 0.0;       // rms of that difference about its mean
    double rms_expected = 0.0;    // rms of icp * offset about its mean
};

TransferError transfer_error(const std::vector<PumpCycle>& cycles, double icp);

// value = offset + amplitude * sin(2 pi frequency t + phase), least squares
struct Sinusoid {
    double amplitude = 0.0;
    double phase = 0.0;  // rad
    double offset = 0.0;
};

Sinusoid fit_sinusoid(const std::vector<double>& time, const std::vector<double>& value, double frequency);

struct SineTransfer {
    double gain = 0.0;       // charge amplitude over icp times offset amplitude
    double phase_deg = 0.0;  // charge against icp * offset, negative when the charge lags
    double offset_amplitude = 0.0;
};

SineTransfer sine_transfer(const std::vector<PumpCycle>& cycles, double icp, double frequency);

int run_pump(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
