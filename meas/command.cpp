#include "command.hpp"

namespace grain {

std::map<std::string, Command>& commands() {
    static std::map<std::string, Command> table;
    return table;
}

}  // namespace grain
