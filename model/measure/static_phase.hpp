// Static phase error: the ref-to-div offset at the detector's pins where a pump's net
// charge is zero, found by a short search over runs of the detector and pumps
#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

#include "record.hpp"

namespace lifsynth {

struct DetectorColumns {
    std::string ref = "v(ref_pfd)";
    std::string div = "v(div)";
    std::string up = "v(up)";
    std::string dn = "v(dn)";
    std::string current = "i(vmint)";
    std::string lag = "source_lag";
};

struct DetectorWindow {
    double threshold = 0.0;
    double vdd = 0.0;
    double fref = 0.0;
    std::size_t lead = 0;    // reference cycles before the judged ones
    std::size_t cycles = 0;  // judged reference cycles
};

// One run, over its judged cycles. Every reference window (half a period either side of
// a ref edge) must hold exactly one div edge and one rising edge of up and of dn.
struct DetectorRun {
    double lag = 0.0;       // source lag that the deck applied to div
    double offset = 0.0;    // mean of div less ref at the pins, positive when div is late
    double charge = 0.0;    // net charge into the pump output over the judged cycles
    double slope = 0.0;     // d(charge)/d(offset) of the whole window from the cycles' own spread, or 0
    double up_width = 0.0;  // mean width of the up pulses
    double dn_width = 0.0;
};

DetectorRun measure_detector_run(const Record& record, const DetectorColumns& columns,
                                 const DetectorWindow& window);

struct SearchSettings {
    double step = 4e-12;     // how far past the estimated zero a bracketing run goes
    double limit = 400e-12;  // no run is asked for beyond this offset
    std::size_t max_runs = 5;
};

struct SearchStep {
    bool done = false;
    double next_lag = 0.0;  // when not done
    double offset = 0.0;    // when done, interpolated between the closest bracketing runs
    double up_width = 0.0;
    double dn_width = 0.0;
    std::size_t below = 0;  // the two runs of the bracket, by index
    std::size_t above = 0;
};

// Done once two runs of opposite charge bracket the zero and lie within 4 steps of each
// other, or one of them within 2 steps of the zero interpolated between them. Otherwise
// the next run goes a step past the estimated zero, away from the run of least charge.
// The estimate is the secant through the two runs of least charge, or the first run's
// own slope; a first run with no spread of offsets is followed by one 6 steps on. Throws
// when the runs are used up, the estimate leaves the limit or the charge does not change
// with the offset.
SearchStep search_step(const std::vector<DetectorRun>& runs, const SearchSettings& settings);

int run_static_phase(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
