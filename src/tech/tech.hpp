#pragma once

#include <map>
#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace rasinel {

struct GdsLayer {
    int layer = 0;
    int datatype = 0;
};

class Tech {
public:
    // rule values from the kit's rule deck JSON and layer numbers from its .lyp
    static Tech load(const std::string& rules_json, const std::string& layer_properties);

    // the files of the kit under PDK_ROOT
    static Tech from_kit(const std::string& pdk_root);

    // a rule value in nanometres, or a plain number for count and area rules
    Coord rule(const std::string& name) const;
    double rule_value(const std::string& name) const;

    // layer by its .lyp name, for example "Metal1.pin"
    GdsLayer layer(const std::string& name) const;

    Coord grid() const { return rule("grid"); }
    Coord gate_pitch() const;

    std::map<std::string, double> rules;
    std::map<std::string, GdsLayer> layers;
};

class TechError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

}  // namespace rasinel
