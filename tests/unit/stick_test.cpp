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
