#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "tech/geometry.hpp"
#include "tech/tech.hpp"

namespace rasinel {

enum class DeviceType { nmos, pmos };
enum class SymmetryClass { pair, self, free };
enum class CellTemplate { row, differential };

struct Device {
    std::string name;
    DeviceType type = DeviceType::nmos;
    std::string gate, source, drain;
    Coord width = 0;
    Coord length = 0;
    int line = 0;
};

// an rppd resistor of one unit bar: series units in each string, parallel strings
struct Resistor {
    std::string name;
    std::string plus, minus;
    Coord width = 0;
    Coord length = 0;
    int series = 1;
    int parallel = 1;
    int line = 0;

    int bars() const { return series * parallel; }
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
    std::map<std::string, Resistor> resistors;
    std::vector<Column> columns;
    // mirror axis in column units, 0.5 steps; absent for cells without pairs
    std::optional<double> axis;
    int axis_line = 0;
    CellTemplate cell_template = CellTemplate::row;
    // the differential template's Metal3 bias line, empty for none
    std::string bias;
    std::string bias_direction = "input";

    const Device& device(const std::string& name) const { return devices.at(name); }
    bool is_supply(const std::string& net) const { return net == power || net == ground; }
    bool is_bias(const std::string& net) const { return !bias.empty() && net == bias; }
};

class StickError : public std::runtime_error {
public:
    StickError(const std::string& file, int line, const std::string& message)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + message) {}
};

// columns and resistor bars in one stick; a larger cell is refused before it is placed
constexpr std::size_t column_limit = 200;
constexpr int bar_limit = 200;
// the longest cell, port, net or device name, far inside a GDS string's 65,530 bytes
constexpr std::size_t name_limit = 255;

// the white-space separated words of one line of a stick or route report
std::vector<std::string> split_words(const std::string& line);

// the manufacturing grid and the rppd minimum width and length come from the rule deck
Stick read_stick(const std::string& path, const Tech& tech);
Stick parse_stick(const std::string& text, const std::string& file, const Tech& tech);

}  // namespace rasinel
