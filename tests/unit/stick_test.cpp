#include <doctest/doctest.h>

#include "stick/stick.hpp"
#include "support.hpp"

using namespace rasinel;

namespace {

std::string failure(const std::string& name) {
    try {
        read_stick(case_path(name), kit_tech());
    } catch (const StickError& error) {
        return error.what();
    }
    return "";
}

bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

}  // namespace

TEST_CASE("a well-formed stick reads") {
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech());
    CHECK(stick.cell == "rasinel_test_buf");
    CHECK(stick.columns.size() == 2);
    CHECK(stick.device("MP2").width == 1120);
    CHECK(stick.pin_directions.at("Y") == "output");
}

TEST_CASE("garbled sticks fail with their file and line") {
    CHECK(starts_with(failure("unknown_net.stick"), case_path("unknown_net.stick") + ":6: unknown net YY"));
    CHECK(starts_with(failure("missing_width.stick"), case_path("missing_width.stick") + ":6: device MN1 has no w"));
    CHECK(starts_with(failure("off_grid.stick"), case_path("off_grid.stick") + ":5: w = 0.742 is off"));
    CHECK(starts_with(failure("truncated.stick"), case_path("truncated.stick") + ":6:"));
    CHECK(starts_with(failure("unknown_keyword.stick"), case_path("unknown_keyword.stick") + ":7: unknown keyword colum"));
    CHECK(starts_with(failure("unknown_device.stick"), case_path("unknown_device.stick") + ":7: unknown device MN2"));
}

TEST_CASE("a file cut after a whole line still fails") {
    std::string text = "cell c\nports A VDD VSS\npin A left input\n";
    CHECK_THROWS_WITH(parse_stick(text, "cut.stick", kit_tech()), "cut.stick:4: missing end (truncated file?)");
}

TEST_CASE("values just on and just off the grid") {
    std::string head = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n";
    std::string tail = "column MP1 -\nend\n";
    CHECK_NOTHROW(parse_stick(head + "device MP1 pmos gate=A source=VDD drain=Y w=0.745 l=0.13\n" + tail, "on.stick", kit_tech()));
    CHECK_THROWS_WITH(parse_stick(head + "device MP1 pmos gate=A source=VDD drain=Y w=0.7451 l=0.13\n" + tail, "off.stick", kit_tech()),
                      "off.stick:5: w = 0.7451 is off the 5 nm grid");
}

TEST_CASE("a self net that is not its own mirror image fails naming it") {
    CHECK(starts_with(failure("self_not_mirrored.stick"),
                      case_path("self_not_mirrored.stick") + ":8: self net DIODE is not its own mirror image"));
}

TEST_CASE("the mirror-load test cell with its diode node declared self fails naming it") {
    CHECK_NOTHROW(read_stick(case_path("mirror_load.stick"), kit_tech()));
    CHECK(starts_with(failure("mirror_load_self.stick"),
                      case_path("mirror_load_self.stick") + ":11: self net DIODE is not its own mirror image"));
}

TEST_CASE("a mirror-load diode node declared free reads") {
    std::string text =
        "cell c\nports INP INN OUTN VDD VSS\npin INP left input\npin INN right input\npin OUTN right output\n"
        "net TAIL self\nnet DIODE free\naxis 1.5\n"
        "device MP1 pmos gate=DIODE source=VDD drain=DIODE w=0.74 l=0.13\n"
        "device MP2 pmos gate=DIODE source=VDD drain=OUTN w=0.74 l=0.13\n"
        "device MN1 nmos gate=INP source=TAIL drain=DIODE w=0.50 l=0.13\n"
        "device MN2 nmos gate=INN source=TAIL drain=OUTN w=0.50 l=0.13\n"
        "column MP1 MN1\ncolumn - -\ncolumn - -\ncolumn MP2 MN2\nend\n";
    CHECK_NOTHROW(parse_stick(text, "load.stick", kit_tech()));
}

namespace {

std::string columns(std::size_t count) {
    std::string text = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n";
    for (std::size_t k = 0; k < count; ++k)
        text += "device MP" + std::to_string(k) + " pmos gate=A source=VDD drain=Y w=0.74 l=0.13\n";
    for (std::size_t k = 0; k < count; ++k) text += "column MP" + std::to_string(k) + " -\n";
    return text + "end\n";
}

std::string inverter(const std::string& cell, const std::string& source) {
    return "cell " + cell + "\nports A Y VDD VSS\npin A left input\npin Y right output\n"
           "device MP1 pmos gate=A source=VDD drain=Y w=0.74 l=0.13\n"
           "device MN1 nmos gate=A source=" + source + " drain=Y w=0.50 l=0.13\ncolumn MP1 MN1\nend\n";
}

}  // namespace

TEST_CASE("a stick at the column limit reads, one column more fails at that column") {
    Stick stick = parse_stick(columns(column_limit), "limit.stick", kit_tech());
    CHECK(stick.columns.size() == column_limit);
    std::size_t line = 4 + (column_limit + 1) + (column_limit + 1);
    CHECK_THROWS_WITH(parse_stick(columns(column_limit + 1), "over.stick", kit_tech()),
                      ("over.stick:" + std::to_string(line) + ": column 201 is over the limit of 200 columns").c_str());
}

TEST_CASE("names are ASCII letters, digits and underscores after a letter") {
    CHECK_NOTHROW(parse_stick(inverter("cell_2", "VSS"), "good.stick", kit_tech()));
    CHECK_THROWS_WITH(parse_stick(inverter("2cell", "VSS"), "digit.stick", kit_tech()),
                      "digit.stick:1: cell name 2cell is not letters, digits and underscores after a letter");
    CHECK_THROWS_WITH(parse_stick(inverter("cell-2", "VSS"), "dash.stick", kit_tech()),
                      "dash.stick:1: cell name cell-2 is not letters, digits and underscores after a letter");
    CHECK_THROWS_WITH(parse_stick(inverter("c", "N\xe9"), "byte.stick", kit_tech()),
                      "byte.stick:6: net name N\\xe9 is not letters, digits and underscores after a letter");
}

TEST_CASE("a pin that no device uses fails at its pin line") {
    std::string text = inverter("c", "VSS");
    text.replace(text.find("ports A Y"), 9, "ports A B Y");
    text.replace(text.find("pin Y"), 0, "pin B left input\n");
    CHECK_THROWS_WITH(parse_stick(text, "unused.stick", kit_tech()), "unused.stick:4: pin B is used by no device");
}

TEST_CASE("a width that is no finite number is reported as such") {
    std::string text = inverter("c", "VSS");
    for (const char* value : {"inf", "nan", "-inf"}) {
        std::string bad = text;
        bad.replace(bad.find("w=0.50"), 6, std::string("w=") + value);
        CHECK_THROWS_WITH(parse_stick(bad, "w.stick", kit_tech()), (std::string("w.stick:6: w = ") + value + " is not a finite number").c_str());
    }
}

TEST_CASE("a resistor entry reads back its nets, unit bar and counts") {
    Stick stick = read_stick(case_path("resistor_divider.stick"), kit_tech());
    REQUIRE(stick.resistors.size() == 2);
    const Resistor& top = stick.resistors.at("RTOP");
    CHECK(top.plus == "VDD");
    CHECK(top.minus == "MID");
    CHECK(top.width == 500);
    CHECK(top.length == 1500);
    CHECK(top.series == 2);
    CHECK(top.parallel == 1);
    CHECK(top.line == 7);
    CHECK(stick.resistors.at("RBOTTOM").bars() == 1);
}

TEST_CASE("garbled resistor entries fail with their file and line") {
    CHECK(starts_with(failure("resistor_missing_length.stick"),
                      case_path("resistor_missing_length.stick") + ":7: resistor RBOTTOM has no l"));
    CHECK(starts_with(failure("resistor_off_grid.stick"), case_path("resistor_off_grid.stick") + ":7: w = 0.502 is off the 5 nm grid"));
    CHECK(starts_with(failure("resistor_narrow.stick"),
                      case_path("resistor_narrow.stick") + ":7: w = 0.45 um is below the rppd minimum width of 0.5 um"));
    CHECK(starts_with(failure("resistor_zero_series.stick"),
                      case_path("resistor_zero_series.stick") + ":7: series = 0 must be at least 1"));
    CHECK(starts_with(failure("resistor_unknown_net.stick"),
                      case_path("resistor_unknown_net.stick") + ":7: unknown net VSSS on resistor RBOTTOM"));
}

namespace {

std::string divider(const std::string& entry) {
    return "cell c\nports Y VDD VSS\npin Y right output\nnet MID free\n"
           "device MN1 nmos gate=MID source=VSS drain=Y w=0.50 l=0.13\n"
           "resistor RTOP rppd plus=VDD minus=MID w=0.5 l=1.5 series=2 parallel=1\n" +
           entry + "\ncolumn - MN1\nend\n";
}

}  // namespace

TEST_CASE("a resistor entry fails on the faults that device entries fail on") {
    std::string good = "resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1";
    CHECK_NOTHROW(parse_stick(divider(good), "r.stick", kit_tech()));
    auto fails = [&](const std::string& entry, const std::string& message) {
        CHECK_THROWS_WITH(parse_stick(divider(entry), "r.stick", kit_tech()), ("r.stick:7: " + message).c_str());
    };
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1 w=0.6", "field w given twice");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=one parallel=1", "value of series is not a whole number: one");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1.5",
          "value of parallel is not a whole number: 1.5");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=0", "parallel = 0 must be at least 1");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=-2 parallel=1", "series = -2 must be at least 1");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=201 parallel=1", "series = 201 is over the limit of 200 bars");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=20 parallel=11",
          "resistor RBOTTOM has 220 bars, over the limit of 200");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=199 parallel=1",
          "resistor RBOTTOM takes the cell over the limit of 200 bars");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=0.45 series=1 parallel=1",
          "l = 0.45 um is below the rppd minimum length of 0.5 um");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=nan l=1.5 series=1 parallel=1", "w = nan is not a finite number");
    fails("resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1 bend=0", "unknown resistor field bend");
    fails("resistor RBOTTOM rhigh plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1", "unknown resistor type rhigh");
    fails("resistor RBOTTOM rppd plus=MID minus=MID w=0.5 l=1.5 series=1 parallel=1", "resistor RBOTTOM has both ends on MID");
    fails("resistor MN1 rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1", "device MN1 defined twice");
    fails("resistor RBOTTOM rppd plus=MID minus=V-S w=0.5 l=1.5 series=1 parallel=1",
          "net name V-S is not letters, digits and underscores after a letter");
}

namespace {

std::string tail(const std::string& head, const std::string& devices = "", const std::string& columns = "column - MT\n") {
    return "cell c\n" + head + "pin Y right output\n" + devices + "device MT nmos gate=NBIAS source=VSS drain=Y w=0.50 l=0.13\n" +
           columns + "end\n";
}

}  // namespace

TEST_CASE("a differential stick names its template and its bias net") {
    Stick stick = read_stick(case_path("differential_pair.stick"), kit_tech());
    CHECK(stick.cell_template == CellTemplate::differential);
    CHECK(stick.bias == "NBIAS");
    CHECK(stick.bias_direction == "input");
    CHECK_FALSE(stick.pin_directions.count("NBIAS"));

    Stick driver = parse_stick(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS output\n"), "d.stick", kit_tech());
    CHECK(driver.bias_direction == "output");
    CHECK(read_stick(case_path("buffer.stick"), kit_tech()).cell_template == CellTemplate::row);
}

TEST_CASE("template and bias errors name their file and line") {
    CHECK(starts_with(failure("differential_unknown_template.stick"),
                      case_path("differential_unknown_template.stick") + ":3: unknown template diff"));
    CHECK(starts_with(failure("differential_bias_not_port.stick"),
                      case_path("differential_bias_not_port.stick") + ":8: bias net NBIAS is not a port"));
    CHECK(starts_with(failure("differential_bias_in_row.stick"),
                      case_path("differential_bias_in_row.stick") + ":4: bias net NBIAS in a row cell"));

    auto fails = [](const std::string& text, const std::string& message) {
        CHECK_THROWS_WITH(parse_stick(text, "b.stick", kit_tech()), ("b.stick:" + message).c_str());
    };
    fails(tail("template row\nports NBIAS Y VDD VSS\nbias NBIAS\n"),
          "4: bias net NBIAS in a row cell; a bias line needs template differential");
    fails(tail("template differential\ntemplate row\nports NBIAS Y VDD VSS\nbias NBIAS\n"), "3: template given twice, first at line 2");
    fails(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS\nbias NBIAS\n"), "5: bias given twice, first at line 4");
    fails(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS sideways\n"), "4: bias direction must be input or output");
    fails(tail("template differential\nports NBIAS Y VDD VSS\npin NBIAS left input\nbias VSS\n"), "5: bias net VSS is a supply");
    fails(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS\npin NBIAS left input\n"),
          "5: pin NBIAS is the bias net, whose pin is its Metal3 track and whose direction is on the bias line");
    fails(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS\n",
               "device MP pmos gate=NBIAS source=VDD drain=Y w=0.74 l=0.13\n", "column MP -\ncolumn - MT\n"),
          "6: bias net NBIAS on the gate of PMOS MP; bias stacks reach NMOS gates only");
    fails(tail("template differential\nports NBIAS Y VDD VSS\nbias NBIAS\n",
               "device MP pmos gate=Y source=VDD drain=Y w=0.74 l=0.13\n", "column MP MT\n"),
          "8: column of bias device MT holds PMOS MP, whose gate contact leaves no room for the bias stack");
}

TEST_CASE("a declaration given twice fails at its second line, naming the first") {
    CHECK(starts_with(failure("cell_twice.stick"), case_path("cell_twice.stick") + ":3: cell given twice, first at line 2"));
    CHECK(starts_with(failure("ports_twice.stick"), case_path("ports_twice.stick") + ":4: ports given twice, first at line 3"));
    CHECK(starts_with(failure("port_twice.stick"), case_path("port_twice.stick") + ":3: port A listed twice"));
    CHECK(starts_with(failure("pin_twice.stick"), case_path("pin_twice.stick") + ":6: pin A given twice, first at line 4"));
    CHECK(starts_with(failure("supply_twice.stick"), case_path("supply_twice.stick") + ":5: supply given twice, first at line 4"));
    CHECK(starts_with(failure("axis_twice.stick"), case_path("axis_twice.stick") + ":9: axis given twice, first at line 8"));
}

TEST_CASE("both supplies are ports, and they are two nets") {
    CHECK(starts_with(failure("ports_without_supplies.stick"),
                      case_path("ports_without_supplies.stick") + ":3: the ports leave out the supply VDD"));
    CHECK(starts_with(failure("supply_same.stick"), case_path("supply_same.stick") + ":4: supply names VDD as both power and ground"));
    std::string text = inverter("c", "VSS");
    text.replace(text.find("ports A Y VDD VSS"), 17, "ports A Y VDD");
    CHECK_THROWS_WITH(parse_stick(text, "g.stick", kit_tech()), "g.stick:2: the ports leave out the supply VSS");
}

TEST_CASE("the axis is a finite number within the column limit") {
    CHECK(starts_with(failure("axis_nan.stick"), case_path("axis_nan.stick") + ":8: axis = nan is not a finite number"));
    CHECK(starts_with(failure("axis_trailing.stick"), case_path("axis_trailing.stick") + ":8: value of axis is not a number: 1abc"));
    auto axis = [](const std::string& value) {
        std::string text = inverter("c", "VSS");
        return text.replace(text.find("column"), 0, "axis " + value + "\n");
    };
    CHECK_NOTHROW(parse_stick(axis("0"), "a.stick", kit_tech()));
    CHECK_THROWS_WITH(parse_stick(axis("inf"), "a.stick", kit_tech()), "a.stick:7: axis = inf is not a finite number");
    CHECK_THROWS_WITH(parse_stick(axis("1e300"), "a.stick", kit_tech()), "a.stick:7: axis = 1e300 lies outside the column limit of 200");
    CHECK_THROWS_WITH(parse_stick(axis("-0.5"), "a.stick", kit_tech()), "a.stick:7: axis = -0.5 lies outside the column limit of 200");
}

TEST_CASE("an entry that names something unknown fails at its own line") {
    CHECK(starts_with(failure("pin_not_port.stick"), case_path("pin_not_port.stick") + ":6: pin B is not a port"));
    CHECK(starts_with(failure("order_unknown_net.stick"), case_path("order_unknown_net.stick") + ":8: unknown net YY in order"));
}

TEST_CASE("a byte order mark and a folder are refused by name") {
    CHECK(starts_with(failure("byte_order_mark.stick"),
                      case_path("byte_order_mark.stick") + ":1: the file starts with a UTF-8 byte order mark"));
    CHECK_THROWS_WITH(read_stick(CASES_DIR, kit_tech()), (std::string(CASES_DIR) + ":0: is a folder, not a stick").c_str());
}

TEST_CASE("a name at the length limit reads, one character more fails") {
    Stick stick = read_stick(case_path("cell_name_255.stick"), kit_tech());
    CHECK(stick.cell.size() == name_limit);
    CHECK(starts_with(failure("cell_name_256.stick"),
                      case_path("cell_name_256.stick") + ":2: cell name of 256 characters is over the limit of 255"));
    std::string net(name_limit + 1, 'N');
    CHECK_THROWS_WITH(parse_stick(inverter("c", net), "n.stick", kit_tech()),
                      "n.stick:6: net name of 256 characters is over the limit of 255");
}
