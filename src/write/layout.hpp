#pragma once

#include <string>
#include <vector>

#include "place/place.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"
#include "tech/tech.hpp"

namespace rasinel {

// one net's geometry on one layer after merging, net -1 on layers without nets
struct MergedShape {
    std::string layer;
    int net = -1;
    std::vector<Polygon> polygons;   // for the stream
    std::vector<Rect> slabs;         // the same area, for LEF and the route report
};

// ordered by layer name, then net
std::vector<MergedShape> merge_shapes(const std::vector<Shape>& shapes);

// the finished cell: the shapes as drawn and as merged for GDS and LEF, the labels and the pins
struct CellLayout {
    std::string name;
    Coord width = 0, height = 0;
    Coord site = 0, block_track_pitch = 0;
    std::vector<Shape> shapes;
    std::vector<MergedShape> merged;
    std::vector<Label> labels;
    std::vector<std::string> ports;
    std::map<std::string, std::string> directions;
    std::string power, ground;
    std::vector<std::string> net_names;
    bool block = false;              // a differential cell: LEF CLASS BLOCK without a site
    std::string bias;                // its Metal3 bias pin, empty for none
    std::string bias_direction;
};

CellLayout assemble(const Stick& stick, const Placement& placement, const Routing& routing);

// GDSII stream with 1 nm database units and fixed timestamps
std::string gds_stream(const CellLayout& cell, const Tech& tech);

std::string lef_text(const CellLayout& cell);

// every polygon and label meant for the stream and every shape as drawn, one a line, for the read-back test
std::string shape_list(const CellLayout& cell, const Tech& tech);

// each routed net's merged shapes as horizontal slabs, for the geometric symmetry check
std::string route_report(const CellLayout& cell, const Routing& routing, const Tech& tech);

// a block's Metal2 tracks over the cell, at the offset where the fewest pass free of the cell's Metal2
struct BlockTracks {
    int free = 0;
    int total = 0;
};

BlockTracks free_block_tracks(const std::vector<Rect>& metal2, Coord width, Coord track_pitch, Coord site, Coord wire,
                              Coord space);


}  // namespace rasinel
