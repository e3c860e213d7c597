#include <doctest/doctest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iterator>

#include "char/char.hpp"
#include "support.hpp"

using namespace rasinel::characterise;

namespace {

std::string parse_failure(const std::string& text) {
    try {
        parse_log(text, "deck.log");
    } catch (const CharError& error) {
        return error.what();
    }
    return "";
}

std::string description_failure(const std::string& name) {
    try {
        read_description(case_path(name));
    } catch (const CharError& error) {
        return error.what();
    }
    return "";
}

// a flop's results with the clear from each state of CLK and D, and settled CLK-Q at one clock slew
Results flop_results(double from_clear_state, double from_other, int transients) {
    Results results;
    results.transients = transients;
    for (const char* output : {"q", "qn"})
        for (const char* side : {"00", "01", "10", "11"})
            results.values[std::string("side_") + side + "_" + output] = std::string(side) == "00" ? from_clear_state : from_other;
    results.values["delay_0_0_clk_q_rise"] = 300e-12;
    results.values["delay_0_0_clk_q_fall"] = 280e-12;
    return results;
}

Description one_clock_slew() {
    Description description;
    description.clock_slews = {20e-12};
    return description;
}

CellDescription flop() {
    CellDescription cell;
    cell.name = "rasinel_test_flop";
    cell.kind = Kind::flop;
    return cell;
}

}  // namespace

TEST_CASE("a deck's log gives its results") {
    Results results = parse_log("r_delay_0_0_clk_q_rise = 3.2e-10\nr_transients = 5\n@done\n", "deck.log");
    CHECK(results.at("delay_0_0_clk_q_rise") == doctest::Approx(3.2e-10));
    CHECK(results.transients == 5);
}

TEST_CASE("a failed measure of a search is no error") {
    std::string text = "Error: measure  c_0  when(WHEN) : out of interval\n meas tran c_0 when v(q)=0.6 rise=1 td=1e-9 failed!\n"
                       "r_constraint_0_0_setup_rise = -4e-11\n@done\n";
    CHECK(parse_log(text, "deck.log").at("constraint_0_0_setup_rise") == doctest::Approx(-4e-11));
}

TEST_CASE("a vector that nutmeg cannot find fails the deck") {
    CHECK(parse_failure("Warning from checkvalid: vector at_0 is not available or has zero length.\n@done\n")
              .find("is not available") != std::string::npos);
}

TEST_CASE("a log that ngspice did not finish, or that holds an error, fails") {
    CHECK(parse_failure("r_x = 1\n").find("stopped before the end") != std::string::npos);
    CHECK(parse_failure("Error: RHS \"m0_a - m0_b\" invalid\n@done\n").find("ngspice says") != std::string::npos);
    CHECK(parse_failure("@error constraint_0_0_setup_rise is still not met\n@done\n").find("still not met") != std::string::npos);
    CHECK(parse_failure("r_x = nan\n@done\n").find("cannot read") != std::string::npos);
    CHECK(parse_failure("Timestep too small\n@done\n").find("ngspice says") != std::string::npos);
}

TEST_CASE("the clear state must be the slowest, within 1 %") {
    Description description = one_clock_slew();
    CellDescription cell = flop();
    CHECK_NOTHROW(check_results(description, cell, flop_results(300e-12, 300e-12 * 1.0099, 100)));
    CHECK_THROWS_AS(check_results(description, cell, flop_results(300e-12, 300e-12 * 1.0101, 100)), CharError);
    CHECK_NOTHROW(check_results(description, cell, flop_results(300e-12 * 1.0101, 300e-12, 100)));
}

TEST_CASE("a run over the transient cap fails") {
    Description description = one_clock_slew();
    CellDescription cell = flop();
    CHECK_NOTHROW(check_results(description, cell, flop_results(300e-12, 290e-12, 300)));
    CHECK_THROWS_AS(check_results(description, cell, flop_results(300e-12, 290e-12, 301)), CharError);
}

TEST_CASE("the description reader names the line at fault") {
    CHECK(description_failure("char_switch.char").empty());
    CHECK(description_failure("char_unknown_key.char").find("char_unknown_key.char:3: unknown keyword") != std::string::npos);
    CHECK(description_failure("char_falling_axis.char").find("char_falling_axis.char:3: slews values must rise") != std::string::npos);
    CHECK(description_failure("absent.char").find("cannot read the description") != std::string::npos);
}

namespace {

// every result that the Liberty writer reads for a flop with one point in each table
Results one_point_flop(double hold_changing, double hold_kept) {
    Results results;
    for (const char* name : {"clk_q_rise", "clk_q_fall", "clk_qn_rise", "clk_qn_fall", "clear_q_fall", "clear_qn_rise"}) {
        results.values[std::string("delay_0_0_") + name] = 300e-12;
        results.values[std::string("delay_0_0_") + name + "_slew"] = 50e-12;
    }
    for (const char* name : {"energy_idle_rise", "energy_idle_fall", "energy_capture_1", "energy_capture_0", "energy_clear"})
        results.values[std::string("delay_0_0_") + name] = 20e-15;
    for (const char* pin : {"clock", "data", "clear"}) {
        results.values[std::string("charge_") + pin + "_rise"] = 3e-15;
        results.values[std::string("charge_") + pin + "_fall"] = -3e-15;
    }
    for (const char* name : {"energy_data_rise", "energy_data_fall", "energy_clear_rise", "energy_clear_fall"}) results.values[name] = 2e-15;
    for (const char* name : {"clock_high", "clock_low", "clear_low"}) results.values[std::string("pulse_0_") + name] = 150e-12;
    for (const char* name : {"setup_rise", "setup_fall", "recovery", "removal"}) results.values[std::string("constraint_0_0_") + name] = 10e-12;
    for (const char* edge : {"rise", "fall"}) {
        results.values[std::string("constraint_0_0_hold_") + edge] = hold_changing;
        results.values[std::string("constraint_0_0_hold_") + edge + "_kept"] = hold_kept;
    }
    for (const char* state : {"0000", "0010", "0011", "0100", "0110", "0111", "1000", "1010", "1011", "1100", "1110", "1111"})
        results.values[std::string("leakage_") + state] = 400e-12;
    return results;
}

// the typical Liberty of a flop with one point in each table
std::string one_point_liberty(double hold_changing, double hold_kept) {
    Description description;
    description.library = "test";
    description.slews = description.clock_slews = description.constraint_slews = {20e-12};
    description.clock_constraint_slews = description.pulse_slews = {20e-12};
    description.loads = {1e-15};
    description.max_capacitance = 1e-15;
    Corner corner;
    corner.name = "typ_1p20V_25C";
    corner.vdd = 1.2;
    CellDescription cell = flop();
    cell.roles = {{"clock", "CLK"}, {"data", "D"}, {"clear", "RESET_B"}, {"output", "Q"}, {"inverted_output", "Q_N"}};
    CellResults cell_results;
    cell_results.cell = &cell;
    cell_results.area = 1;
    cell_results.results = one_point_flop(hold_changing, hold_kept);
    return liberty_text(description, corner, {cell_results}, "a test");
}

// the hold_rising rise_constraint of that Liberty, in ns
double written_hold(double hold_changing, double hold_kept) {
    std::string text = one_point_liberty(hold_changing, hold_kept);
    auto hold = text.find("timing_type : hold_rising;");
    auto values = text.find("values", hold);
    auto quote = text.find('"', values);
    return std::stod(text.substr(quote + 1));
}

}  // namespace

TEST_CASE("the written hold is the larger of Q changing and Q kept, in either order") {
    CHECK(written_hold(160e-12, 120e-12) == doctest::Approx(0.16));
    CHECK(written_hold(120e-12, 160e-12) == doctest::Approx(0.16));
}

namespace {

Description starts_description() {
    Description description;
    description.constraint_slews = {20e-12, 500e-12};
    description.clock_constraint_slews = {20e-12, 350e-12};
    description.pulse_slews = {20e-12, 350e-12};
    return description;
}

CellDescription starts_flop() {
    CellDescription cell = flop();
    cell.roles = {{"clock", "CLK"}, {"data", "D"}, {"clear", "RESET_B"}, {"output", "Q"}, {"inverted_output", "Q_N"}};
    return cell;
}

std::map<std::string, double> starts_of(const std::string& path) {
    return committed_starts(read_liberty(path), path, starts_description(), starts_flop());
}

// a copy of the starts case with one piece of text replaced, in a file of its own
std::string starts_variant(const std::string& name, const std::string& from, const std::string& to) {
    std::ifstream in(case_path("char_starts.lib"));
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    auto at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    std::string path = (std::filesystem::temp_directory_path() / ("rasinel_" + std::to_string(getpid()) + "_" + name)).string();
    std::ofstream(path) << text;
    return path;
}

std::string starts_failure(const std::string& path) {
    try {
        starts_of(path);
    } catch (const CharError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST_CASE("committed starts come from each constraint and pulse table whose axes are the description's") {
    auto starts = starts_of(case_path("char_starts.lib"));
    CHECK(starts.at("constraint_0_0_setup_rise") == doctest::Approx(-0.04e-9));
    CHECK(starts.at("constraint_1_0_setup_rise") == doctest::Approx(0.204e-9));
    CHECK(starts.at("constraint_0_1_setup_rise") == doctest::Approx(-0.154e-9));
    CHECK(starts.at("constraint_0_1_setup_fall") == doctest::Approx(-0.101e-9));
    CHECK(starts.at("constraint_1_1_hold_fall") == doctest::Approx(0.498e-9));
    CHECK(starts.at("constraint_1_0_recovery") == doctest::Approx(0.067e-9));
    CHECK(starts.at("pulse_0_clock_high") == doctest::Approx(0.165e-9));
    CHECK(starts.at("pulse_1_clock_high") == doctest::Approx(0.585333e-9));
    CHECK(starts.at("pulse_0_clock_low") == doctest::Approx(0.051e-9));
    CHECK(starts.count("constraint_0_0_hold_rise") == 0);
    CHECK(starts.count("constraint_0_0_removal") == 0);
    CHECK(starts.count("pulse_0_clear_low") == 0);
    CHECK(starts.size() == 4 * 4 + 4);
}

TEST_CASE("a template whose axis or variables differ from the description's gives no starts") {
    std::string within = starts_variant("within.lib", "index_1 (\"0.02, 0.5\");", "index_1 (\"0.02, 0.5000004\");");
    std::string past = starts_variant("past.lib", "index_1 (\"0.02, 0.5\");", "index_1 (\"0.02, 0.5000006\");");
    std::string swapped = starts_variant("swapped.lib", "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
                                         "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;");
    CHECK(starts_of(within).count("constraint_1_0_setup_rise") == 1);
    CHECK(starts_of(past).count("constraint_1_0_setup_rise") == 0);
    CHECK(starts_of(past).count("pulse_1_clock_high") == 1);
    CHECK(starts_of(swapped).count("constraint_1_0_setup_rise") == 0);
    for (const auto& path : {within, past, swapped}) std::filesystem::remove(path);
}

TEST_CASE("a cell that the committed Liberty does not hold starts from its neighbours") {
    CellDescription other = starts_flop();
    other.name = "rasinel_other_flop";
    std::string path = case_path("char_starts.lib");
    CHECK(committed_starts(read_liberty(path), path, starts_description(), other).empty());
}

TEST_CASE("the Liberty that the characteriser writes reads back as the starts of its searches") {
    Description description;
    description.constraint_slews = description.clock_constraint_slews = description.pulse_slews = {20e-12};
    CellDescription cell = starts_flop();
    std::string path = (std::filesystem::temp_directory_path() / ("rasinel_" + std::to_string(getpid()) + "_written.lib")).string();
    std::ofstream(path) << one_point_liberty(160e-12, 120e-12);
    auto starts = committed_starts(read_liberty(path), path, description, cell);
    std::filesystem::remove(path);
    CHECK(starts.size() == 9);
    CHECK(starts.at("constraint_0_0_setup_rise") == doctest::Approx(10e-12));
    CHECK(starts.at("constraint_0_0_hold_fall") == doctest::Approx(160e-12));
    CHECK(starts.at("pulse_0_clear_low") == doctest::Approx(150e-12));
}

TEST_CASE("a committed Liberty that cannot be read fails with its file and line") {
    CHECK(starts_failure(case_path("absent.lib")).find("cannot read the Liberty") != std::string::npos);
    std::string garbled = starts_variant("garbled.lib", "timing_type : setup_rising;", "timing_type : setup_rising");
    CHECK(starts_failure(garbled).find("garbled.lib:42: expected ';'") != std::string::npos);
    std::string short_row = starts_variant("short.lib", "\"0.154, 0.041\"", "\"0.154\"");
    CHECK(starts_failure(short_row).find("short.lib:48: a row of fall_constraint has 1 values") != std::string::npos);
    std::string word = starts_variant("word.lib", "\"0.204, 0.048\"", "\"0.204, 48p\"");
    CHECK(starts_failure(word).find("word.lib:42: '48p' is not a number") != std::string::npos);
    std::string unit = starts_variant("unit.lib", "time_unit : \"1ns\";", "time_unit : \"1ps\";");
    CHECK(starts_failure(unit).find("the time unit is not 1ns") != std::string::npos);
    std::string cut = starts_variant("cut.lib", "  }\n}\n", "");
    CHECK(starts_failure(cut).find("cut.lib:21: group cell is not closed") != std::string::npos);
    for (const auto& path : {garbled, short_row, word, unit, cut}) std::filesystem::remove(path);
}
