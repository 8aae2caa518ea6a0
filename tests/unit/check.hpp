// Unit test runner
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace test {

class Checker {
public:
    void operator()(bool condition, const std::string& what)
    {
        if (!condition)
            failures.push_back(what);
    }

    void near(double value, double expected, double bound, const std::string& what)
    {
        if (!(std::fabs(value - expected) <= bound)) {
            std::ostringstream message;
            message << what << ": " << value << ", expected " << expected << " +- " << bound;
            failures.push_back(message.str());
        }
    }

    void equal(long long value, long long expected, const std::string& what)
    {
        if (value != expected)
            failures.push_back(what + ": " + std::to_string(value) + ", expected " + std::to_string(expected));
    }

    std::vector<std::string> failures;
};

struct Case {
    std::string name;
    std::function<void(Checker&)> run;
};

std::vector<Case>& registry();

struct Register {
    Register(const std::string& name, std::function<void(Checker&)> run)
    {
        registry().push_back({name, std::move(run)});
    }
};

// Scratch folder of this run
const std::string& scratch();

// tests/cases, from the project root
const std::string& cases();

}  // namespace test
