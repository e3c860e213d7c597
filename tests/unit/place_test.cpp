#include <doctest/doctest.h>

#include <algorithm>

#include "place/place.hpp"
#include "support.hpp"

using namespace rasinel;

TEST_CASE("the contacted gate pitch follows from the rule values") {
    CHECK(kit_tech().gate_pitch() == 510);
    CHECK(kit_tech().layer("Metal1.pin").layer == 8);
    CHECK(kit_tech().layer("Metal1.pin").datatype == 2);
}

TEST_CASE("the row template follows from the rule values") {
    RowTemplate row;
    row.derive(kit_tech());
    CHECK(row.nmos_bottom == 480);
    CHECK(row.pmos_top == 3300);
    CHECK(row.nmos_max_width == 770);
    CHECK(row.pmos_max_width == 1130);
    CHECK(row.tracks == std::vector<Coord>{630, 1050, 1470, 1950, 2370, 2790, 3210});
}

TEST_CASE("columns sit on the contacted pitch and a break costs one column") {
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech().grid());
    Placement shared = place(stick, kit_tech());
    CHECK(shared.slots == 2);
    CHECK(shared.width % 480 == 0);

    // the second inverter's source is no longer VDD or VSS, so its diffusion cannot be shared
    std::string text =
        "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\nnet AN free\nnet P free\nnet N free\n"
        "device MP1 pmos gate=A source=VDD drain=AN w=0.74 l=0.13\ndevice MN1 nmos gate=A source=VSS drain=AN w=0.50 l=0.13\n"
        "device MP2 pmos gate=AN source=P drain=Y w=0.74 l=0.13\ndevice MN2 nmos gate=AN source=N drain=Y w=0.50 l=0.13\n"
        "column MP1 MN1\ncolumn MP2 MN2\nend\n";
    Placement broken = place(parse_stick(text, "break.stick", 5), kit_tech());
    CHECK(broken.slots == 3);
    std::vector<int> slots;
    for (const auto& d : broken.devices) slots.push_back(d.slot);
    std::sort(slots.begin(), slots.end());
    CHECK(slots == std::vector<int>{0, 0, 2, 2});
}

TEST_CASE("a device wider than its row fails") {
    std::string text = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n"
                       "device MN1 nmos gate=A source=VSS drain=Y w=0.775 l=0.13\ncolumn - MN1\nend\n";
    CHECK_THROWS_AS(place(parse_stick(text, "wide.stick", 5), kit_tech()), PlaceError);
    std::string fits = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n"
                       "device MN1 nmos gate=A source=VSS drain=Y w=0.77 l=0.13\ncolumn - MN1\nend\n";
    CHECK_NOTHROW(place(parse_stick(fits, "fits.stick", 5), kit_tech()));
}

TEST_CASE("a pair net is refused until mirrored routing exists") {
    std::string text =
        "cell c\nports INP INN OUTP OUTN VDD VSS\npin INP left input\npin INN right input\npin OUTP left output\n"
        "pin OUTN right output\nnet TAIL free\nnet OUTP pair OUTN\nnet OUTN pair OUTP\naxis 0.5\n"
        "device MN1 nmos gate=INP source=TAIL drain=OUTN w=0.50 l=0.13\n"
        "device MN2 nmos gate=INN source=TAIL drain=OUTP w=0.50 l=0.13\n"
        "column - MN1\ncolumn - MN2\nend\n";
    Stick stick = parse_stick(text, "pair.stick", 5);
    CHECK_THROWS_WITH(place(stick, kit_tech()), "pair.stick:9: net OUTN is a pair or self net, and mirrored routing is not built yet");
}
