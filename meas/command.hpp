// Subcommands of build/bin/measure, one for each bench.
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace grain {

using Command = std::function<int(const std::vector<std::string>& args)>;

std::map<std::string, Command>& commands();

struct Registrar {
    Registrar(const std::string& name, Command command) { commands()[name] = std::move(command); }
};

}  // namespace grain

#define GRAIN_CONCAT2(a, b) a##b
#define GRAIN_CONCAT(a, b) GRAIN_CONCAT2(a, b)
#define GRAIN_COMMAND(name, function) \
    static ::grain::Registrar GRAIN_CONCAT(grain_registrar_, __LINE__)(name, function)
