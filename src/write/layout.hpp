#pragma once

#include <string>
#include <vector>

#include "place/place.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"
#include "tech/tech.hpp"

namespace rasinel {

// the finished cell: every shape and label as written to GDS, and the pins for LEF
struct CellLayout {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<std::string> ports;
    std::map<std::string, std::string> directions;
    std::string power, ground;
    std::vector<std::string> net_names;
};

CellLayout assemble(const Stick& stick, const Placement& placement, const Routing& routing);

// GDSII stream with 1 nm database units and fixed timestamps
std::string gds_stream(const CellLayout& cell, const Tech& tech);

std::string lef_text(const CellLayout& cell);

// every shape and label meant for the stream, one a line, for the read-back test
std::string shape_list(const CellLayout& cell, const Tech& tech);

// each routed net's shapes, for the geometric symmetry check
std::string route_report(const CellLayout& cell, const Routing& routing);

std::string microns(Coord nanometres);

}  // namespace rasinel
