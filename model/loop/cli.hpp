// lifsynth_model commands
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace lifsynth::model {

// Returns the exit status: 0 when the command ran, 2 when it could not
int run_model(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

int run_figures(const std::vector<std::string>& arguments, std::ostream& out);
int run_compare(const std::vector<std::string>& arguments, std::ostream& out);
int run_predict(const std::vector<std::string>& arguments, std::ostream& out);
int run_logic(const std::vector<std::string>& arguments, std::ostream& out);
int run_margins(const std::vector<std::string>& arguments, std::ostream& out);

}  // namespace lifsynth::model
