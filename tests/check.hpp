// Shared counters and checks for the test programs.
#pragma once

#include <exception>
#include <iostream>
#include <string>

namespace snelim::testing {

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& name, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << (detail.empty() ? "" : "  (" + detail + ")") << '\n';
}

template <typename Action>
void check_throws(Action action, const std::string& name)
{
    bool threw = false;
    try {
        action();
    } catch (const std::exception&) {
        threw = true;
    }
    check(threw, name);
}

// Runs the checks, counts an escaping exception as a failure and prints the closing line.
template <typename Checks>
int run_tests(Checks checks)
{
    try {
        checks();
    } catch (const std::exception& failure) {
        ++failed;
        std::cout << "FAIL unexpected exception: " << failure.what() << '\n';
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}

}
