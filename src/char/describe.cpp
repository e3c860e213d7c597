#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "char/char.hpp"

namespace rasinel::characterise {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> found;
    for (std::string word; in >> word;) found.push_back(word);
    return found;
}

class Reader {
public:
    Reader(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(const std::string& message) const {
        throw CharError(file_ + ":" + std::to_string(line_) + ": " + message);
    }

    double number(const std::string& text) const {
        double value = 0;
        if (!finite_number(text, value)) fail("'" + text + "' is not a number");
        return value;
    }

    std::vector<double> axis(const std::vector<std::string>& line, double scale) const {
        if (line.size() < 2) fail(line[0] + " needs at least one value");
        std::vector<double> values;
        for (std::size_t i = 1; i < line.size(); ++i) {
            double value = number(line[i]);
            if (value <= 0) fail(line[0] + " values must be above zero");
            if (!values.empty() && value * scale <= values.back()) fail(line[0] + " values must rise");
            values.push_back(value * scale);
        }
        return values;
    }

    std::string file_;
    int line_ = 0;
};

// each table axis, and the scale from the file's ns or pF
const std::map<std::string, std::pair<std::vector<double> Description::*, double>> axes = {
    {"slews", {&Description::slews, 1e-9}},
    {"clock_slews", {&Description::clock_slews, 1e-9}},
    {"loads", {&Description::loads, 1e-12}},
    {"constraint_slews", {&Description::constraint_slews, 1e-9}},
    {"clock_constraint_slews", {&Description::clock_constraint_slews, 1e-9}},
    {"pulse_slews", {&Description::pulse_slews, 1e-9}},
};

const std::set<std::string> flop_roles = {"clock", "data", "clear", "output", "inverted_output", "latch", "inverted_latch", "precharged"};
const std::set<std::string> buffer_roles = {"input", "output"};

}  // namespace

bool finite_number(const std::string& text, double& value) {
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return !text.empty() && error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

const std::string& CellDescription::role(const std::string& key) const {
    auto found = roles.find(key);
    if (found == roles.end()) throw CharError(where + ": cell " + name + " has no " + key);
    return found->second;
}

Description read_description(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CharError("cannot read the description " + path);
    Description description;
    description.path = path;
    Reader reader(path);
    CellDescription* cell = nullptr;

    for (std::string text; std::getline(in, text);) {
        ++reader.line_;
        auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        auto line = words(text);
        if (line.empty()) continue;
        const std::string& key = line[0];

        if (key == "library") {
            if (line.size() != 2) reader.fail("library takes one name");
            description.library = line[1];
        } else if (key == "corner") {
            // corner NAME process P vdd V temp T [res R] [cap C]
            if (line.size() < 8 || line.size() % 2 != 0) reader.fail("corner takes a name and key value pairs");
            Corner corner;
            corner.name = line[1];
            std::set<std::string> seen;
            for (std::size_t i = 2; i + 1 < line.size(); i += 2) {
                if (!seen.insert(line[i]).second) reader.fail("corner " + corner.name + " gives " + line[i] + " twice");
                if (line[i] == "process")
                    corner.process = line[i + 1];
                else if (line[i] == "vdd")
                    corner.vdd = reader.number(line[i + 1]);
                else if (line[i] == "temp")
                    corner.temp = reader.number(line[i + 1]);
                else if (line[i] == "res")
                    corner.res = line[i + 1];
                else if (line[i] == "cap")
                    corner.cap = line[i + 1];
                else
                    reader.fail("corner takes process, vdd, temp, res and cap, not " + line[i]);
            }
            if (corner.process != "tt" && corner.process != "ss" && corner.process != "ff")
                reader.fail("corner " + corner.name + ": process is one of tt, ss, ff");
            for (const std::string* part : {&corner.res, &corner.cap})
                if (*part != "typ" && *part != "bcs" && *part != "wcs")
                    reader.fail("corner " + corner.name + ": res and cap are each typ, bcs or wcs");
            if (corner.vdd <= 0) reader.fail("corner " + corner.name + " needs a vdd above zero");
            description.corners.push_back(corner);
        } else if (auto axis = axes.find(key); axis != axes.end()) {
            description.*(axis->second.first) = reader.axis(line, axis->second.second);
        } else if (key == "max_capacitance") {
            if (line.size() != 2) reader.fail("max_capacitance takes one value in pF");
            description.max_capacitance = reader.number(line[1]) * 1e-12;
        } else if (key == "cell") {
            if (line.size() != 3) reader.fail("cell takes a name and a kind (flop or buffer)");
            CellDescription added;
            added.name = line[1];
            added.where = path + ":" + std::to_string(reader.line_);
            if (line[2] == "flop")
                added.kind = Kind::flop;
            else if (line[2] == "buffer")
                added.kind = Kind::buffer;
            else
                reader.fail("cell kind is flop or buffer, not " + line[2]);
            for (const auto& other : description.cells)
                if (other.name == added.name) reader.fail("cell " + added.name + " is described twice");
            description.cells.push_back(added);
            cell = &description.cells.back();
        } else if (key == "clear_state") {
            if (!cell) reader.fail(key + " comes after a cell line");
            if (line.size() != 2 || line[1].size() != 2 || line[1].find_first_not_of("01") != std::string::npos)
                reader.fail("clear_state takes the levels of the clock and the data, as 00, 01, 10 or 11");
            cell->clear_state = line[1];
        } else if (key == "lef" || key == "area") {
            if (!cell) reader.fail(key + " comes after a cell line");
            if (line.size() != 2) reader.fail(key + " takes one value");
            if (key == "lef")
                cell->lef = line[1];
            else
                cell->area = reader.number(line[1]);
        } else if (flop_roles.count(key) || buffer_roles.count(key)) {
            if (!cell) reader.fail(key + " comes after a cell line");
            const auto& allowed = cell->kind == Kind::flop ? flop_roles : buffer_roles;
            if (!allowed.count(key)) reader.fail("a " + std::string(cell->kind == Kind::flop ? "flop" : "buffer") + " has no " + key);
            if (line.size() != 2) reader.fail(key + " takes one pin name");
            if (cell->roles.count(key)) reader.fail(key + " is given twice for " + cell->name);
            cell->roles[key] = line[1];
        } else {
            reader.fail("unknown keyword " + key);
        }
    }

    ++reader.line_;
    if (description.library.empty()) reader.fail("no library line");
    if (description.corners.empty()) reader.fail("no corner line");
    if (description.slews.empty() || description.loads.empty()) reader.fail("slews and loads are both needed");
    if (description.max_capacitance <= 0) description.max_capacitance = description.loads.back();
    if (description.cells.empty()) reader.fail("no cell line");
    for (const auto& described : description.cells) {
        std::vector<std::string> needed = described.kind == Kind::flop
                                              ? std::vector<std::string>{"clock", "data", "clear", "output", "inverted_output"}
                                              : std::vector<std::string>{"input", "output"};
        for (const auto& role : needed)
            if (!described.has(role)) throw CharError(described.where + ": cell " + described.name + " has no " + role + " line");
        if (described.kind == Kind::flop) {
            if (description.clock_slews.size() != description.slews.size() || description.constraint_slews.empty() ||
                description.clock_constraint_slews.empty() || description.pulse_slews.empty())
                throw CharError(path + ": a flop needs clock_slews (as many as slews), constraint_slews, "
                                       "clock_constraint_slews and pulse_slews");
            auto among = [&](const std::vector<double>& some, const char* name) {
                for (double slew : some)
                    if (std::none_of(description.clock_slews.begin(), description.clock_slews.end(),
                                     [&](double clock) { return std::abs(clock - slew) < 1e-15; }))
                        throw CharError(path + ": each of " + name + " must be one of clock_slews, whose delay decks give the settled CLK-Q");
            };
            among(description.clock_constraint_slews, "clock_constraint_slews");
            among(description.pulse_slews, "pulse_slews");
        }
        if (described.lef.empty() && described.area < 0)
            throw CharError(described.where + ": cell " + described.name + " needs a lef or an area line");
    }
    return description;
}

Netlist read_netlist(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw CharError("cannot read the netlist " + path);
    Netlist netlist;
    netlist.path = path;
    std::string wanted = lower(cell);
    bool inside = false, ended = false;
    std::set<std::string> inner;
    int number = 0;
    std::string text;
    std::vector<std::string> lines;
    for (std::string raw; std::getline(in, raw);) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        if (!raw.empty() && raw[0] == '+' && !lines.empty()) {
            lines.back() += " " + raw.substr(1);
            continue;
        }
        lines.push_back(raw);
    }
    for (const std::string& line : lines) {
        auto found = words(line);
        if (found.empty() || found[0][0] == '*') continue;
        std::string key = lower(found[0]);
        if (key == ".subckt" && found.size() >= 2 && lower(found[1]) == wanted) {
            if (inside || ended) throw CharError("netlist " + path + ": .subckt " + cell + " appears twice");
            inside = true;
            for (std::size_t i = 2; i < found.size(); ++i) {
                if (found[i].find('=') != std::string::npos) break;
                netlist.ports.push_back(found[i]);
            }
        } else if (key == ".ends" && inside) {
            inside = false;
            ended = true;
        } else if (inside && key[0] != '.') {
            char first = static_cast<char>(std::tolower(static_cast<unsigned char>(key[0])));
            if (std::string("xmrcdleghvifsbqj").find(first) == std::string::npos)
                throw CharError("netlist " + path + ": cannot read the line '" + line.substr(0, 60) + "' in " + cell);
            // the nets of a device: before its model for a subcircuit or transistor, the first two otherwise
            std::size_t last = 3;
            if (first == 'x' || first == 'm') {
                last = found.size();
                while (last > 1 && found[last - 1].find('=') != std::string::npos) --last;
                --last;
            }
            for (std::size_t i = 1; i < last && i < found.size(); ++i) {
                std::string net = lower(found[i]);
                bool plain = std::all_of(net.begin(), net.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
                if (plain && net != "0") inner.insert(net);
            }
        }
    }
    if (!ended && !inside) throw CharError("netlist " + path + " has no .subckt " + cell);
    if (inside) throw CharError("netlist " + path + ": .subckt " + cell + " has no .ends");
    if (netlist.ports.empty()) throw CharError("netlist " + path + ": .subckt " + cell + " has no ports");
    for (const auto& port : netlist.ports) inner.erase(lower(port));
    netlist.nodes.assign(inner.begin(), inner.end());
    return netlist;
}

double lef_area(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw CharError("cannot read the LEF " + path);
    bool inside = false;
    for (std::string text; std::getline(in, text);) {
        auto line = words(text);
        if (line.size() >= 2 && line[0] == "MACRO") inside = line[1] == cell;
        if (inside && line.size() >= 4 && line[0] == "SIZE" && line[2] == "BY") {
            Reader reader(path);
            std::string height = line[3];
            if (!height.empty() && height.back() == ';') height.pop_back();
            return reader.number(line[1]) * reader.number(height);
        }
    }
    throw CharError("LEF " + path + " gives no SIZE for " + cell);
}

int transient_cap(Kind kind) { return kind == Kind::flop ? 300 : 80; }

double Results::at(const std::string& key) const {
    auto found = values.find(key);
    if (found == values.end()) throw CharError("no result " + key);
    return found->second;
}

}  // namespace rasinel::characterise
