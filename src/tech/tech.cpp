#include "tech.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace rasinel {

namespace {

std::string read_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw TechError("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

Tech Tech::load(const std::string& rules_json, const std::string& layer_properties) {
    Tech tech;

    nlohmann::json deck;
    try {
        deck = nlohmann::json::parse(read_file(rules_json));
    } catch (const nlohmann::json::exception& error) {
        throw TechError(rules_json + ": " + error.what());
    }
    if (!deck.contains("drc_rules") || !deck["drc_rules"].is_object())
        throw TechError(rules_json + ": no drc_rules object");
    for (auto& [name, value] : deck["drc_rules"].items()) {
        if (value.is_number()) tech.rules[name] = value.get<double>();
    }

    // each <properties> block names a layer and its source "layer/datatype"
    std::string lyp = read_file(layer_properties);
    std::regex block(R"(<properties>([\s\S]*?)</properties>)");
    std::regex name_tag(R"(<name>([^<]*)</name>)");
    std::regex source_tag(R"(<source>(\d+)/(\d+)[^<]*</source>)");
    for (auto it = std::sregex_iterator(lyp.begin(), lyp.end(), block); it != std::sregex_iterator(); ++it) {
        std::string body = (*it)[1];
        std::smatch name_match, source_match;
        if (!std::regex_search(body, name_match, name_tag)) continue;
        if (!std::regex_search(body, source_match, source_tag)) continue;
        tech.layers[name_match[1]] = {std::stoi(source_match[1]), std::stoi(source_match[2])};
    }
    if (tech.layers.empty()) throw TechError(layer_properties + ": no layers found");
    if (!tech.rules.count("grid")) throw TechError(rules_json + ": no grid rule");
    return tech;
}

Tech Tech::from_kit(const std::string& pdk_root) {
    std::string tech_dir = pdk_root + "/ihp-sg13g2/libs.tech/klayout/tech";
    return load(tech_dir + "/drc/rule_decks/sg13g2_tech_default.json", tech_dir + "/sg13g2.lyp");
}

double Tech::rule_value(const std::string& name) const {
    auto it = rules.find(name);
    if (it == rules.end()) throw TechError("the rule deck has no value " + name);
    return it->second;
}

Coord Tech::rule(const std::string& name) const {
    return static_cast<Coord>(std::llround(rule_value(name) * 1000.0));
}

GdsLayer Tech::layer(const std::string& name) const {
    auto it = layers.find(name);
    if (it == layers.end()) throw TechError("the layer table has no layer " + name);
    return it->second;
}

Coord Tech::gate_pitch() const {
    return rule("Gat_a") + rule("Cnt_a") + 2 * rule("Cnt_f");
}

}  // namespace rasinel
