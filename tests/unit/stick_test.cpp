#include <doctest/doctest.h>

#include "stick/stick.hpp"
#include "support.hpp"

using namespace rasinel;

namespace {

std::string failure(const std::string& name) {
    try {
        read_stick(case_path(name), kit_tech().grid());
    } catch (const StickError& error) {
        return error.what();
    }
    return "";
}

bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

}  // namespace

TEST_CASE("a well-formed stick reads") {
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech().grid());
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
    CHECK_THROWS_WITH(parse_stick(text, "cut.stick", 5), "cut.stick:4: missing end (truncated file?)");
}

TEST_CASE("values just on and just off the grid") {
    std::string head = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n";
    std::string tail = "column MP1 -\nend\n";
    CHECK_NOTHROW(parse_stick(head + "device MP1 pmos gate=A source=VDD drain=Y w=0.745 l=0.13\n" + tail, "on.stick", 5));
    CHECK_THROWS_WITH(parse_stick(head + "device MP1 pmos gate=A source=VDD drain=Y w=0.7451 l=0.13\n" + tail, "off.stick", 5),
                      "off.stick:5: w = 0.7451 is off the 5 nm grid");
}

TEST_CASE("a self net that is not its own mirror image fails naming it") {
    CHECK(starts_with(failure("self_not_mirrored.stick"),
                      case_path("self_not_mirrored.stick") + ":8: self net DIODE is not its own mirror image"));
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
    CHECK_NOTHROW(parse_stick(text, "load.stick", 5));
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
    Stick stick = parse_stick(columns(column_limit), "limit.stick", 5);
    CHECK(stick.columns.size() == column_limit);
    std::size_t line = 4 + (column_limit + 1) + (column_limit + 1);
    CHECK_THROWS_WITH(parse_stick(columns(column_limit + 1), "over.stick", 5),
                      ("over.stick:" + std::to_string(line) + ": column 201 is over the limit of 200 columns").c_str());
}

TEST_CASE("names are ASCII letters, digits and underscores after a letter") {
    CHECK_NOTHROW(parse_stick(inverter("cell_2", "VSS"), "good.stick", 5));
    CHECK_THROWS_WITH(parse_stick(inverter("2cell", "VSS"), "digit.stick", 5),
                      "digit.stick:1: cell name 2cell is not letters, digits and underscores after a letter");
    CHECK_THROWS_WITH(parse_stick(inverter("cell-2", "VSS"), "dash.stick", 5),
                      "dash.stick:1: cell name cell-2 is not letters, digits and underscores after a letter");
    CHECK_THROWS_WITH(parse_stick(inverter("c", "N\xe9"), "byte.stick", 5),
                      "byte.stick:6: net name N\\xe9 is not letters, digits and underscores after a letter");
}

TEST_CASE("a pin that no device uses fails at its pin line") {
    std::string text = inverter("c", "VSS");
    text.replace(text.find("ports A Y"), 9, "ports A B Y");
    text.replace(text.find("pin Y"), 0, "pin B left input\n");
    CHECK_THROWS_WITH(parse_stick(text, "unused.stick", 5), "unused.stick:4: pin B is used by no device");
}

TEST_CASE("a width that is no finite number is reported as such") {
    std::string text = inverter("c", "VSS");
    for (const char* value : {"inf", "nan", "-inf"}) {
        std::string bad = text;
        bad.replace(bad.find("w=0.50"), 6, std::string("w=") + value);
        CHECK_THROWS_WITH(parse_stick(bad, "w.stick", 5), (std::string("w.stick:6: w = ") + value + " is not a finite number").c_str());
    }
}
