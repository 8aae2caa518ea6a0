#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>

#include "check.hpp"

namespace test {

namespace {
std::string scratch_folder;
std::string cases_folder = "tests/cases";
}  // namespace

std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

const std::string& scratch() { return scratch_folder; }
const std::string& cases() { return cases_folder; }

}  // namespace test

int main(int argc, char** argv)
{
    namespace fs = std::filesystem;
    if (argc > 1)
        test::cases_folder = argv[1];

    std::string pattern = (fs::temp_directory_path() / "lifsynth_measure_XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::cerr << "cannot make a scratch folder\n";
        return 2;
    }
    test::scratch_folder = pattern;

    int passed = 0;
    int failed = 0;
    for (const test::Case& entry : test::registry()) {
        test::Checker check;
        try {
            entry.run(check);
        } catch (const std::exception& error) {
            check.failures.push_back(std::string("unexpected exception: ") + error.what());
        }
        if (check.failures.empty()) {
            ++passed;
            std::cout << "pass  " << entry.name << "\n";
        } else {
            ++failed;
            std::cout << "FAIL  " << entry.name << "\n";
            for (const std::string& failure : check.failures)
                std::cout << "      " << failure << "\n";
        }
    }

    fs::remove_all(test::scratch_folder);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
