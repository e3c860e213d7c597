#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>

#include "char/char.hpp"

namespace rasinel::characterise {

namespace {

constexpr double ns = 1e9;
constexpr double pf = 1e12;
constexpr double pj = 1e12;
constexpr double pw = 1e12;

std::string num(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", std::abs(value) < 1e-15 ? 0.0 : value);
    return text;
}

std::string list(const std::vector<double>& values, double scale) {
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + num(values[k] * scale);
    return text;
}

std::string key_of(const std::string& group, std::size_t i, std::size_t j, const std::string& name) {
    return group + "_" + std::to_string(i) + "_" + std::to_string(j) + "_" + name;
}

class Writer {
public:
    Writer(const Description& description, const Corner& corner) : description_(description), corner_(corner) {}

    std::string text() const { return out_.str(); }

    void line(const std::string& text) { out_ << std::string(2 * depth_, ' ') << text << "\n"; }
    void open(const std::string& text) {
        line(text + " {");
        ++depth_;
    }
    void close() {
        --depth_;
        line("}");
    }
    void attribute(const std::string& name, const std::string& value) { line(name + " : " + value + ";"); }

    // rows by index_1, columns by index_2
    void table(const std::string& group, const std::string& form, std::size_t rows, std::size_t columns,
               const std::function<double(std::size_t, std::size_t)>& value, double scale) {
        open(group + " (" + form + ")");
        line("values ( \\");
        ++depth_;
        for (std::size_t i = 0; i < rows; ++i) {
            std::vector<double> row;
            for (std::size_t j = 0; j < columns; ++j) row.push_back(value(i, j));
            line("\"" + list(row, scale) + "\"" + (i + 1 < rows ? ", \\" : " \\"));
        }
        --depth_;
        line(");");
        close();
    }

    void scalar(const std::string& group, double value) {
        open(group + " (scalar)");
        line("values (\"" + num(value) + "\");");
        close();
    }

    void header(const std::string& name, const std::string& command) {
        open("library (" + name + ")");
        attribute("comment", "\"made by " + command + "\"");
        attribute("delay_model", "table_lookup");
        line("capacitive_load_unit (1,pf);");
        attribute("current_unit", "\"1uA\"");
        attribute("leakage_power_unit", "\"1pW\"");
        attribute("pulling_resistance_unit", "\"1kohm\"");
        attribute("time_unit", "\"1ns\"");
        attribute("voltage_unit", "\"1V\"");
        attribute("default_cell_leakage_power", "0");
        attribute("default_fanout_load", "1");
        attribute("default_inout_pin_cap", "0.002");
        attribute("default_input_pin_cap", "0.002");
        attribute("default_leakage_power_density", "0");
        attribute("default_max_transition", num(description_.slews.back() * ns));
        attribute("default_output_pin_cap", "0");
        for (const char* edge : {"fall", "rise"}) {
            attribute(std::string("input_threshold_pct_") + edge, "50");
            attribute(std::string("output_threshold_pct_") + edge, "50");
            attribute(std::string("slew_lower_threshold_pct_") + edge, "20");
            attribute(std::string("slew_upper_threshold_pct_") + edge, "80");
        }
        attribute("slew_derate_from_library", "1");
        attribute("nom_process", "1");
        attribute("nom_temperature", num(corner_.temp));
        attribute("nom_voltage", num(corner_.vdd));
        open("operating_conditions (" + name + ")");
        attribute("process", "1");
        attribute("temperature", num(corner_.temp));
        attribute("voltage", num(corner_.vdd));
        close();
        attribute("default_operating_conditions", name);

        std::string loads = "index_2 (\"" + list(description_.loads, pf) + "\");";
        std::vector<std::pair<std::string, const std::vector<double>*>> axes = {{"", &description_.slews}};
        if (!description_.clock_slews.empty()) axes.push_back({"clock_", &description_.clock_slews});
        for (const auto& [prefix, axis] : axes) {
            std::string slews = "index_1 (\"" + list(*axis, ns) + "\");";
            open("lu_table_template (" + prefix + "delay_template)");
            attribute("variable_1", "input_net_transition");
            attribute("variable_2", "total_output_net_capacitance");
            line(slews);
            line(loads);
            close();
            open("power_lut_template (" + prefix + "energy_template)");
            attribute("variable_1", "input_transition_time");
            attribute("variable_2", "total_output_net_capacitance");
            line(slews);
            line(loads);
            close();
        }
        if (!description_.clock_slews.empty()) {
            open("power_lut_template (clock_input_energy_template)");
            attribute("variable_1", "input_transition_time");
            line("index_1 (\"" + list(description_.clock_slews, ns) + "\");");
            close();
        }
        if (!description_.constraint_slews.empty()) {
            open("lu_table_template (constraint_template)");
            attribute("variable_1", "constrained_pin_transition");
            attribute("variable_2", "related_pin_transition");
            line("index_1 (\"" + list(description_.constraint_slews, ns) + "\");");
            line("index_2 (\"" + list(description_.clock_constraint_slews, ns) + "\");");
            close();
        }
        if (!description_.pulse_slews.empty()) {
            open("lu_table_template (pulse_template)");
            attribute("variable_1", "constrained_pin_transition");
            line("index_1 (\"" + list(description_.pulse_slews, ns) + "\");");
            close();
        }
    }

    void leakage(const std::vector<std::pair<std::string, double>>& states) {
        double sum = 0;
        for (const auto& [when, watts] : states) sum += watts;
        attribute("cell_leakage_power", num(sum / static_cast<double>(states.size()) * pw));
        for (const auto& [when, watts] : states) {
            open("leakage_power ()");
            attribute("value", num(watts * pw));
            attribute("when", "\"" + when + "\"");
            close();
        }
    }

    void capacitance(const Results& results, const std::string& pin_key) {
        double rise = results.at("charge_" + pin_key + "_rise") / corner_.vdd;
        double fall = -results.at("charge_" + pin_key + "_fall") / corner_.vdd;
        if (rise <= 0 || fall <= 0) throw CharError("pin charge of " + pin_key + " is not above zero");
        attribute("capacitance", num((rise + fall) / 2 * pf));
        attribute("rise_capacitance", num(rise * pf));
        attribute("fall_capacitance", num(fall * pf));
    }

    void input_pin(const std::string& name, const std::string& transition, const Results& results, const std::string& key,
                   bool clock = false) {
        open("pin (" + name + ")");
        attribute("direction", "input");
        if (clock) attribute("clock", "true");
        attribute("max_transition", transition);
        capacitance(results, key);
    }

    void timing(const std::string& related, const std::string& type, const std::string& sense = "") {
        open("timing ()");
        attribute("related_pin", "\"" + related + "\"");
        if (!sense.empty()) attribute("timing_sense", sense);
        attribute("timing_type", type);
    }

    // an input's own energy when it moves alone
    void input_energy(const Results& results, const std::string& key) {
        open("internal_power ()");
        scalar("rise_power", results.at("energy_" + key + "_rise") * pj);
        scalar("fall_power", results.at("energy_" + key + "_fall") * pj);
        close();
    }

    const Description& description() const { return description_; }
    const Corner& corner() const { return corner_; }

private:
    const Description& description_;
    Corner corner_;
    std::ostringstream out_;
    int depth_ = 0;
};

std::string state_when(const std::string& digits, const std::vector<std::string>& names) {
    std::string when;
    for (std::size_t k = 0; k < names.size(); ++k) when += std::string(k ? "&" : "") + (digits[k] == '1' ? "" : "!") + names[k];
    return when;
}

void write_flop(Writer& writer, const CellResults& cell_results) {
    const CellDescription& cell = *cell_results.cell;
    const Results& results = cell_results.results;
    const Description& description = writer.description();
    double vdd = writer.corner().vdd;
    std::size_t slews = description.slews.size(), loads = description.loads.size();
    std::size_t constraints = description.constraint_slews.size(), clock_constraints = description.clock_constraint_slews.size();
    std::size_t pulses = description.pulse_slews.size();
    const std::string clock = cell.role("clock"), data = cell.role("data"), clear = cell.role("clear");
    const std::string output = cell.role("output"), inverted = cell.role("inverted_output");
    auto delay = [&](const std::string& name) {
        return [&, name](std::size_t i, std::size_t j) { return results.at(key_of("delay", i, j, name)); };
    };

    writer.attribute("area", num(cell_results.area));
    std::vector<std::pair<std::string, double>> states;
    for (const auto& [key, value] : results.values) {
        if (key.rfind("leakage_", 0) != 0) continue;
        std::string digits = key.substr(8);
        if (digits.size() != 4) throw CharError("cannot read the leakage state " + key);
        std::string when = state_when(digits.substr(0, 3), {clock, data, clear});
        when += digits[3] == '1' ? "&" + output + "&!" + inverted : "&!" + output + "&" + inverted;
        states.push_back({when, value});
    }
    if (states.size() != 12) throw CharError("expected 12 leakage states of " + cell.name + ", found " + std::to_string(states.size()));
    writer.leakage(states);

    writer.open("ff (IQ, IQN)");
    writer.attribute("clear", "\"!" + clear + "\"");
    writer.attribute("clocked_on", "\"" + clock + "\"");
    writer.attribute("next_state", "\"" + data + "\"");
    writer.close();

    auto idle = [&](const std::string& edge, std::size_t i) {
        return results.at(key_of("delay", i, 0, "energy_idle_" + edge));
    };
    std::string clock_transition = num(description.clock_slews.back() * ns);
    std::string data_transition = num(description.constraint_slews.back() * ns);
    std::string clear_transition = num(description.slews.back() * ns);

    writer.input_pin(clock, clock_transition, results, "clock", true);
    writer.timing(clock, "min_pulse_width");
    writer.table("rise_constraint", "pulse_template", 1, pulses,
                 [&](std::size_t, std::size_t j) { return results.at("pulse_" + std::to_string(j) + "_clock_high"); }, ns);
    writer.table("fall_constraint", "pulse_template", 1, pulses,
                 [&](std::size_t, std::size_t j) { return results.at("pulse_" + std::to_string(j) + "_clock_low"); }, ns);
    writer.close();
    writer.open("internal_power ()");
    writer.table("rise_power", "clock_input_energy_template", 1, slews, [&](std::size_t, std::size_t i) { return idle("rise", i); }, pj);
    writer.table("fall_power", "clock_input_energy_template", 1, slews, [&](std::size_t, std::size_t i) { return idle("fall", i); }, pj);
    writer.close();
    writer.close();

    auto constraint = [&](const std::string& name) {
        return [&, name](std::size_t i, std::size_t j) { return results.at(key_of("constraint", i, j, name)); };
    };
    auto larger = [&](const std::string& a, const std::string& b) {
        return [&, a, b](std::size_t i, std::size_t j) {
            return std::max(results.at(key_of("constraint", i, j, a)), results.at(key_of("constraint", i, j, b)));
        };
    };

    writer.input_pin(data, data_transition, results, "data");
    writer.timing(clock, "setup_rising");
    writer.table("rise_constraint", "constraint_template", constraints, clock_constraints, constraint("setup_rise"), ns);
    writer.table("fall_constraint", "constraint_template", constraints, clock_constraints, constraint("setup_fall"), ns);
    writer.close();
    writer.timing(clock, "hold_rising");
    writer.table("rise_constraint", "constraint_template", constraints, clock_constraints, larger("hold_rise", "hold_rise_kept"), ns);
    writer.table("fall_constraint", "constraint_template", constraints, clock_constraints, larger("hold_fall", "hold_fall_kept"), ns);
    writer.close();
    writer.input_energy(results, "data");
    writer.close();

    writer.input_pin(clear, clear_transition, results, "clear");
    writer.timing(clock, "recovery_rising");
    writer.table("rise_constraint", "constraint_template", constraints, clock_constraints, constraint("recovery"), ns);
    writer.close();
    writer.timing(clock, "removal_rising");
    writer.table("rise_constraint", "constraint_template", constraints, clock_constraints, constraint("removal"), ns);
    writer.close();
    writer.timing(clear, "min_pulse_width");
    writer.table("fall_constraint", "pulse_template", 1, pulses,
                 [&](std::size_t, std::size_t j) { return results.at("pulse_" + std::to_string(j) + "_clear_low"); }, ns);
    writer.close();
    writer.input_energy(results, "clear");
    writer.close();

    // output energy: the capture less its rising load's C V^2 and the idle clock edge, shared by Q and Q_N
    auto capture = [&](const std::string& name) {
        return [&, name](std::size_t i, std::size_t j) {
            double load = description.loads[j];
            return (results.at(key_of("delay", i, j, name)) - load * vdd * vdd - idle("rise", i)) / 2;
        };
    };
    auto cleared = [&](std::size_t i, std::size_t j) {
        double load = description.loads[j];
        return (results.at(key_of("delay", i, j, "energy_clear")) - load * vdd * vdd - results.at("energy_clear_fall")) / 2;
    };

    for (int inverse = 0; inverse < 2; ++inverse) {
        std::string pin = inverse ? inverted : output;
        std::string rise = inverse ? "clk_qn_rise" : "clk_q_rise", fall = inverse ? "clk_qn_fall" : "clk_q_fall";
        std::string clear_name = inverse ? "qn_rise" : "q_fall";
        writer.open("pin (" + pin + ")");
        writer.attribute("direction", "output");
        writer.attribute("function", inverse ? "\"IQN\"" : "\"IQ\"");
        writer.attribute("max_capacitance", num(description.max_capacitance * pf));
        writer.timing(clock, "rising_edge", "non_unate");
        writer.table("cell_rise", "clock_delay_template", slews, loads, delay(rise), ns);
        writer.table("rise_transition", "clock_delay_template", slews, loads, delay(rise + "_slew"), ns);
        writer.table("cell_fall", "clock_delay_template", slews, loads, delay(fall), ns);
        writer.table("fall_transition", "clock_delay_template", slews, loads, delay(fall + "_slew"), ns);
        writer.close();
        writer.timing(clear, inverse ? "preset" : "clear", inverse ? "negative_unate" : "positive_unate");
        writer.table(inverse ? "cell_rise" : "cell_fall", "delay_template", slews, loads, delay("clear_" + clear_name), ns);
        writer.table(inverse ? "rise_transition" : "fall_transition", "delay_template", slews, loads,
                     delay("clear_" + clear_name + "_slew"), ns);
        writer.close();
        writer.open("internal_power ()");
        writer.attribute("related_pin", "\"" + clock + "\"");
        writer.table("rise_power", "clock_energy_template", slews, loads, capture(inverse ? "energy_capture_0" : "energy_capture_1"), pj);
        writer.table("fall_power", "clock_energy_template", slews, loads, capture(inverse ? "energy_capture_1" : "energy_capture_0"), pj);
        writer.close();
        writer.open("internal_power ()");
        writer.attribute("related_pin", "\"" + clear + "\"");
        if (inverse) {
            writer.table("rise_power", "energy_template", slews, loads, cleared, pj);
            writer.scalar("fall_power", 0);
        } else {
            writer.scalar("rise_power", 0);
            writer.table("fall_power", "energy_template", slews, loads, cleared, pj);
        }
        writer.close();
        writer.close();
    }
}

void write_buffer(Writer& writer, const CellResults& cell_results) {
    const CellDescription& cell = *cell_results.cell;
    const Results& results = cell_results.results;
    const Description& description = writer.description();
    double vdd = writer.corner().vdd;
    std::size_t slews = description.slews.size(), loads = description.loads.size();
    const std::string input = cell.role("input"), output = cell.role("output");
    auto delay = [&](const std::string& name) {
        return [&, name](std::size_t i, std::size_t j) { return results.at(key_of("delay", i, j, name)); };
    };
    writer.attribute("area", num(cell_results.area));
    writer.leakage({{"!" + input, results.at("leakage_0")}, {input, results.at("leakage_1")}});
    writer.input_pin(input, num(description.slews.back() * ns), results, "input");
    writer.close();
    writer.open("pin (" + output + ")");
    writer.attribute("direction", "output");
    writer.attribute("function", "\"" + input + "\"");
    writer.attribute("max_capacitance", num(description.max_capacitance * pf));
    writer.timing(input, "combinational", "positive_unate");
    writer.table("cell_rise", "delay_template", slews, loads, delay("a_y_rise"), ns);
    writer.table("rise_transition", "delay_template", slews, loads, delay("a_y_rise_slew"), ns);
    writer.table("cell_fall", "delay_template", slews, loads, delay("a_y_fall"), ns);
    writer.table("fall_transition", "delay_template", slews, loads, delay("a_y_fall_slew"), ns);
    writer.close();
    writer.open("internal_power ()");
    writer.attribute("related_pin", "\"" + input + "\"");
    writer.table("rise_power", "energy_template", slews, loads,
                 [&](std::size_t i, std::size_t j) {
                     return results.at(key_of("delay", i, j, "energy_rise")) - description.loads[j] * vdd * vdd;
                 },
                 pj);
    writer.table("fall_power", "energy_template", slews, loads, delay("energy_fall"), pj);
    writer.close();
    writer.close();
}

}  // namespace

std::string liberty_text(const Description& description, const Corner& corner, const std::vector<CellResults>& cells,
                         const std::string& command) {
    Writer writer(description, corner);
    writer.header(description.library + "_" + corner.name, command);
    for (const auto& cell_results : cells) {
        writer.open("cell (" + cell_results.cell->name + ")");
        if (cell_results.cell->kind == Kind::flop)
            write_flop(writer, cell_results);
        else
            write_buffer(writer, cell_results);
        writer.close();
    }
    writer.close();
    return writer.text();
}

// the datasheet's figures: CLK-Q at the clock slew nearest 0.1 ns into the load nearest 30 fF, constraints at the
// sharpest edges
std::string datasheet_text(const Description& description, const Corner& corner, const CellResults& cell_results) {
    const Results& results = cell_results.results;
    std::ostringstream out;
    out << "cell " << cell_results.cell->name << "\ncorner " << corner.name << "\n";
    out << "area_um2 " << num(cell_results.area) << "\n";
    if (cell_results.cell->kind != Kind::flop) return out.str();
    std::size_t slew = 0, load = 0;
    for (std::size_t i = 1; i < description.clock_slews.size(); ++i)
        if (std::abs(description.clock_slews[i] - 0.1e-9) < std::abs(description.clock_slews[slew] - 0.1e-9)) slew = i;
    for (std::size_t j = 1; j < description.loads.size(); ++j)
        if (std::abs(description.loads[j] - 30e-15) < std::abs(description.loads[load] - 30e-15)) load = j;
    double rise = results.at(key_of("delay", slew, load, "clk_q_rise"));
    double fall = results.at(key_of("delay", slew, load, "clk_q_fall"));
    auto at = [&](const std::string& name) { return results.at(key_of("constraint", 0, 0, name)); };
    double setup_rise = at("setup_rise"), setup_fall = at("setup_fall");
    double hold_rise = std::max(at("hold_rise"), at("hold_rise_kept"));
    double hold_fall = std::max(at("hold_fall"), at("hold_fall_kept"));
    double capacitance = (results.at("charge_clock_rise") - results.at("charge_clock_fall")) / 2 / corner.vdd;
    out << "slew_ns " << num(description.clock_slews[slew] * ns) << "\nload_ff " << num(description.loads[load] * 1e15) << "\n";
    out << "clk_q_rise_ps " << num(rise * 1e12) << "\nclk_q_fall_ps " << num(fall * 1e12) << "\n";
    out << "setup_rise_ps " << num(setup_rise * 1e12) << "\nsetup_fall_ps " << num(setup_fall * 1e12) << "\n";
    out << "hold_rise_ps " << num(hold_rise * 1e12) << "\nhold_fall_ps " << num(hold_fall * 1e12) << "\n";
    out << "d_to_q_ps " << num(std::max(setup_rise + rise, setup_fall + fall) * 1e12) << "\n";
    out << "clock_capacitance_ff " << num(capacitance * 1e15) << "\n";
    for (const char* activity : {"0", "half", "1"})
        out << "cycle_energy_" << activity << "_fj " << num(results.at(std::string("cycle_energy_") + activity) * 1e15) << "\n";
    out << "transients " << results.transients << "\n";
    return out.str();
}

}  // namespace rasinel::characterise
