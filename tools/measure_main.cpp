#include <cstdio>
#include <exception>

#include "../meas/command.hpp"

int main(int argc, char** argv) {
    auto& table = grain::commands();
    if (argc < 2 || !table.count(argv[1])) {
        std::fprintf(stderr, "usage: measure BENCH [ARGS]; benches:");
        for (const auto& entry : table) std::fprintf(stderr, " %s", entry.first.c_str());
        std::fprintf(stderr, "\n");
        return 2;
    }
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        return table[argv[1]](args);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure %s: %s\n", argv[1], error.what());
        return 1;
    }
}
