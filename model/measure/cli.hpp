// lifsynth_measure commands
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lifsynth {

// Returns the exit status. Figures go to out only when the command succeeds.
int run_measure(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace lifsynth
