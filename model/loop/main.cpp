#include <iostream>

#include "cli.hpp"

int main(int argc, char** argv)
{
    return lifsynth::model::run_model(std::vector<std::string>(argv + 1, argv + argc), std::cout, std::cerr);
}
