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
    int ripup_limit = 200;
};

// one net's claim on the grid; a node is layer * columns * rows + row * columns + column
struct NetRoute {
    std::set<int> nodes;
    std::set<int> vias;                      // grid cell index, layer-free
    std::set<std::pair<int, int>> edges;     // node pairs, lower first
};

struct Routing {
    std::map<int, NetRoute> nets;
    std::vector<Shape> shapes;               // Metal1, Via1 and Metal2 drawn for the routes
    int ripups = 0;
};

class RouteError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Routing route(const Placement& placement, const Tech& tech, const RouteOptions& options = {});

}  // namespace rasinel
