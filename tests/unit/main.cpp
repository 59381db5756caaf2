#include <cstdio>
#include <exception>

#include "check.hpp"

namespace check {

std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

}  // namespace check

int main() {
    int passed = 0, failed = 0, misses = 0;
    for (const auto& test : check::cases()) {
        std::string error;
        try {
            test.body();
        } catch (const std::exception& e) {
            error = e.what();
        }
        if (error.empty()) {
            ++passed;
            if (test.listed_miss) std::printf("note: listed miss %s now passes; make it a TEST\n", test.name.c_str());
        } else if (test.listed_miss) {
            ++misses;
            std::printf("listed miss %s: %s\n", test.name.c_str(), error.c_str());
        } else {
            ++failed;
            std::printf("FAIL %s: %s\n", test.name.c_str(), error.c_str());
        }
    }
    if (misses) std::printf("%d listed misses (not counted as failures)\n", misses);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
