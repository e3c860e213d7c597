#include "symmetry.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace rasinel {

namespace {

bool is_number(const std::string& text) {
    std::size_t used = 0;
    try {
        double value = std::stod(text, &used);
        return used == text.size() && std::isfinite(value);
    } catch (const std::exception&) {
        return false;
    }
}

bool is_whole_number(const std::string& text) {
    return !text.empty() && text.find_first_not_of("0123456789") == std::string::npos;
}

class ReportReader {
public:
    explicit ReportReader(const std::string& file) : file_(file) {}

    [[noreturn]] void fail(const std::string& message) const {
        throw SymmetryError(file_ + ":" + std::to_string(line_) + ": " + message);
    }

    // a report coordinate is a whole number of 1 nm database units
    Coord coordinate(const std::string& text) const {
        if (!is_number(text)) fail("coordinate " + text + " is not a number");
        double nanometres = std::stod(text) * 1000.0;
        if (std::fabs(nanometres) > 1e9) fail("coordinate " + text + " is out of range");
        Coord rounded = static_cast<Coord>(std::llround(nanometres));
        if (std::fabs(nanometres - static_cast<double>(rounded)) > 1e-6)
            fail("coordinate " + text + " is not a whole number of nanometres");
        return rounded;
    }

    Rect rect(const std::vector<std::string>& words) const {
        Rect r{coordinate(words[2]), coordinate(words[3]), coordinate(words[4]), coordinate(words[5])};
        if (r.empty()) fail("the rectangle has no area");
        return r;
    }

    RouteShapes read(const std::string& text) {
        RouteShapes shapes;
        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line)) {
            ++line_;
            auto words = split_words(line);
            if (words.empty()) fail("empty line");
            const std::string& key = words[0];

            // the report's Metal2 figures and access regions
            if (key == "metal2_area_um2" && words.size() == 2) {
                if (!is_number(words[1])) fail("cannot read the Metal2 area " + words[1]);
                continue;
            }
            if (key == "free_metal2_tracks" && words.size() == 4 && words[2] == "of") {
                if (!is_whole_number(words[1]) || !is_whole_number(words[3])) fail("cannot read the free Metal2 tracks");
                continue;
            }
            if (key == "access" && words.size() == 6 && is_number(words[2])) {
                rect(words);
                continue;
            }

            if (words.size() != 6) fail("expected NET LAYER x0 y0 x1 y1, found '" + line + "'");
            shapes[words[0]][words[1]].push_back(rect(words));
        }
        return shapes;
    }

private:
    std::string file_;
    int line_ = 0;
};

}  // namespace

RouteShapes parse_route_report(const std::string& text, const std::string& file) {
    ReportReader reader(file);
    return reader.read(text);
}

RouteShapes read_route_report(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw SymmetryError(path + ":0: cannot read the file");
    std::stringstream text;
    text << in.rdbuf();
    return parse_route_report(text.str(), path);
}

// the placer puts the axis half-way between the gates of every two mirrored columns
Coord doubled_axis(const Stick& stick, const Tech& tech) {
    if (!stick.axis) throw SymmetryError(stick.file + ":1: no mirror axis and no pair nets");
    return place(stick, tech).axis2;
}

Coord mirrored_difference(const std::vector<Rect>& net, const std::vector<Rect>& partner, Coord axis2) {
    std::vector<Rect> flipped;
    for (const Rect& r : net) flipped.push_back(mirrored(r, axis2));
    std::vector<Rect> both = flipped;
    both.insert(both.end(), partner.begin(), partner.end());
    return 2 * union_area(both) - union_area(flipped) - union_area(partner);
}

std::vector<PairDifference> pair_differences(const Stick& stick, const RouteShapes& shapes, Coord axis2,
                                             const std::string& report) {
    std::vector<PairDifference> pairs;
    for (const auto& [name, net] : stick.nets) {
        if (net.symmetry != SymmetryClass::pair || net.partner < name) continue;
        for (const std::string& each : {name, net.partner})
            if (!shapes.count(each))
                throw SymmetryError(stick.file + ":" + std::to_string(stick.nets.at(each).line) + ": pair net " + each +
                                    " has no shapes in " + report);

        PairDifference pair;
        pair.net = name;
        pair.partner = net.partner;
        const auto& own = shapes.at(name);
        const auto& other = shapes.at(net.partner);
        std::set<std::string> layers;
        for (const auto& [layer, rects] : own) layers.insert(layer);
        for (const auto& [layer, rects] : other) layers.insert(layer);
        for (const std::string& layer : layers) {
            static const std::vector<Rect> none;
            auto mine = own.find(layer), theirs = other.find(layer);
            Coord area = mirrored_difference(mine == own.end() ? none : mine->second,
                                             theirs == other.end() ? none : theirs->second, axis2);
            pair.layers[layer] = area;
            pair.area += area;
        }
        pairs.push_back(pair);
    }
    if (pairs.empty()) throw SymmetryError(stick.file + ":1: no pair nets");
    return pairs;
}

const PairDifference& worst_pair(const std::vector<PairDifference>& pairs) {
    if (pairs.empty()) throw SymmetryError("no pairs to compare");
    const PairDifference* worst = &pairs.front();
    for (const PairDifference& pair : pairs)
        if (pair.area > worst->area) worst = &pair;
    return *worst;
}

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

void check_pair_nets(const Stick& stick, const std::string& netlist, const std::string& file) {
    std::set<std::string> names;
    bool inside = false, found = false;
    std::istringstream lines(netlist);
    std::string line;
    while (std::getline(lines, line)) {
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '*') continue;
        std::string key = lower(words[0]);
        if (key == ".subckt" && words.size() >= 2 && lower(words[1]) == lower(stick.cell)) {
            inside = found = true;
            words.erase(words.begin(), words.begin() + 2);
        } else if (key == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;
        for (const std::string& word : words) names.insert(lower(word));
    }
    if (!found) throw SymmetryError(file + ":0: no subcircuit " + stick.cell);
    for (const auto& [name, net] : stick.nets)
        if (net.symmetry == SymmetryClass::pair && !names.count(lower(name)))
            throw SymmetryError(stick.file + ":" + std::to_string(net.line) + ": pair net " + name + " is not a net of " + file);
}

void read_pair_nets(const Stick& stick, const std::string& path) {
    std::ifstream in(path);
    if (!in) throw SymmetryError(path + ":0: cannot read the file");
    std::stringstream text;
    text << in.rdbuf();
    check_pair_nets(stick, text.str(), path);
}

std::string square_microns(Coord area) {
    std::string whole = std::to_string(area / 1000000);
    std::string fraction = std::to_string(1000000 + area % 1000000).substr(1);
    while (!fraction.empty() && fraction.back() == '0') fraction.pop_back();
    return fraction.empty() ? whole : whole + "." + fraction;
}

}  // namespace rasinel
