#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "tech/geometry.hpp"

namespace rasinel {

enum class DeviceType { nmos, pmos };
enum class SymmetryClass { pair, self, free };

struct Device {
    std::string name;
    DeviceType type = DeviceType::nmos;
    std::string gate, source, drain;
    Coord width = 0;
    Coord length = 0;
    int line = 0;
};

struct Net {
    std::string name;
    SymmetryClass symmetry = SymmetryClass::free;
    std::string partner;
    int line = 0;
};

struct Column {
    std::optional<std::string> pmos;
    std::optional<std::string> nmos;
    int line = 0;
};

struct Stick {
    std::string file;
    std::string cell;
    std::vector<std::string> ports;
    std::map<std::string, std::string> pin_sides;
    std::map<std::string, std::string> pin_directions;
    std::string power = "VDD";
    std::string ground = "VSS";
    std::map<std::string, Net> nets;
    std::vector<std::string> order;
    std::map<std::string, Device> devices;
    std::vector<Column> columns;
    // mirror axis in column units, 0.5 steps; absent for cells without pairs
    std::optional<double> axis;

    const Device& device(const std::string& name) const { return devices.at(name); }
    bool is_supply(const std::string& net) const { return net == power || net == ground; }
};

class StickError : public std::runtime_error {
public:
    StickError(const std::string& file, int line, const std::string& message)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + message) {}
};

// columns in one stick; a larger cell is refused before it is placed
constexpr std::size_t column_limit = 200;

// grid is the manufacturing grid in nanometres
Stick read_stick(const std::string& path, Coord grid);
Stick parse_stick(const std::string& text, const std::string& file, Coord grid);

}  // namespace rasinel
