#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "place/place.hpp"
#include "tech/tech.hpp"

namespace rasinel {

struct RouteOptions {
    int ripup_limit = 200;          // times that each net may be ripped up and routed again
};

// one net's claim on the grid; a node is layer * columns * rows + row * columns + column
struct NetRoute {
    std::set<int> nodes;
    std::set<int> reserved;                  // Metal2 nodes kept free for a pin's access
    std::set<int> vias;                      // grid cell index, layer-free
    std::set<std::pair<int, int>> edges;     // node pairs, lower first
};

// a signal pin's Metal1 bar, on which a block's Via1 lands at every Metal2 track offset
struct AccessRegion {
    int net = -1;
    Rect metal;
    Rect keepout;                            // no Metal2 of another net
};

struct Routing {
    std::map<int, NetRoute> nets;
    std::vector<AccessRegion> access;
    std::vector<Shape> shapes;               // Metal1, Via1 and Metal2 drawn for the routes
    std::map<int, int> reroutes;             // per net, times it was ripped up and routed again
    int ripups = 0;
};

class RouteError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Routing route(const Placement& placement, const Tech& tech, const RouteOptions& options = {});

// Metal2 of a net clear of the other pins' access regions
bool metal2_allowed(const Rect& metal, int net, const std::vector<AccessRegion>& access);

}  // namespace rasinel
