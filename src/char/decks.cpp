#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <regex>
#include <set>
#include <sstream>

#include "char/char.hpp"

namespace rasinel::characterise {

namespace {

constexpr double quick = 50e-12;         // slew of the edges that only set a state
constexpr double ramp_share = 0.6;       // 20 % to 80 % of a straight ramp
constexpr double wait = 2.5e-9;           // after the edges that set a state, before the measured edges
constexpr double settle = 2.0e-9;        // after an edge at the lightest load, at least three settled CLK-Q at every corner
constexpr double bracket = 16e-12;       // first search bracket (design review R6)
constexpr double resolution = 1e-12;
// The searches take a largest time step of 0.2 ns, because with 1 ns the CLK-Q after a slow clock ramp moved by up
// to 19 ps with the gap of an earlier event in the same transient (design review C7); 0.2 ns cut that to 2.4 ps.
const std::string search_step = "0.2n";
constexpr int steps_per_point = 40;
constexpr int sweep_half = 12;           // the sweep covers the found value +/- 12 ps in 1 ps steps

double ramp(double slew) { return slew / ramp_share; }

std::string num(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

std::string node(const std::string& port) {
    std::string name;
    for (char c : port) name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
    return name;
}

// base + sign * g_search, the search's current gap
struct Time {
    double base = 0;
    int search = -1;
    double sign = 0;

    double at(const std::vector<double>& gaps) const { return search < 0 ? base : base + sign * gaps[search]; }
    std::string text() const {
        if (search < 0) return num(base);
        return "(" + num(base) + (sign > 0 ? " + " : " - ") + "g_" + std::to_string(search) + ")";
    }
};

Time fixed(double base) { return Time{base, -1, 0}; }
Time moving(double base, int search, double sign) { return Time{base, search, sign}; }

struct Edge {
    Time at;
    double slew = quick;
    int level = 0;
};

class Waves {
public:
    void start(const std::string& pin, int level) {
        start_[pin] = level;
        edges_[pin];
    }

    int level(const std::string& pin) const {
        const auto& list = edges_.at(pin);
        return list.empty() ? start_.at(pin) : list.back().level;
    }

    void edge(const std::string& pin, Time at, double slew, int level) {
        if (this->level(pin) == level) throw CharError("internal: " + pin + " is already at " + std::to_string(level));
        edges_[pin].push_back({at, slew, level});
    }

    // every source's PWL as a vector, so that search times keep their precision
    std::string alter(double vdd) const {
        std::ostringstream out;
        for (const auto& [pin, list] : edges_) {
            std::string vector = "pw_" + node(pin);
            out << "let " << vector << " = vector(" << 2 + 4 * list.size() << ")\n";
            std::vector<std::string> points = {"0", num(start_.at(pin) * vdd)};
            int old = start_.at(pin);
            for (const Edge& edge : list) {
                double half = ramp(edge.slew) / 2;
                Time before = edge.at, after = edge.at;
                before.base -= half;
                after.base += half;
                points.push_back(before.text());
                points.push_back(num(old * vdd));
                points.push_back(after.text());
                points.push_back(num(edge.level * vdd));
                old = edge.level;
            }
            for (std::size_t k = 0; k < points.size(); ++k) out << "let " << vector << "[" << k << "] = " << points[k] << "\n";
            out << "alter @v" << node(pin) << "[pwl] = " << vector << "\n";
        }
        return out.str();
    }

    // PWL times must rise for every gap within the searches' bounds
    void check_order(const std::vector<std::pair<double, double>>& bounds, const std::string& where) const {
        std::size_t count = bounds.size();
        for (std::size_t mask = 0; mask < (std::size_t{1} << count); ++mask) {
            std::vector<double> gaps;
            for (std::size_t m = 0; m < count; ++m) gaps.push_back(mask >> m & 1 ? bounds[m].second : bounds[m].first);
            for (const auto& [pin, list] : edges_) {
                double last = 0;
                for (const Edge& edge : list) {
                    double begin = edge.at.at(gaps) - ramp(edge.slew) / 2;
                    if (begin <= last) throw CharError("internal: edges of " + pin + " overlap in " + where);
                    last = edge.at.at(gaps) + ramp(edge.slew) / 2;
                }
            }
        }
    }

    std::vector<std::string> pins() const {
        std::vector<std::string> found;
        for (const auto& [pin, list] : edges_) found.push_back(pin);
        return found;
    }

private:
    std::map<std::string, int> start_;
    std::map<std::string, std::vector<Edge>> edges_;
};

std::string models(const Corner& corner, const std::string& pdk_root) {
    std::string folder = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models";
    std::ostringstream out;
    out << ".lib " << folder << "/cornerMOSlv.lib mos_" << corner.process << "\n";
    out << ".lib " << folder << "/cornerRES.lib res_" << corner.res << "\n";
    out << ".lib " << folder << "/cornerCAP.lib cap_" << corner.cap << "\n";
    return out.str();
}

struct Pins {
    std::string clock, data, clear, output, inverted, latch, inverted_latch, precharged, input;
};

class Bench {
public:
    Bench(const Description& description, const CellDescription& cell, const Corner& corner, const Netlist& netlist,
          const std::string& pdk_root)
        : description_(description), cell_(cell), corner_(corner), netlist_(netlist), pdk_root_(pdk_root) {
        vdd_ = corner.vdd;
        std::set<std::string> known;
        auto take = [&](const std::string& role, std::string& into) {
            if (!cell.has(role)) return;
            into = cell.role(role);
            if (role != "latch" && role != "inverted_latch" && role != "precharged") known.insert(lower(into));
        };
        take("clock", pins_.clock);
        take("data", pins_.data);
        take("clear", pins_.clear);
        take("output", pins_.output);
        take("inverted_output", pins_.inverted);
        take("latch", pins_.latch);
        take("inverted_latch", pins_.inverted_latch);
        take("precharged", pins_.precharged);
        take("input", pins_.input);
        known.insert("vdd");
        known.insert("vss");
        std::set<std::string> ports;
        for (const auto& port : netlist.ports) {
            ports.insert(lower(port));
            if (!known.count(lower(port)))
                throw CharError("netlist " + netlist.path + ": port " + port + " of " + cell.name + " has no role in " +
                                description.path);
        }
        for (const auto& name : known)
            if (!ports.count(name)) throw CharError("netlist " + netlist.path + ": " + cell.name + " has no port " + name);
    }

    static std::string lower(std::string text) {
        std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
        return text;
    }

    std::vector<std::string> inputs() const {
        if (cell_.kind == Kind::buffer) return {pins_.input};
        return {pins_.clock, pins_.data, pins_.clear};
    }
    std::vector<std::string> outputs() const {
        if (cell_.kind == Kind::buffer) return {pins_.output};
        return {pins_.output, pins_.inverted};
    }

    // Delays and slews take the truncation error tolerance of the arcs check that compares them; the searches
    // take ngspice's default, which runs 2.5 times faster and moves a settled CLK-Q by about 1 %.
    std::string models_and_netlist(bool fine = false) const {
        std::ostringstream out;
        out << models(corner_, pdk_root_);
        out << ".temp " << num(corner_.temp) << "\n";
        out << ".option klu method=gear reltol=1e-3 chgtol=1e-16" << (fine ? " trtol=0.15" : "") << "\n";
        out << ".include \"" << netlist_.path << "\"\n";
        return out.str();
    }

    const Netlist& netlist() const { return netlist_; }

    std::string header(const std::string& title, double load, bool fine = false) const {
        std::ostringstream out;
        out << "* " << title << ", " << cell_.name << " at " << corner_.name << "\n";
        out << models_and_netlist(fine);
        out << "xdut";
        for (const auto& port : netlist_.ports) out << " " << node(port);
        out << " " << cell_.name << "\n";
        out << "vvdd vdd 0 " << num(vdd_) << "\n";
        out << "vvss vss 0 0\n";
        for (const auto& pin : inputs()) out << "v" << node(pin) << " " << node(pin) << " 0 pwl(0 0 1 0)\n";
        for (const auto& pin : outputs()) out << "cl_" << node(pin) << " " << node(pin) << " 0 " << num(load) << "\n";
        out << ".control\nset numdgt=12\nlet ntran = 0\n";
        return out.str();
    }

    static std::string footer() { return "let r_transients = ntran\nprint r_transients\necho @done\nquit\n.endc\n.end\n"; }

    std::string loads(double load) const {
        std::string text;
        for (const auto& pin : outputs()) text += "alter cl_" + node(pin) + " = " + num(load) + "\n";
        return text;
    }

    // the time step follows the local truncation error up to the largest step given
    std::string tran(double stop, const std::string& largest = "1n") const {
        return "tran 10p " + num(stop) + " 0 " + largest + "\nlet ntran = ntran + 1\n";
    }

    double vdd() const { return vdd_; }
    const Pins& pins() const { return pins_; }
    const CellDescription& cell() const { return cell_; }
    const Description& description() const { return description_; }

    // crossing of a pin at a share of VDD, the first one after td
    std::string when(const std::string& name, const std::string& pin, double share, bool rising, double td) const {
        return "meas tran " + name + " when v(" + node(pin) + ")=" + num(share * vdd_) + (rising ? " rise=1" : " fall=1") +
               " td=" + num(std::max(td, 0.0)) + "\n";
    }

    // supply energy over a window less its current at the window's end, in joules
    std::string energy(const std::string& name, double from, double to) const {
        std::ostringstream out;
        out << "meas tran " << name << "_q integ i(vvdd) from=" << num(from) << " to=" << num(to) << "\n";
        out << "meas tran " << name << "_i find i(vvdd) at=" << num(to) << "\n";
        out << "let " << name << " = -" << num(vdd_) << " * (" << name << "_q - " << name << "_i * " << num(to - from) << ")\n";
        return out.str();
    }

    // charge that an input's source gives over a window, less its current at the window's end
    std::string charge(const std::string& name, const std::string& pin, double from, double to) const {
        std::ostringstream out;
        out << "meas tran " << name << "_q integ i(v" << node(pin) << ") from=" << num(from) << " to=" << num(to) << "\n";
        out << "meas tran " << name << "_i find i(v" << node(pin) << ") at=" << num(to) << "\n";
        out << "let " << name << " = -(" << name << "_q - " << name << "_i * " << num(to - from) << ")\n";
        return out.str();
    }

    // charge that an input's source gives on its rising edges only, as its driver's supply would
    std::string delivered(const std::string& name, const std::string& pin, double from, double to) const {
        std::ostringstream out;
        out << "let " << name << "_i = (i(v" << node(pin) << ") lt 0) * i(v" << node(pin) << ")\n";
        out << "meas tran " << name << "_q integ " << name << "_i from=" << num(from) << " to=" << num(to) << "\n";
        out << "let " << name << " = -" << name << "_q\n";
        return out.str();
    }

    static std::string result(const std::string& key, const std::string& expression) {
        return "let r_" + key + " = " + expression + "\nprint r_" + key + "\n";
    }

private:
    const Description& description_;
    const CellDescription& cell_;
    Corner corner_;
    Netlist netlist_;
    std::string pdk_root_;
    Pins pins_;
    double vdd_ = 0;
};

// a cursor through time for state-setting edges
class Sequence {
public:
    Sequence(Waves& waves) : waves_(waves) {}

    double now = 0.2e-9;

    void set(const std::string& pin, int level) {
        if (waves_.level(pin) == level) return;
        waves_.edge(pin, fixed(now + ramp(quick) / 2), quick, level);
        now += ramp(quick) + 0.15e-9;
    }

    void pulse(const std::string& pin, int level, double width) {
        waves_.edge(pin, fixed(now + ramp(quick) / 2), quick, level);
        waves_.edge(pin, fixed(now + ramp(quick) / 2 + width), quick, 1 - level);
        now += width + ramp(quick) + 0.15e-9;
    }

private:
    Waves& waves_;
};

std::string key_of(const std::string& group, std::size_t i, std::size_t j, const std::string& name) {
    return group + "_" + std::to_string(i) + "_" + std::to_string(j) + "_" + name;
}

// delay, slew and energy at each load of one slew row; CLK edges take the clock slew, the clear the other
Deck flop_delays(const Bench& bench, std::size_t row) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    double vdd = bench.vdd();
    double slew = description.clock_slews[row], clear_slew = description.slews[row];
    double edge = ramp(slew), clear_edge = ramp(clear_slew);
    std::ostringstream out;
    out << bench.header("delay, slew and energy", description.loads[0], true);
    for (std::size_t column = 0; column < description.loads.size(); ++column) {
        double load = description.loads[column];
        double after = settle + load * 1.2e4;  // 3.6 ns more at 300 fF
        Waves waves;
        waves.start(pin.clock, 0);
        waves.start(pin.data, 0);
        waves.start(pin.clear, 0);
        Sequence sequence(waves);
        sequence.set(pin.clear, 1);
        sequence.set(pin.data, 1);
        std::string m = "m" + std::to_string(column) + "_";
        std::ostringstream measure;
        auto key = [&](const std::string& name) { return key_of("delay", row, column, name); };

        // a crossing after the edge's start and before the event's end
        auto arc = [&](const std::string& name, const std::string& output, bool rising, double at, double width, double end) {
            for (auto [suffix, share] : {std::pair{"", 0.5}, std::pair{"_lo", rising ? 0.2 : 0.8}, std::pair{"_hi", rising ? 0.8 : 0.2}}) {
                std::string measured = m + name + suffix;
                measure << bench.when(measured, output, share, rising, at - width / 2);
                measure << "if " << measured << " gt " << num(end) << "\necho @error " << output << " does not cross "
                        << share * 100 << " % of VDD in time for " << name << " at " << key(name) << "\nend\n";
            }
            measure << Bench::result(key(name), m + name + " - " + num(at));
            measure << Bench::result(key(name + "_slew"), m + name + "_hi - " + m + name + "_lo");
        };

        // capture of 1, an idle fall and rise, a capture of 0, and the clear from Q = 1 in the cell's clear state;
        // each measured edge waits as long as the arcs check lets a vector settle, since a rise of D shares
        // charge onto the precharged node and its weak pull-up takes nanoseconds to restore it
        double capture_one = sequence.now + wait + edge / 2;
        waves.edge(pin.clock, fixed(capture_one), slew, 1);
        double idle_fall = capture_one + edge + after;
        waves.edge(pin.clock, fixed(idle_fall), slew, 0);
        double idle_rise = idle_fall + edge + 1.0e-9;
        waves.edge(pin.clock, fixed(idle_rise), slew, 1);
        double fall = idle_rise + edge + 1.0e-9;
        waves.edge(pin.clock, fixed(fall), slew, 0);
        sequence.now = fall + edge / 2 + 0.2e-9;
        sequence.set(pin.data, 0);
        double capture_zero = sequence.now + wait + edge / 2;
        waves.edge(pin.clock, fixed(capture_zero), slew, 1);
        double release = capture_zero + edge + after;
        waves.edge(pin.clock, fixed(release), slew, 0);
        sequence.now = release + edge / 2 + 0.2e-9;
        sequence.set(pin.data, 1);
        sequence.pulse(pin.clock, 1, 0.6e-9);
        sequence.now += after;
        if (bench.cell().clear_state[0] == '1') sequence.set(pin.clock, 1);
        if (bench.cell().clear_state[1] == '0') sequence.set(pin.data, 0);
        double clear = sequence.now + wait + clear_edge / 2;
        waves.edge(pin.clear, fixed(clear), clear_slew, 0);
        double end = clear + clear_edge / 2 + after;

        arc("clk_q_rise", pin.output, true, capture_one, edge, idle_fall - edge / 2);
        arc("clk_qn_fall", pin.inverted, false, capture_one, edge, idle_fall - edge / 2);
        arc("clk_q_fall", pin.output, false, capture_zero, edge, release - edge / 2);
        arc("clk_qn_rise", pin.inverted, true, capture_zero, edge, release - edge / 2);
        arc("clear_q_fall", pin.output, false, clear, clear_edge, end);
        arc("clear_qn_rise", pin.inverted, true, clear, clear_edge, end);
        auto energy = [&](const std::string& name, double from, double to) {
            measure << bench.energy(m + name, from - 20e-12, to - 20e-12) << Bench::result(key(name), m + name);
        };
        energy("energy_capture_1", capture_one - edge / 2, idle_fall - edge / 2);
        energy("energy_idle_fall", idle_fall - edge / 2, idle_rise - edge / 2);
        energy("energy_idle_rise", idle_rise - edge / 2, fall - edge / 2);
        energy("energy_capture_0", capture_zero - edge / 2, release - edge / 2);
        energy("energy_clear", clear - clear_edge / 2, end);
        waves.check_order({}, "the delay deck");
        out << bench.loads(load) << waves.alter(vdd) << bench.tran(end) << measure.str() << "destroy all\n";
    }
    out << Bench::footer();
    return {"delay_" + std::to_string(row), out.str(), static_cast<int>(description.loads.size())};
}

struct Search {
    std::string key;
    double low = 0;
    double high = 0;
    double guess = 0;
    bool confirm = false;  // a pass at the start ends the search there
};

struct Start {
    std::string at;          // a number or the neighbours' results
    bool committed = false;  // this point's result in the committed Liberty
};

// Each search starts from its point's result in the committed Liberty, else from the expression that the caller
// gives (the neighbours' results), else from its own guess. A committed start moves by as much as the same search
// at the previous point moved from its own committed result, because a change to the cell moves whole tables.
std::vector<Start> place_starts(const std::vector<Search>& searches, const std::vector<std::string>& neighbours,
                                const std::vector<std::string>& previous, const std::map<std::string, double>& committed) {
    std::vector<Start> starts;
    for (std::size_t m = 0; m < searches.size(); ++m) {
        auto found = committed.find(searches[m].key);
        if (found == committed.end()) {
            starts.push_back({m < neighbours.size() ? neighbours[m] : num(searches[m].guess), false});
            continue;
        }
        auto before = m < previous.size() ? committed.find(previous[m]) : committed.end();
        if (before == committed.end())
            starts.push_back({num(found->second), true});
        else
            starts.push_back({"(" + num(found->second) + " + (r_" + before->first + " - " + num(before->second) + "))", true});
    }
    return starts;
}

// Nutmeg for one table point: bracket around the start, widen on a miss and halve to 1 ps. The searches without a
// committed start share each transient, one event apiece. A search's outcome at a flat point moves by a few
// picoseconds with the gaps of the other events in its transient (design review C7), so a search that starts from
// its committed result runs alone, one event a transient, from a bracket of one step below that result: there
// the outcome at a gap is the same in every run, and an unchanged cell keeps its results in two transients each.
std::string search_point(const std::vector<Search>& searches, const std::vector<Start>& starts, const std::string& body,
                         const std::vector<std::string>& alone, bool sweep) {
    std::ostringstream out;
    auto each = [&](const std::function<void(std::size_t, const Search&)>& emit) {
        for (std::size_t m = 0; m < searches.size(); ++m) emit(m, searches[m]);
    };
    each([&](std::size_t m, const Search& search) {
        std::string s = std::to_string(m);
        double width = starts[m].committed ? resolution : bracket;
        out << "let gs_" << s << " = " << starts[m].at << "\n";
        if (search.confirm || starts[m].committed) {
            out << "let hi_" << s << " = gs_" << s << "\n";
        } else {
            out << "let hi_" << s << " = gs_" << s << " + " << num(bracket / 2) << "\n";
        }
        out << "let lo_" << s << " = hi_" << s << " - " << num(width) << "\n";
        out << "if lo_" << s << " lt " << num(search.low) << "\nlet lo_" << s << " = " << num(search.low) << "\nend\n";
        out << "if hi_" << s << " lt " << num(search.low) << "\nlet hi_" << s << " = " << num(search.low) << "\nend\n";
        out << "if hi_" << s << " gt " << num(search.high) << "\necho @error " << search.key << " starts past "
            << num(search.high) << " s\nend\n";
        out << "let w_" << s << " = " << num(width) << "\nlet ph_" << s << " = 0\nlet kl_" << s << " = 0\n";
    });

    // the gap that a search tries next, and what its outcome there tells
    auto choose = [&](std::size_t m) {
        std::string s = std::to_string(m);
        out << "let g_" << s << " = hi_" << s << "\n";
        out << "if ph_" << s << " eq 1\nlet g_" << s << " = lo_" << s << "\nend\n";
        out << "if ph_" << s << " eq 2\nlet g_" << s << " = (lo_" << s << " + hi_" << s << ") / 2\nend\n";
    };
    auto learn = [&](std::size_t m, const Search& search) {
        std::string s = std::to_string(m);
        std::string floor = num(search.low + 0.5 * resolution);
        out << "if ph_" << s << " eq 0\n";
        out << "if ps_" << s << " gt 0\n";
        if (search.confirm)
            out << "if kl_" << s << " gt 0\nlet ph_" << s << " = 2\nelse\nlet ph_" << s << " = 3\nend\n";
        else
            out << "if kl_" << s << " gt 0\nlet ph_" << s << " = 2\nelse\nlet ph_" << s << " = 1\nend\n";
        out << "if hi_" << s << " le " << floor << "\nlet ph_" << s << " = 3\nend\n";
        out << "else\n";
        out << "let lo_" << s << " = hi_" << s << "\nlet kl_" << s << " = 1\nlet hi_" << s << " = hi_" << s << " + w_" << s
            << "\nlet w_" << s << " = 2 * w_" << s << "\n";
        out << "if hi_" << s << " gt " << num(search.high) << "\necho @error " << search.key << " is still not met at "
            << num(search.high) << " s\nlet ph_" << s << " = 3\nend\n";
        out << "end\n";
        out << "else\n";
        out << "if ph_" << s << " eq 1\n";
        out << "if ps_" << s << " gt 0\n";
        out << "let hi_" << s << " = lo_" << s << "\nlet lo_" << s << " = lo_" << s << " - w_" << s << "\nlet w_" << s
            << " = 2 * w_" << s << "\n";
        out << "if lo_" << s << " lt " << num(search.low) << "\nlet lo_" << s << " = " << num(search.low) << "\nend\n";
        out << "if hi_" << s << " le " << floor << "\nlet ph_" << s << " = 3\nend\n";
        out << "else\nlet ph_" << s << " = 2\nend\n";
        out << "else\n";
        out << "if ph_" << s << " eq 2\n";
        out << "if ps_" << s << " gt 0\nlet hi_" << s << " = g_" << s << "\nelse\nlet lo_" << s << " = g_" << s << "\nend\n";
        out << "end\nend\nend\n";
        out << "if ph_" << s << " eq 2\nif (hi_" << s << " - lo_" << s << ") le " << num(resolution * 1.0001) << "\nlet ph_" << s
            << " = 3\nend\nend\n";
    };
    auto limit = [&](const std::string& stop) {
        out << "if steps ge " << steps_per_point << "\necho @error the search took " << steps_per_point
            << " transients at one point\n" << stop;
        each([&](std::size_t m, const Search&) { out << "let ph_" << m << " = 3\n"; });
        out << "end\n";
    };

    // the searches from committed results, each alone and each within the limit of a point
    each([&](std::size_t m, const Search& search) {
        if (!starts[m].committed) return;
        out << "let steps = 0\nwhile ph_" << m << " lt 3\n";
        choose(m);
        out << alone[m] << "let steps = steps + 1\n";
        learn(m, search);
        out << "destroy all\nif ph_" << m << " lt 3\n";
        limit("");
        out << "end\nend\n";
    });
    out << "let steps = 0\n";

    // the others together; a finished search stays at its result
    out << "let busy = 1\nwhile busy gt 0\nlet busy = 0";
    each([&](std::size_t m, const Search&) { out << " + (ph_" << m << " lt 3)"; });
    out << "\nif busy gt 0\n";
    each([&](std::size_t m, const Search&) { choose(m); });
    out << body << "let steps = steps + 1\n";
    each([&](std::size_t m, const Search& search) {
        if (!starts[m].committed) learn(m, search);
    });
    out << "destroy all\n";
    limit("let busy = 0\n");
    out << "end\nend\n";
    each([&](std::size_t m, const Search& search) { out << Bench::result(search.key, "hi_" + std::to_string(m)); });

    if (sweep) {
        out << "let k = 0\nwhile k lt " << 2 * sweep_half + 1 << "\n";
        each([&](std::size_t m, const Search& search) {
            out << "let g_" << m << " = r_" << search.key << " - " << num(sweep_half * resolution) << " + k * "
                << num(resolution) << "\n";
        });
        out << body;
        each([&](std::size_t m, const Search& search) {
            out << "let s_" << search.key << "_gap = g_" << m << "\nprint s_" << search.key << "_gap\n";
            out << "let s_" << search.key << "_pass = ps_" << m << "\nprint s_" << search.key << "_pass\n";
        });
        out << "destroy all\nlet k = k + 1\nend\n";
    }
    return out.str();
}

// settled CLK-Q at the lightest load, from the delay decks, for the constraint decks
struct Settled {
    std::map<double, double> rise;
    std::map<double, double> fall;

    double at(const std::map<double, double>& table, double slew) const {
        for (const auto& [key, value] : table)
            if (std::abs(key - slew) < 1e-15) return value;
        throw CharError("no settled CLK-Q at a clock slew of " + num(slew * 1e9) + " ns");
    }
};

// event chains of the constraint decks; a clean capture sets Q whatever the last event did
class Slots {
public:
    Slots(const Bench& bench, Waves& waves) : bench_(bench), waves_(waves), sequence_(waves) {
        const Pins& pin = bench.pins();
        waves.start(pin.clock, 0);
        waves.start(pin.data, 0);
        waves.start(pin.clear, 0);
        sequence_.set(pin.clear, 1);
    }

    Sequence& sequence() { return sequence_; }
    std::string measures() const { return measure_.str(); }
    double end() const { return sequence_.now; }

    void clean_capture(int level) {
        const Pins& pin = bench_.pins();
        sequence_.set(pin.data, level);
        sequence_.now += 0.1e-9;
        sequence_.pulse(pin.clock, 1, 0.6e-9);
        sequence_.now += 0.2e-9;
    }

    // Q reaches level by 1.1 times the settled CLK-Q after the clock edge, and holds it at the end
    void captures(int m, int level, Time clock, double from, double end, double settled) {
        const Pins& pin = bench_.pins();
        std::string s = std::to_string(m);
        measure_ << "let c_" << s << " = 1\n" << bench_.when("c_" + s, pin.output, 0.5, level == 1, from);
        measure_ << "meas tran f_" << s << " find v(" << node(pin.output) << ") at=" << num(end) << "\n";
        measure_ << "let ps_" << s << " = ((c_" << s << " - " << clock.text() << ") le " << num(1.1 * settled) << ") * (f_" << s
                 << (level ? " gt " : " lt ") << num((level ? 0.9 : 0.1) * bench_.vdd()) << ")\n";
    }

    // Q within 10 % of its rail and the latch on its side from a to b
    void stays(int m, int level, double from, double end) {
        const Pins& pin = bench_.pins();
        std::string s = std::to_string(m);
        std::string extreme = level ? "min" : "max";
        std::string compare = level ? " gt " : " lt ";
        measure_ << "meas tran x_" << s << " " << extreme << " v(" << node(pin.output) << ") from=" << num(from) << " to=" << num(end) << "\n";
        measure_ << "let ps_" << s << " = x_" << s << compare << num((level ? 0.9 : 0.1) * bench_.vdd()) << "\n";
        if (!pin.latch.empty()) {
            measure_ << "meas tran y_" << s << " " << extreme << " v(xdut." << node(pin.latch) << ") from=" << num(from)
                     << " to=" << num(end) << "\n";
            measure_ << "let ps_" << s << " = ps_" << s << " * (y_" << s << compare << num(0.5 * bench_.vdd()) << ")\n";
        }
    }

    // Q at level at the end
    void ends(int m, int level, double end) {
        const Pins& pin = bench_.pins();
        std::string s = std::to_string(m);
        measure_ << "meas tran f_" << s << " find v(" << node(pin.output) << ") at=" << num(end) << "\n";
        measure_ << "let ps_" << s << " = f_" << s << (level ? " gt " : " lt ") << num((level ? 0.9 : 0.1) * bench_.vdd()) << "\n";
    }

private:
    const Bench& bench_;
    Waves& waves_;
    Sequence sequence_;
    std::ostringstream measure_;
};

// the constraint table's points, a clock slew at a time
std::vector<std::pair<std::size_t, std::size_t>> table_points(std::size_t constrained, std::size_t clock) {
    std::vector<std::pair<std::size_t, std::size_t>> points;
    for (std::size_t k = 0; k < clock; ++k)
        for (std::size_t n = 0; n < constrained; ++n) points.push_back({n, k});
    return points;
}

// Where a search starts, from its neighbours' results: the point before it on the same clock slew, moved by the
// change that the previous clock slew showed between the same two points. The slews of a 3 x 3 table lie far
// apart, and a start from one neighbour alone missed its 16 ps bracket by hundreds of picoseconds.
std::string start_of(std::size_t column, std::size_t row, const std::string& name) {
    auto result = [&](std::size_t c, std::size_t k) { return "r_" + key_of("constraint", c, k, name); };
    if (column == 0) return result(0, row - 1);
    if (row == 0) return result(column - 1, 0);
    return "(" + result(column, row - 1) + " + " + result(column - 1, row) + " - " + result(column - 1, row - 1) + ")";
}

std::vector<std::pair<double, double>> bounds_of(const std::vector<Search>& searches) {
    std::vector<std::pair<double, double>> bounds;
    for (const auto& search : searches) bounds.push_back({search.low, search.high});
    return bounds;
}

// one point of a constraint table: the constrained pin's edge, the clock's, and the times around them
struct ConstraintPoint {
    std::size_t column = 0, row = 0;
    double slew = 0, clock_slew = 0;
    double edge = 0, clock_edge = 0;
    double reach = 0;  // the search's bound on either side of the clock edge
    double high = 0;   // CLK high time
    double after = 0;  // from the last edge to the event's end

    ConstraintPoint(const Description& description, std::size_t column_index, std::size_t row_index)
        : column(column_index), row(row_index) {
        slew = description.constraint_slews[column];
        clock_slew = description.clock_constraint_slews[row];
        edge = ramp(slew);
        clock_edge = ramp(clock_slew);
        reach = 1.0e-9 + (edge + clock_edge) / 2;
        high = 0.6e-9 + clock_edge;
        after = settle + clock_edge / 2;
    }

    std::string key(const std::string& name) const { return key_of("constraint", column, row, name); }
};

// the keys of the same searches at the point before this one in the table's order
std::vector<std::string> previous_of(const ConstraintPoint& point, const std::vector<std::string>& names) {
    std::vector<std::string> keys;
    if (point.column == 0 && point.row == 0) return keys;
    for (const auto& name : names)
        keys.push_back(point.column > 0 ? key_of("constraint", point.column - 1, point.row, name)
                                        : key_of("constraint", 0, point.row - 1, name));
    return keys;
}

// where each named search of a constraint point starts; the first point starts from the searches' own guesses
std::vector<std::string> starts_of(const ConstraintPoint& point, const std::vector<std::string>& names) {
    std::vector<std::string> starts;
    if (point.column == 0 && point.row == 0) return starts;
    for (const auto& name : names) starts.push_back(start_of(point.column, point.row, name));
    return starts;
}

// the events of one table point; each draws its search's edges and measures, with the search's index
struct PointEvents {
    std::vector<Search> searches;
    std::vector<std::function<void(Waves&, Slots&, int)>> events;
};

// one transient of the given events, in their order
std::string drawn(const Bench& bench, const PointEvents& point, const std::vector<int>& which, const std::string& where) {
    Waves waves;
    Slots slots(bench, waves);
    for (int m : which) point.events[static_cast<std::size_t>(m)](waves, slots, m);
    waves.check_order(bounds_of(point.searches), where);
    return waves.alter(bench.vdd()) + bench.tran(slots.end(), search_step) + slots.measures();
}

// the nutmeg of one point's searches
std::string searched(const Bench& bench, const PointEvents& point, const std::string& where, bool sweep,
                     const std::vector<std::string>& neighbours, const std::vector<std::string>& previous,
                     const std::map<std::string, double>& committed) {
    std::vector<int> every;
    for (std::size_t m = 0; m < point.events.size(); ++m) every.push_back(static_cast<int>(m));
    auto starts = place_starts(point.searches, neighbours, previous, committed);
    std::vector<std::string> alone(point.searches.size());
    for (std::size_t m = 0; m < alone.size(); ++m)
        if (starts[m].committed) alone[m] = drawn(bench, point, {static_cast<int>(m)}, where);
    return search_point(point.searches, starts, drawn(bench, point, every, where), alone, sweep);
}

// setup, and hold with Q changing, at every point; then the kept state once at the hold found
Deck flop_setup_hold(const Bench& bench, const Settled& settled, bool sweep, const std::map<std::string, double>& committed) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("setup and hold", description.loads[0]);
    auto points = table_points(description.constraint_slews.size(), description.clock_constraint_slews.size());
    int planned = 0;
    for (std::size_t index = 0; index < points.size(); ++index) {
        ConstraintPoint point(description, points[index].first, points[index].second);
        const double data_slew = point.slew, clock_slew = point.clock_slew, data_edge = point.edge, clock_edge = point.clock_edge;
        const double reach = point.reach, high = point.high, after = point.after;
        double rise = settled.at(settled.rise, clock_slew), fall = settled.at(settled.fall, clock_slew);
        auto key = [&](const std::string& name) { return point.key(name); };

        // one event; captured is the level that the clock edge must store
        auto event = [&](PointEvents& events, const std::string& name, bool setup, int captured, bool kept, double guess) {
            events.searches.push_back({key(name), -reach + 1e-12, reach - 1e-12, guess, kept});
            events.events.push_back([=, &pin](Waves& waves, Slots& slots, int m) {
                int old_data = setup ? 1 - captured : captured;
                int q_before = kept ? captured : 1 - captured;
                slots.clean_capture(q_before);
                slots.sequence().set(pin.data, old_data);
                slots.sequence().now += wait;
                double start = slots.sequence().now;
                double clock = start + 0.1e-9 + data_edge / 2 + reach + clock_edge / 2;
                waves.edge(pin.data, moving(clock, m, setup ? -1 : 1), data_slew, 1 - old_data);
                waves.edge(pin.clock, fixed(clock), clock_slew, 1);
                waves.edge(pin.clock, fixed(clock + high), clock_slew, 0);
                double end = clock + std::max(reach + data_edge / 2, high + clock_edge / 2) + after;
                if (kept)
                    slots.stays(m, captured, clock - clock_edge / 2, end);
                else
                    slots.captures(m, captured, fixed(clock), start, end, captured ? rise : fall);
                slots.sequence().now = end + 0.1e-9;
            });
        };

        PointEvents changing;
        event(changing, "setup_rise", true, 1, false, 0);
        event(changing, "setup_fall", true, 0, false, 0);
        event(changing, "hold_fall", false, 1, false, 0.15e-9);
        event(changing, "hold_rise", false, 0, false, 0.15e-9);
        std::vector<std::string> names = {"setup_rise", "setup_fall", "hold_fall", "hold_rise"};
        out << searched(bench, changing, "the setup and hold deck", sweep && index == 0, starts_of(point, names),
                        previous_of(point, names), committed);

        // the kept state starts at the hold with Q changing, and moves only if it fails there
        PointEvents kept;
        event(kept, "hold_rise_kept", false, 0, true, 0);
        event(kept, "hold_fall_kept", false, 1, true, 0);
        out << searched(bench, kept, "the kept state deck", false, {"r_" + key("hold_rise"), "r_" + key("hold_fall")}, {}, committed);
        planned += 7;
    }
    out << Bench::footer();
    return {"setup_hold", out.str(), planned};
}

// recovery and removal of the clear at every point
Deck flop_recovery_removal(const Bench& bench, const Settled& settled, const std::map<std::string, double>& committed) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("recovery and removal", description.loads[0]);
    auto points = table_points(description.constraint_slews.size(), description.clock_constraint_slews.size());
    int planned = 0;
    for (std::size_t index = 0; index < points.size(); ++index) {
        ConstraintPoint point(description, points[index].first, points[index].second);
        const double clear_slew = point.slew, clock_slew = point.clock_slew, clear_edge = point.edge, clock_edge = point.clock_edge;
        const double reach = point.reach, high = point.high, after = point.after;
        double rise = settled.at(settled.rise, clock_slew);
        auto key = [&](const std::string& name) { return point.key(name); };
        PointEvents events;
        auto event = [&](const std::string& name, bool recovery, double guess) {
            events.searches.push_back({key(name), -reach + 1e-12, reach - 1e-12, guess, false});
            // each event clears a stored 1, whatever ran before it in the transient
            events.events.push_back([=, &pin](Waves& waves, Slots& slots, int m) {
                slots.clean_capture(1);
                slots.sequence().set(pin.clear, 0);
                slots.sequence().now += wait;
                double start = slots.sequence().now;
                double clock = start + 0.1e-9 + clear_edge / 2 + reach + clock_edge / 2;
                waves.edge(pin.clear, moving(clock, m, recovery ? -1 : 1), clear_slew, 1);
                waves.edge(pin.clock, fixed(clock), clock_slew, 1);
                waves.edge(pin.clock, fixed(clock + high), clock_slew, 0);
                double end = clock + std::max(reach + clear_edge / 2, high + clock_edge / 2) + after;
                if (recovery)
                    slots.captures(m, 1, fixed(clock), start, end, rise);
                else
                    slots.stays(m, 0, clock - clock_edge / 2, end);
                slots.sequence().now = end + 0.1e-9;
            });
        };
        event("recovery", true, 0);
        event("removal", false, 0.15e-9);
        out << searched(bench, events, "the recovery and removal deck", false, starts_of(point, {"recovery", "removal"}),
                        previous_of(point, {"recovery", "removal"}), committed);
        planned += 6;
    }
    out << Bench::footer();
    return {"recovery_removal", out.str(), planned};
}

// shortest CLK high, CLK low and clear pulses at each pulse slew
Deck flop_pulses(const Bench& bench, const Settled& settled, const std::map<std::string, double>& committed) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("minimum pulse width", description.loads[0]);
    int planned = 0;
    for (std::size_t point = 0; point < description.pulse_slews.size(); ++point) {
        double slew = description.pulse_slews[point];
        double edge = ramp(slew);
        double reach = 1.0e-9 + 2 * edge;
        double after = settle + edge / 2;
        double rise = settled.at(settled.rise, slew);
        auto key = [&](const std::string& name) { return "pulse_" + std::to_string(point) + "_" + name; };
        double least = edge + 2e-12;
        PointEvents events;
        for (const char* name : {"clock_high", "clock_low", "clear_low"}) events.searches.push_back({key(name), least, reach, 0.15e-9, false});

        // a pulse on one pin whose second edge moves with the search: its start, first edge and window end
        auto pulse = [=](Waves& waves, Slots& slots, const std::string& line, int level, int m) {
            double start = slots.sequence().now;
            double first = start + 0.1e-9 + edge / 2;
            waves.edge(line, fixed(first), slew, level);
            waves.edge(line, moving(first, m, 1), slew, 1 - level);
            return std::array<double, 3>{start, first, first + reach + edge / 2 + after};
        };

        // CLK high
        events.events.push_back([=, &pin](Waves& waves, Slots& slots, int m) {
            slots.clean_capture(0);
            slots.sequence().set(pin.data, 1);
            slots.sequence().now += wait;
            auto [start, rising, end] = pulse(waves, slots, pin.clock, 1, m);
            slots.captures(m, 1, fixed(rising), start, end, rise);
            slots.sequence().now = end + 0.1e-9;
        });

        // CLK low, after D changed while CLK was high
        events.events.push_back([=, &pin](Waves& waves, Slots& slots, int m) {
            slots.sequence().set(pin.data, 0);
            slots.sequence().set(pin.clock, 1);
            slots.sequence().now += 0.6e-9;
            slots.sequence().set(pin.data, 1);
            slots.sequence().now += wait;
            auto [start, falling, end] = pulse(waves, slots, pin.clock, 0, m);
            slots.captures(m, 1, moving(falling, m, 1), start, end, rise);
            waves.edge(pin.clock, fixed(end + 0.1e-9 + edge / 2), slew, 0);
            slots.sequence().now = end + edge + 0.2e-9;
        });

        // clear low, from Q = 1
        events.events.push_back([=, &pin](Waves& waves, Slots& slots, int m) {
            slots.clean_capture(1);
            slots.sequence().now += wait;
            double end = pulse(waves, slots, pin.clear, 0, m)[2];
            slots.ends(m, 0, end);
            slots.sequence().now = end + 0.1e-9;
        });

        std::vector<std::string> starts, previous;
        if (point > 0)
            for (const char* name : {"clock_high", "clock_low", "clear_low"}) {
                previous.push_back("pulse_" + std::to_string(point - 1) + "_" + name);
                starts.push_back("r_" + previous.back());
            }
        out << searched(bench, events, "the pulse deck", false, starts, previous, committed);
        planned += 6;
    }
    out << Bench::footer();
    return {"pulse", out.str(), planned};
}

// pin charge, input energy and leakage in every state, with quick edges at the lightest load
Deck flop_pins(const Bench& bench) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("pin charge and input energy", description.loads[0]);
    Waves waves;
    waves.start(pin.clock, 0);
    waves.start(pin.data, 0);
    waves.start(pin.clear, 0);
    std::ostringstream measure;
    double now = 0;
    constexpr double hold = 2.5e-9;
    int state_q = 0;

    // every net at the end of a state's hold, for the leakage decks' nodesets
    std::set<std::string> recorded;
    auto record = [&]() {
        std::string digits;
        digits += waves.level(pin.clock) ? "1" : "0";
        digits += waves.level(pin.data) ? "1" : "0";
        digits += waves.level(pin.clear) ? "1" : "0";
        digits += state_q ? "1" : "0";
        if (!recorded.insert(digits).second) return;
        std::vector<std::pair<std::string, std::string>> nets = {{node(pin.output), node(pin.output)}, {node(pin.inverted), node(pin.inverted)}};
        for (const auto& net : bench.netlist().nodes) nets.push_back({"xdut." + net, net});
        for (const auto& [probe, name] : nets) {
            std::string measured = "n_" + digits + "_" + name;
            measure << "meas tran " << measured << " find v(" << probe << ") at=" << num(now - 0.05e-9) << "\n";
            measure << Bench::result("node_" + digits + "_" + name, measured);
        }
    };

    // one quick edge, then a hold; measure names the charge and energy, or is empty
    auto step = [&](const std::string& which, int level, const std::string& measured, bool records) {
        double at = now + 0.1e-9 + ramp(quick) / 2;
        waves.edge(which, fixed(at), quick, level);
        if (which == pin.clear && level == 0) state_q = 0;
        if (which == pin.clock && level == 1 && waves.level(pin.clear) == 1) state_q = waves.level(pin.data);
        double from = at - ramp(quick) / 2 - 20e-12, to = at + 1.5e-9;
        if (!measured.empty()) {
            measure << bench.charge("q_" + measured, which, from, to) << Bench::result("charge_" + measured, "q_" + measured);
            measure << bench.energy("e_" + measured, from, to) << Bench::result("energy_" + measured, "e_" + measured);
        }
        now = at + hold;
        if (records) record();
    };

    now = hold;
    record();
    step(pin.data, 1, "", true);
    step(pin.clock, 1, "", true);
    step(pin.data, 0, "", true);
    step(pin.clock, 0, "", false);
    step(pin.clear, 1, "clear_rise", true);
    step(pin.clock, 1, "clock_rise", true);
    step(pin.data, 1, "", true);
    step(pin.data, 0, "", false);
    step(pin.clock, 0, "clock_fall", false);
    step(pin.data, 1, "data_rise", true);
    step(pin.clock, 1, "", true);
    step(pin.data, 0, "", true);
    step(pin.data, 1, "", false);
    step(pin.clock, 0, "", true);
    step(pin.data, 0, "data_fall", true);
    step(pin.clock, 1, "", false);
    step(pin.clock, 0, "", false);
    step(pin.clear, 0, "clear_fall", false);

    // the clear from Q = 1 in each state of CLK and D; the delay decks take the cell's clear state
    for (int side = 0; side < 4; ++side) {
        int clock = side >> 1, data = side & 1;
        step(pin.clear, 1, "", false);
        if (waves.level(pin.clock)) step(pin.clock, 0, "", false);
        if (!waves.level(pin.data)) step(pin.data, 1, "", false);
        step(pin.clock, 1, "", false);
        if (!clock) step(pin.clock, 0, "", false);
        if (!data) step(pin.data, 0, "", false);
        double at = now + 0.1e-9 + ramp(quick) / 2;
        waves.edge(pin.clear, fixed(at), quick, 0);
        std::string name = "side_" + std::to_string(clock) + std::to_string(data);
        for (auto [output, rising] : {std::pair{pin.output, false}, std::pair{pin.inverted, true}}) {
            std::string measured = name + (rising ? "_qn" : "_q");
            measure << bench.when(measured, output, 0.5, rising, at - ramp(quick) / 2);
            measure << "if " << measured << " gt " << num(at + 1.5e-9) << "\necho @error the clear from " << name
                    << " does not reach " << output << "\nend\n";
            measure << Bench::result(measured, measured + " - " + num(at));
        }
        now = at + 2e-9;
        state_q = 0;
    }
    waves.check_order({}, "the pin deck");
    out << waves.alter(bench.vdd()) << bench.tran(now) << measure.str() << Bench::footer();
    return {"pins", out.str(), 1};
}

// Leakage in each state is an operating point, as the arcs check takes it; a transient settles too slowly,
// since the precharged node leaks through a chain of weakly-on devices. The operating point keeps a state only
// when every net starts where the pin deck's transient left it, so each state has a copy of the cell, each
// with the nodesets of its own state, and one op solves them all.
std::vector<Deck> leakage_decks(const Bench& bench, const Results& first, const std::vector<std::map<std::string, int>>& states,
                                const std::vector<std::string>& order) {
    const auto& cell = bench.cell();
    double vdd = bench.vdd();
    std::ostringstream out, control;
    out << "* leakage, " << cell.name << "\n" << bench.models_and_netlist();
    for (std::size_t k = 0; k < states.size(); ++k) {
        const auto& state = states[k];
        std::string n = std::to_string(k), digits;
        for (const auto& name : order) digits += state.at(name) ? "1" : "0";
        out << "xs" << n;
        for (const auto& port : bench.netlist().ports) out << " " << (Bench::lower(port) == "vss" ? std::string("0") : node(port) + "_" + n);
        out << " " << cell.name << "\n";
        out << "vvdd_" << n << " vdd_" << n << " 0 " << num(vdd) << "\n";
        for (const auto& input : bench.inputs())
            out << "v" << node(input) << "_" << n << " " << node(input) << "_" << n << " 0 " << num(state.at(input) * vdd) << "\n";
        out << ".nodeset";
        for (const auto& output : bench.outputs())
            out << " v(" << node(output) << "_" << n << ")=" << num(first.at("node_" + digits + "_" + node(output)));
        for (const auto& net : bench.netlist().nodes)
            out << " v(xs" << n << "." << net << ")=" << num(first.at("node_" + digits + "_" + net));
        out << "\n";
        for (const auto& output : bench.outputs())
            control << "if v(" << node(output) << "_" << n << ")" << (state.at(output) ? " lt " : " gt ") << num(0.5 * vdd)
                    << "\necho @error the operating point of state " << digits << " loses " << output << "\nend\n";
        control << "let r_leakage_" << digits << " = -" << num(vdd) << " * i(vvdd_" << n << ")\nprint r_leakage_" << digits << "\n";
    }
    out << ".control\nset numdgt=12\nlet ntran = 0\nop\n" << control.str();
    out << "let r_transients = 0\nprint r_transients\necho @done\nquit\n.endc\n.end\n";
    return {{"leakage", out.str(), 0}};
}

std::vector<Deck> flop_leakage(const Bench& bench, const Results& first) {
    const Pins& pin = bench.pins();
    std::vector<std::map<std::string, int>> states;
    for (int clock = 0; clock < 2; ++clock)
        for (int data = 0; data < 2; ++data)
            for (int clear = 0; clear < 2; ++clear)
                for (int q = 0; q <= clear; ++q)
                    states.push_back({{pin.clock, clock}, {pin.data, data}, {pin.clear, clear}, {pin.output, q}, {pin.inverted, 1 - q}});
    return leakage_decks(bench, first, states, {pin.clock, pin.data, pin.clear, pin.output});
}

std::vector<Deck> buffer_leakage(const Bench& bench, const Results& first) {
    const Pins& pin = bench.pins();
    return leakage_decks(bench, first, {{{pin.input, 0}, {pin.output, 0}}, {{pin.input, 1}, {pin.output, 1}}}, {pin.input});
}

// energy per cycle of 8 clock cycles at data activity 0, 0.5 and 1, with 2 ns cycles at the lightest load
Deck flop_cycles(const Bench& bench) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("energy per cycle", description.loads[0]);
    constexpr double period = 2e-9;
    constexpr int cycles = 8;
    Waves waves;
    waves.start(pin.clock, 0);
    waves.start(pin.data, 0);
    waves.start(pin.clear, 0);
    Sequence sequence(waves);
    sequence.set(pin.clear, 1);
    std::ostringstream measure;
    double start = 1e-9;
    const std::vector<std::pair<std::string, std::vector<int>>> patterns = {
        {"0", std::vector<int>(cycles, 0)},
        {"half", {1, 1, 0, 0, 1, 1, 0, 0}},
        {"1", {1, 0, 1, 0, 1, 0, 1, 0}},
    };
    for (const auto& [name, bits] : patterns) {
        for (int cycle = 0; cycle < cycles; ++cycle) {
            double rise = start + cycle * period;
            if (waves.level(pin.data) != bits[cycle])
                waves.edge(pin.data, fixed(rise - period / 2), quick, bits[cycle]);
            waves.edge(pin.clock, fixed(rise), quick, 1);
            waves.edge(pin.clock, fixed(rise + period / 2), quick, 0);
        }
        double from = start - period / 2 - 0.3e-9, to = from + cycles * period;
        measure << bench.energy("ec_" + name, from, to);
        measure << bench.delivered("qc_" + name, pin.clock, from, to) << bench.delivered("qd_" + name, pin.data, from, to);
        measure << Bench::result("cycle_energy_" + name,
                                 "(ec_" + name + " + " + num(bench.vdd()) + " * (qc_" + name + " + qd_" + name + ")) / " +
                                     std::to_string(cycles));
        start += cycles * period + 1e-9;
    }
    double end = start;
    waves.check_order({}, "the cycle deck");
    out << waves.alter(bench.vdd()) << bench.tran(end) << measure.str() << Bench::footer();
    return {"cycles", out.str(), 1};
}

Deck buffer_delays(const Bench& bench, std::size_t row) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    double slew = description.slews[row];
    double edge = ramp(slew);
    std::ostringstream out;
    out << bench.header("delay, slew and energy", description.loads[0], true);
    for (std::size_t column = 0; column < description.loads.size(); ++column) {
        double load = description.loads[column];
        double after = settle + load * 1.2e4;
        Waves waves;
        waves.start(pin.input, 0);
        std::string m = "m" + std::to_string(column) + "_";
        std::ostringstream measure;
        auto key = [&](const std::string& name) { return key_of("delay", row, column, name); };
        double rise = 0.3e-9 + edge / 2;
        double fall = rise + edge + after;
        double end = fall + edge / 2 + after;
        waves.edge(pin.input, fixed(rise), slew, 1);
        waves.edge(pin.input, fixed(fall), slew, 0);
        for (auto [name, at, rising] : {std::tuple{"a_y_rise", rise, true}, std::tuple{"a_y_fall", fall, false}}) {
            std::string n = name;
            measure << bench.when(m + n, pin.output, 0.5, rising, at - edge / 2);
            measure << bench.when(m + n + "_lo", pin.output, rising ? 0.2 : 0.8, rising, at - edge / 2);
            measure << bench.when(m + n + "_hi", pin.output, rising ? 0.8 : 0.2, rising, at - edge / 2);
            measure << Bench::result(key(n), m + n + " - " + num(at));
            measure << Bench::result(key(n + "_slew"), m + n + "_hi - " + m + n + "_lo");
        }
        measure << bench.energy(m + "er", rise - edge / 2 - 20e-12, fall - edge / 2 - 20e-12)
                << Bench::result(key("energy_rise"), m + "er");
        measure << bench.energy(m + "ef", fall - edge / 2 - 20e-12, end) << Bench::result(key("energy_fall"), m + "ef");
        waves.check_order({}, "the delay deck");
        out << bench.loads(load) << waves.alter(bench.vdd()) << bench.tran(end) << measure.str() << "destroy all\n";
    }
    out << Bench::footer();
    return {"delay_" + std::to_string(row), out.str(), static_cast<int>(description.loads.size())};
}

Deck buffer_pins(const Bench& bench) {
    const auto& description = bench.description();
    const Pins& pin = bench.pins();
    std::ostringstream out;
    out << bench.header("pin charge", description.loads[0]);
    Waves waves;
    waves.start(pin.input, 0);
    std::ostringstream measure;
    constexpr double hold = 3e-9;
    double rise = hold + 0.1e-9, fall = rise + hold;
    waves.edge(pin.input, fixed(rise), quick, 1);
    waves.edge(pin.input, fixed(fall), quick, 0);
    measure << bench.charge("q_rise", pin.input, rise - ramp(quick), rise + 1.5e-9) << Bench::result("charge_input_rise", "q_rise");
    measure << bench.charge("q_fall", pin.input, fall - ramp(quick), fall + 1.5e-9) << Bench::result("charge_input_fall", "q_fall");
    double end = fall + hold;
    for (auto [digits, at] : {std::pair{"0", rise - 0.1e-9}, std::pair{"1", fall - 0.1e-9}}) {
        std::vector<std::pair<std::string, std::string>> nets = {{node(pin.output), node(pin.output)}};
        for (const auto& net : bench.netlist().nodes) nets.push_back({"xdut." + net, net});
        for (const auto& [probe, name] : nets) {
            std::string measured = std::string("n_") + digits + "_" + name;
            measure << "meas tran " << measured << " find v(" << probe << ") at=" << num(at) << "\n";
            measure << Bench::result(std::string("node_") + digits + "_" + name, measured);
        }
    }
    out << waves.alter(bench.vdd()) << bench.tran(end) << measure.str() << Bench::footer();
    return {"pins", out.str(), 1};
}

}  // namespace

std::vector<Deck> make_decks_in_phase(const Description& description, const CellDescription& cell, const Corner& corner,
                                      const Netlist& netlist, const std::string& pdk_root, const DeckOptions& options,
                                      const Results* first);

// A vector made after a transient belongs to that transient's plot and is gone after the next one, while a
// vector of the const plot keeps each new value. Every result is therefore declared before the first transient.
void declare_results(Deck& deck) {
    static const std::regex made(R"(\nlet (r_\w+) = )");
    std::set<std::string> names;
    for (auto it = std::sregex_iterator(deck.text.begin(), deck.text.end(), made); it != std::sregex_iterator(); ++it)
        names.insert((*it)[1].str());
    std::string declared;
    for (const auto& name : names) declared += "let " + name + " = 0\n";
    const std::string anchor = "let ntran = 0\n";
    auto at = deck.text.find(anchor);
    if (at == std::string::npos) throw CharError("internal: deck " + deck.name + " has no header");
    deck.text.insert(at + anchor.size(), declared);
}

std::vector<Deck> make_decks(const Description& description, const CellDescription& cell, const Corner& corner,
                             const Netlist& netlist, const std::string& pdk_root, const DeckOptions& options,
                             const Results* first) {
    std::vector<Deck> decks = make_decks_in_phase(description, cell, corner, netlist, pdk_root, options, first);
    for (Deck& deck : decks) declare_results(deck);
    return decks;
}

std::vector<Deck> make_decks_in_phase(const Description& description, const CellDescription& cell, const Corner& corner,
                             const Netlist& netlist, const std::string& pdk_root, const DeckOptions& options,
                             const Results* first) {
    Bench bench(description, cell, corner, netlist, pdk_root);
    std::vector<Deck> decks;
    if (!first) {
        for (std::size_t row = 0; row < description.slews.size(); ++row)
            decks.push_back(cell.kind == Kind::flop ? flop_delays(bench, row) : buffer_delays(bench, row));
        decks.push_back(cell.kind == Kind::flop ? flop_pins(bench) : buffer_pins(bench));
        if (cell.kind == Kind::flop) decks.push_back(flop_cycles(bench));
        return decks;
    }
    for (Deck& deck : cell.kind == Kind::flop ? flop_leakage(bench, *first) : buffer_leakage(bench, *first)) decks.push_back(deck);
    if (cell.kind == Kind::buffer) return decks;
    Settled settled;
    for (std::size_t row = 0; row < description.clock_slews.size(); ++row) {
        settled.rise[description.clock_slews[row]] = first->at(key_of("delay", row, 0, "clk_q_rise"));
        settled.fall[description.clock_slews[row]] = first->at(key_of("delay", row, 0, "clk_q_fall"));
    }
    decks.push_back(flop_setup_hold(bench, settled, options.sweep, options.starts));
    decks.push_back(flop_recovery_removal(bench, settled, options.starts));
    decks.push_back(flop_pulses(bench, settled, options.starts));
    return decks;
}

// every point's search as planned: both ends of its bracket and four halvings, one kept-state run after each
// hold, and a first point that starts from no neighbour and widens up to six times
int planned_transients(const Description& description, const CellDescription& cell) {
    constexpr int per_search = 2 + 4;
    constexpr int first_widening = 6;
    int count = static_cast<int>(description.slews.size() * description.loads.size()) + 1;
    if (cell.kind == Kind::buffer) return count;
    int points = static_cast<int>(description.constraint_slews.size() * description.clock_constraint_slews.size());
    int pulses = static_cast<int>(description.pulse_slews.size());
    count += 1;                                             // cycle energy
    count += points * (per_search + 1) + first_widening;   // setup and hold
    count += points * per_search + first_widening;         // recovery and removal
    count += pulses * per_search + first_widening;         // pulse widths
    return count;
}

// each transient ended three settled CLK-Q after the last edge that it measured
void check_results(const Description& description, const CellDescription& cell, const Results& results) {
    if (results.transients > transient_cap(cell.kind))
        throw CharError(cell.name + ": " + std::to_string(results.transients) + " transients, above the cap of " +
                        std::to_string(transient_cap(cell.kind)));
    if (cell.kind != Kind::flop) return;
    for (std::size_t row = 0; row < description.clock_slews.size(); ++row)
        for (const char* edge : {"clk_q_rise", "clk_q_fall"}) {
            double settled = results.at(key_of("delay", row, 0, edge));
            if (!(settled > 0)) throw CharError(cell.name + ": the settled " + edge + " is not above zero");
            if (3 * settled > settle + ramp(description.clock_slews[row]) / 2)
                throw CharError(cell.name + ": three settled " + edge + " at a clock slew of " +
                                num(description.clock_slews[row] * 1e9) + " ns outlast the time given after each event");
        }
    // the delay decks clear in the cell's clear state, which must be the slowest
    for (const char* output : {"q", "qn"}) {
        double taken = results.at("side_" + cell.clear_state + "_" + output);
        for (const char* side : {"00", "01", "10", "11"})
            if (results.at(std::string("side_") + side + "_" + output) > 1.01 * taken)
                throw CharError(cell.name + ": the clear to " + output + " is slower from CLK D = " + side + " than from the clear state " +
                                cell.clear_state);
    }
}

}  // namespace rasinel::characterise
