#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "place/place.hpp"
#include "stick/stick.hpp"
#include "tech/tech.hpp"

namespace rasinel {

class SymmetryError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// the router's shapes of a route report, by net and layer
using RouteShapes = std::map<std::string, std::map<std::string, std::vector<Rect>>>;

RouteShapes parse_route_report(const std::string& text, const std::string& file);
RouteShapes read_route_report(const std::string& path);

// twice the axis x, so that x mirrors to the whole number of nanometres 2A - x
Coord doubled_axis(const Stick& stick, const Tech& tech);

// the area in nm2 by which a pair net mirrored about the axis differs from its partner
struct PairDifference {
    std::string net, partner;
    std::map<std::string, Coord> layers;
    Coord area = 0;
};

// one entry for each pair of the stick, the pair's first net by name before its partner
std::vector<PairDifference> pair_differences(const Stick& stick, const RouteShapes& shapes, Coord axis2,
                                             const std::string& report);

Coord mirrored_difference(const std::vector<Rect>& net, const std::vector<Rect>& partner, Coord axis2);

// the first pair of the largest difference
const PairDifference& worst_pair(const std::vector<PairDifference>& pairs);

// each pair net of the stick is a net of the cell's subcircuit in a SPICE netlist, names compared without case
void check_pair_nets(const Stick& stick, const std::string& netlist, const std::string& file);
void read_pair_nets(const Stick& stick, const std::string& path);

// nm2 as um2, exact and without trailing zeros
std::string square_microns(Coord area);

}  // namespace rasinel
