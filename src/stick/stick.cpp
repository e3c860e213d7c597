#include "stick.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>

namespace rasinel {

std::vector<std::string> split_words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

namespace {

class Reader {
public:
    Reader(const std::string& file, const Tech& tech)
        : file_(file), grid_(tech.grid()), resistor_width_(tech.rule("Rppd_a")), resistor_length_(tech.rule("Rppd_e")) {}

    [[noreturn]] void fail(const std::string& message) const { throw StickError(file_, line_, message); }

    // names reach GDS, LEF and SPICE, so they keep to ASCII letters, digits and underscores
    const std::string& name(const std::string& text, const std::string& what) const {
        if (text.size() > name_limit)
            fail(what + " name of " + std::to_string(text.size()) + " characters is over the limit of " +
                 std::to_string(name_limit));
        auto letter = [](unsigned char c) { return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z'); };
        auto digit = [](unsigned char c) { return c >= '0' && c <= '9'; };
        bool good = !text.empty() && letter(static_cast<unsigned char>(text[0]));
        for (char c : text) {
            auto byte = static_cast<unsigned char>(c);
            if (!letter(byte) && !digit(byte) && byte != '_') good = false;
        }
        if (!good) fail(what + " name " + printable(text) + " is not letters, digits and underscores after a letter");
        return text;
    }

    static std::string printable(const std::string& text) {
        std::string out;
        for (char c : text) {
            auto byte = static_cast<unsigned char>(c);
            if (byte >= 0x20 && byte < 0x7f) {
                out += c;
            } else {
                const char* digits = "0123456789abcdef";
                out += "\\x";
                out += digits[byte >> 4];
                out += digits[byte & 15];
            }
        }
        return out;
    }

    double number(const std::string& key, const std::string& text) const {
        double value = 0;
        std::size_t used = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            fail("value of " + key + " is not a number: " + printable(text));
        }
        if (used != text.size()) fail("value of " + key + " is not a number: " + printable(text));
        if (!std::isfinite(value)) fail(key + " = " + text + " is not a finite number");
        return value;
    }

    Coord length_value(const std::string& key, const std::string& text) const {
        double microns = number(key, text);
        if (std::fabs(microns) > 1000.0) fail(key + " = " + text + " um is out of range");
        double nanometres = microns * 1000.0;
        Coord rounded = static_cast<Coord>(std::llround(nanometres));
        if (std::fabs(nanometres - static_cast<double>(rounded)) > 1e-6 || rounded % grid_ != 0)
            fail(key + " = " + text + " is off the " + std::to_string(grid_) + " nm grid");
        if (rounded <= 0) fail(key + " must be positive");
        return rounded;
    }

    int count_value(const std::string& key, const std::string& text) const {
        long long value = 0;
        auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
        if (text.empty() || error == std::errc::invalid_argument || end != text.data() + text.size())
            fail("value of " + key + " is not a whole number: " + text);
        if (error == std::errc::result_out_of_range || value > bar_limit)
            fail(key + " = " + text + " is over the limit of " + std::to_string(bar_limit) + " bars");
        if (value < 1) fail(key + " = " + text + " must be at least 1");
        return static_cast<int>(value);
    }

    std::map<std::string, std::string> fields(const std::vector<std::string>& words, const std::string& kind,
                                              const std::string& owner, const std::vector<std::string>& keys) const {
        std::map<std::string, std::string> found;
        for (std::size_t i = 3; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos || equals == 0) fail("expected key=value, found " + words[i]);
            std::string key = words[i].substr(0, equals);
            if (std::find(keys.begin(), keys.end(), key) == keys.end()) fail("unknown " + kind + " field " + key);
            if (found.count(key)) fail("field " + key + " given twice");
            found[key] = words[i].substr(equals + 1);
        }
        for (const std::string& key : keys)
            if (!found.count(key)) fail(kind + " " + owner + " has no " + key);
        return found;
    }

    // a declaration that the cell takes once; the line of its first occurrence is kept in first
    void once(const std::string& key, int& first) const {
        if (first) fail(key + " given twice, first at line " + std::to_string(first));
        first = line_;
    }

    void unique(const Stick& stick, const std::string& name) const {
        if (stick.devices.count(name) || stick.resistors.count(name)) fail("device " + name + " defined twice");
    }

    void device(Stick& stick, const std::vector<std::string>& words) {
        if (words.size() < 3) fail("device needs a name and a type");
        Device device;
        device.name = name(words[1], "device");
        device.line = line_;
        if (words[2] == "nmos") device.type = DeviceType::nmos;
        else if (words[2] == "pmos") device.type = DeviceType::pmos;
        else fail("unknown device type " + words[2]);

        auto values = fields(words, "device", device.name, {"gate", "source", "drain", "w", "l"});
        device.gate = name(values["gate"], "net");
        device.source = name(values["source"], "net");
        device.drain = name(values["drain"], "net");
        device.width = length_value("w", values["w"]);
        device.length = length_value("l", values["l"]);
        unique(stick, device.name);
        stick.devices[device.name] = device;
    }

    void resistor(Stick& stick, const std::vector<std::string>& words) {
        if (words.size() < 3) fail("resistor needs a name and a type");
        Resistor resistor;
        resistor.name = name(words[1], "resistor");
        resistor.line = line_;
        if (words[2] != "rppd") fail("unknown resistor type " + words[2]);

        auto values = fields(words, "resistor", resistor.name, {"plus", "minus", "w", "l", "series", "parallel"});
        resistor.plus = name(values["plus"], "net");
        resistor.minus = name(values["minus"], "net");
        resistor.width = length_value("w", values["w"]);
        resistor.length = length_value("l", values["l"]);
        resistor.series = count_value("series", values["series"]);
        resistor.parallel = count_value("parallel", values["parallel"]);
        if (resistor.width < resistor_width_)
            fail("w = " + values["w"] + " um is below the rppd minimum width of " + microns(resistor_width_) + " um");
        if (resistor.length < resistor_length_)
            fail("l = " + values["l"] + " um is below the rppd minimum length of " + microns(resistor_length_) + " um");
        if (resistor.bars() > bar_limit)
            fail("resistor " + resistor.name + " has " + std::to_string(resistor.bars()) + " bars, over the limit of " +
                 std::to_string(bar_limit));
        if (resistor.plus == resistor.minus) fail("resistor " + resistor.name + " has both ends on " + resistor.plus);
        unique(stick, resistor.name);
        stick.resistors[resistor.name] = resistor;
    }

    void net(Stick& stick, const std::vector<std::string>& words) {
        if (words.size() < 3) fail("net needs a name and a class");
        Net net;
        net.name = name(words[1], "net");
        net.line = line_;
        if (words[2] == "free") net.symmetry = SymmetryClass::free;
        else if (words[2] == "self") net.symmetry = SymmetryClass::self;
        else if (words[2] == "pair") net.symmetry = SymmetryClass::pair;
        else fail("unknown symmetry class " + words[2]);
        if (net.symmetry == SymmetryClass::pair) {
            if (words.size() != 4) fail("pair net " + net.name + " needs its partner");
            net.partner = name(words[3], "net");
        } else if (words.size() != 3) {
            fail("unexpected words after net " + net.name);
        }
        if (stick.nets.count(net.name)) fail("net " + net.name + " declared twice");
        stick.nets[net.name] = net;
    }

    void column(Stick& stick, const std::vector<std::string>& words) {
        if (words.size() != 3) fail("column needs a PMOS and an NMOS entry (- for none)");
        if (stick.columns.size() == column_limit)
            fail("column " + std::to_string(column_limit + 1) + " is over the limit of " + std::to_string(column_limit) +
                 " columns");
        Column column;
        column.line = line_;
        if (words[1] != "-") column.pmos = name(words[1], "device");
        if (words[2] != "-") column.nmos = name(words[2], "device");
        stick.columns.push_back(column);
    }

    Stick read(const std::string& text) {
        Stick stick;
        stick.file = file_;
        std::istringstream lines(text);
        std::string line;
        bool ended = false;
        if (text.rfind("\xef\xbb\xbf", 0) == 0) {
            line_ = 1;
            fail("the file starts with a UTF-8 byte order mark; a stick is plain ASCII");
        }

        while (std::getline(lines, line)) {
            ++line_;
            auto hash = line.find('#');
            if (hash != std::string::npos) line.erase(hash);
            auto words = split_words(line);
            if (words.empty()) continue;
            if (ended) fail("text after end");
            const std::string& key = words[0];

            if (key == "cell") {
                if (words.size() != 2) fail("cell needs one name");
                once("cell", cell_line_);
                stick.cell = name(words[1], "cell");
            } else if (key == "ports") {
                if (words.size() < 2) fail("ports needs at least one name");
                once("ports", ports_line_);
                for (auto it = words.begin() + 1; it != words.end(); ++it) {
                    name(*it, "port");
                    if (std::find(words.begin() + 1, it, *it) != it) fail("port " + *it + " listed twice");
                }
                stick.ports.assign(words.begin() + 1, words.end());
            } else if (key == "supply") {
                if (words.size() != 3) fail("supply needs the power and the ground net");
                once("supply", supply_line_);
                stick.power = name(words[1], "net");
                stick.ground = name(words[2], "net");
                if (stick.power == stick.ground) fail("supply names " + stick.power + " as both power and ground");
            } else if (key == "pin") {
                if (words.size() != 4) fail("pin needs a net, a side and a direction");
                name(words[1], "pin");
                if (pin_lines_.count(words[1]))
                    fail("pin " + words[1] + " given twice, first at line " + std::to_string(pin_lines_.at(words[1])));
                if (!std::set<std::string>{"left", "right"}.count(words[2])) fail("pin side must be left or right");
                if (!std::set<std::string>{"input", "output"}.count(words[3])) fail("pin direction must be input or output");
                stick.pin_sides[words[1]] = words[2];
                stick.pin_directions[words[1]] = words[3];
                pin_lines_[words[1]] = line_;
            } else if (key == "net") {
                net(stick, words);
            } else if (key == "order") {
                for (auto it = words.begin() + 1; it != words.end(); ++it) {
                    name(*it, "net");
                    order_lines_.push_back({*it, line_});
                }
                stick.order.insert(stick.order.end(), words.begin() + 1, words.end());
            } else if (key == "device") {
                device(stick, words);
            } else if (key == "resistor") {
                resistor(stick, words);
            } else if (key == "column") {
                column(stick, words);
            } else if (key == "axis") {
                if (words.size() != 2) fail("axis needs one value");
                once("axis", axis_line_);
                double value = number("axis", words[1]);
                if (value < 0 || value > double(column_limit))
                    fail("axis = " + words[1] + " lies outside the column limit of " + std::to_string(column_limit));
                if (std::fabs(value * 2 - std::round(value * 2)) > 1e-9)
                    fail("axis must lie on a column or half-way between two");
                stick.axis = value;
                stick.axis_line = axis_line_;
            } else if (key == "template") {
                if (words.size() != 2) fail("template needs one name");
                once("template", template_line_);
                if (words[1] == "row") stick.cell_template = CellTemplate::row;
                else if (words[1] == "differential") stick.cell_template = CellTemplate::differential;
                else fail("unknown template " + printable(words[1]) + "; the templates are row and differential");
            } else if (key == "bias") {
                if (words.size() < 2 || words.size() > 3) fail("bias needs a net and may give its direction");
                once("bias", bias_line_);
                stick.bias = name(words[1], "bias net");
                if (words.size() == 3) {
                    if (!std::set<std::string>{"input", "output"}.count(words[2])) fail("bias direction must be input or output");
                    stick.bias_direction = words[2];
                }
            } else if (key == "end") {
                ended = true;
            } else {
                fail("unknown keyword " + printable(key));
            }
        }
        if (!ended) {
            ++line_;
            fail("missing end (truncated file?)");
        }
        end_line_ = line_;
        check(stick);
        return stick;
    }

    void check(Stick& stick) {
        line_ = end_line_;
        if (stick.cell.empty()) fail("no cell line before end");
        if (stick.ports.empty()) fail("no ports line before end");

        // both supplies are ports, so that the abstract has its power pins
        line_ = ports_line_;
        for (const std::string* supply : {&stick.power, &stick.ground})
            if (std::find(stick.ports.begin(), stick.ports.end(), *supply) == stick.ports.end())
                fail("the ports leave out the supply " + *supply);

        auto known = [&](const std::string& net) {
            return stick.nets.count(net) || stick.is_supply(net) ||
                   std::find(stick.ports.begin(), stick.ports.end(), net) != stick.ports.end();
        };

        for (const auto& [name, device] : stick.devices) {
            line_ = device.line;
            for (const std::string* net : {&device.gate, &device.source, &device.drain})
                if (!known(*net)) fail("unknown net " + *net + " on device " + name);
        }
        for (const auto& [name, resistor] : stick.resistors) {
            line_ = resistor.line;
            for (const std::string* net : {&resistor.plus, &resistor.minus})
                if (!known(*net)) fail("unknown net " + *net + " on resistor " + name);
        }
        std::map<int, const Resistor*> by_line;
        for (const auto& [name, resistor] : stick.resistors) by_line[resistor.line] = &resistor;
        int bars = 0;
        for (const auto& [line, resistor] : by_line) {
            bars += resistor->bars();
            line_ = line;
            if (bars > bar_limit)
                fail("resistor " + resistor->name + " takes the cell over the limit of " + std::to_string(bar_limit) + " bars");
        }

        for (const auto& [name, net] : stick.nets) {
            line_ = net.line;
            if (net.symmetry == SymmetryClass::pair) {
                auto partner = stick.nets.find(net.partner);
                if (partner == stick.nets.end()) fail("unknown partner net " + net.partner);
                if (partner->second.symmetry != SymmetryClass::pair || partner->second.partner != name)
                    fail("pair net " + name + " and " + net.partner + " do not name each other");
            }
            if (net.symmetry != SymmetryClass::free && !stick.axis) fail("net " + name + " needs a mirror axis");
        }

        for (const auto& [name, side] : stick.pin_sides) {
            line_ = pin_lines_.at(name);
            if (std::find(stick.ports.begin(), stick.ports.end(), name) == stick.ports.end())
                fail("pin " + name + " is not a port");
        }

        for (const auto& port : stick.ports) {
            line_ = ports_line_;
            if (!stick.is_supply(port) && !stick.is_bias(port) && !stick.pin_directions.count(port))
                fail("port " + port + " has no pin line");
        }


        for (const auto& [name, line] : order_lines_) {
            line_ = line;
            if (!known(name)) fail("unknown net " + name + " in order");
        }

        std::set<std::string> placed;
        for (const Column& column : stick.columns) {
            line_ = column.line;
            for (const auto* entry : {&column.pmos, &column.nmos}) {
                if (!*entry) continue;
                auto device = stick.devices.find(**entry);
                if (device == stick.devices.end()) fail("unknown device " + **entry);
                DeviceType wanted = entry == &column.pmos ? DeviceType::pmos : DeviceType::nmos;
                if (device->second.type != wanted) fail("device " + **entry + " is in the wrong row");
                if (!placed.insert(**entry).second) fail("device " + **entry + " placed twice");
            }
        }
        for (const auto& [name, device] : stick.devices) {
            line_ = device.line;
            if (!placed.count(name)) fail("device " + name + " is in no column");
        }

        check_bias(stick);
        check_mirror(stick);

        // a pin that no device uses would reach the LEF with no shape
        std::set<std::string> used;
        for (const auto& [name, device] : stick.devices) used.insert({device.gate, device.source, device.drain});
        for (const auto& [name, resistor] : stick.resistors) used.insert({resistor.plus, resistor.minus});
        for (const auto& port : stick.ports) {
            if (stick.is_supply(port) || used.count(port)) continue;
            line_ = pin_lines_.count(port) ? pin_lines_.at(port) : ports_line_;
            fail("pin " + port + " is used by no device");
        }
    }

    // The bias net is a signal port whose pin is the Metal3 track. Its stacks land on NMOS gate contacts, and the
    // stack's Metal1 grows towards the PMOS contact track, so that track must be free in the column.
    void check_bias(const Stick& stick) {
        if (stick.bias.empty()) return;
        line_ = bias_line_;
        if (stick.cell_template != CellTemplate::differential)
            fail("bias net " + stick.bias + " in a row cell; a bias line needs template differential");
        if (std::find(stick.ports.begin(), stick.ports.end(), stick.bias) == stick.ports.end())
            fail("bias net " + stick.bias + " is not a port");
        if (stick.is_supply(stick.bias)) fail("bias net " + stick.bias + " is a supply");
        if (pin_lines_.count(stick.bias)) {
            line_ = pin_lines_.at(stick.bias);
            fail("pin " + stick.bias + " is the bias net, whose pin is its Metal3 track and whose direction is on the bias line");
        }
        for (const auto& [name, device] : stick.devices) {
            line_ = device.line;
            if (device.gate == stick.bias && device.type == DeviceType::pmos)
                fail("bias net " + stick.bias + " on the gate of PMOS " + name + "; bias stacks reach NMOS gates only");
        }
        for (const Column& column : stick.columns) {
            line_ = column.line;
            if (column.pmos && column.nmos && stick.device(*column.nmos).gate == stick.bias)
                fail("column of bias device " + *column.nmos + " holds PMOS " + *column.pmos +
                     ", whose gate contact leaves no room for the bias stack");
        }
    }

    // the pins of a pair net mirrored about the axis are its partner's pins; a self net's are its own
    void check_mirror(const Stick& stick) {
        if (!stick.axis) return;
        using Pin = std::tuple<double, int, int>;  // column, row, gate or diffusion
        std::map<std::string, std::multiset<Pin>> pins;
        for (std::size_t c = 0; c < stick.columns.size(); ++c) {
            const Column& column = stick.columns[c];
            for (const auto* entry : {&column.pmos, &column.nmos}) {
                if (!*entry) continue;
                const Device& device = stick.device(**entry);
                int row = device.type == DeviceType::pmos ? 1 : 0;
                pins[device.gate].insert({double(c), row, 0});
                pins[device.source].insert({double(c), row, 1});
                pins[device.drain].insert({double(c), row, 1});
            }
        }
        auto mirrored = [&](const std::multiset<Pin>& set) {
            std::multiset<Pin> out;
            for (const auto& [column, row, kind] : set) out.insert({2 * *stick.axis - column, row, kind});
            return out;
        };
        for (const auto& [name, net] : stick.nets) {
            if (net.symmetry == SymmetryClass::free) continue;
            line_ = net.line;
            const std::string& other = net.symmetry == SymmetryClass::pair ? net.partner : name;
            if (mirrored(pins[name]) != pins[other]) {
                if (net.symmetry == SymmetryClass::self) fail("self net " + name + " is not its own mirror image");
                fail("pair net " + name + " is not the mirror image of " + other);
            }
        }
    }

private:
    std::string file_;
    Coord grid_;
    Coord resistor_width_;
    Coord resistor_length_;
    int line_ = 0;
    int end_line_ = 0;
    int cell_line_ = 0;
    int ports_line_ = 0;
    int supply_line_ = 0;
    int axis_line_ = 0;
    int template_line_ = 0;
    int bias_line_ = 0;
    std::map<std::string, int> pin_lines_;
    std::vector<std::pair<std::string, int>> order_lines_;
};

}  // namespace

Stick parse_stick(const std::string& text, const std::string& file, const Tech& tech) {
    Reader reader(file, tech);
    return reader.read(text);
}

Stick read_stick(const std::string& path, const Tech& tech) {
    // a folder opens as an empty stream and a FIFO blocks, so both are refused before they are opened
    std::error_code error;
    auto status = std::filesystem::status(path, error);
    if (std::filesystem::is_directory(status)) throw StickError(path, 0, "is a folder, not a stick");
    if (std::filesystem::exists(status) && !std::filesystem::is_regular_file(status))
        throw StickError(path, 0, "is not a regular file");
    std::ifstream in(path);
    if (!in) throw StickError(path, 0, "cannot read the file");
    std::stringstream text;
    text << in.rdbuf();
    return parse_stick(text.str(), path, tech);
}

}  // namespace rasinel
