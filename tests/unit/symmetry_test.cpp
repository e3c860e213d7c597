#include <doctest/doctest.h>

#include "support.hpp"
#include "symmetry/symmetry.hpp"

using namespace rasinel;

namespace {

// the pairs of symmetry_pair.stick mirror about x = 0.765 um
constexpr Coord axis2 = 1530;

Rect mirrored(const Rect& r) { return {axis2 - r.x1, r.y0, axis2 - r.x0, r.y1}; }

RouteShapes mirrored_pairs() {
    Rect input{60, 1365, 600, 1575}, output{160, 950, 360, 2050}, via{165, 955, 355, 1145};
    RouteShapes shapes;
    shapes["INP"]["Metal1.drawing"] = {input};
    shapes["INN"]["Metal1.drawing"] = {mirrored(input)};
    shapes["OUTN"]["Metal2.drawing"] = {output};
    shapes["OUTN"]["Via1.drawing"] = {via};
    shapes["OUTP"]["Metal2.drawing"] = {mirrored(output)};
    shapes["OUTP"]["Via1.drawing"] = {mirrored(via)};
    return shapes;
}

const Stick& pair_stick() {
    static Stick stick = read_stick(case_path("symmetry_pair.stick"), kit_tech());
    return stick;
}

std::string failure(const std::string& text) {
    try {
        parse_route_report(text, "cell.txt");
    } catch (const SymmetryError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST_CASE("a shape mirrored onto its partner differs by nothing") {
    Rect left{60, 1365, 600, 1575};
    CHECK(mirrored_difference({left}, {mirrored(left)}, axis2) == 0);
    CHECK(mirrored_difference({left}, {left}, axis2) == 2 * left.area());
}

TEST_CASE("a partner 5 nm wider differs by one 5 nm strip") {
    Rect left{160, 950, 360, 2050};
    Rect wider = mirrored(left);
    wider.x1 += 5;
    CHECK(mirrored_difference({left}, {wider}, axis2) == 5 * 1100);
    CHECK(mirrored_difference({left}, {}, axis2) == left.area());
}

TEST_CASE("the axis lies between the placed gates of the mirrored columns") {
    CHECK(doubled_axis(pair_stick(), kit_tech()) == axis2);

    // breaks left and right of the axis move the middle columns to slots 2 and 3
    std::string text =
        "cell c\nports A B Y Z VDD VSS\npin A left input\npin B right input\npin Y left output\npin Z right output\n"
        "net P free\nnet Q free\naxis 1.5\n"
        "device M1 nmos gate=A source=VSS drain=Y w=0.5 l=0.13\n"
        "device M2 nmos gate=A source=P drain=Q w=0.5 l=0.13\n"
        "device M3 nmos gate=B source=Q drain=P w=0.5 l=0.13\n"
        "device M4 nmos gate=B source=VSS drain=Z w=0.5 l=0.13\n"
        "column - M1\ncolumn - M2\ncolumn - M3\ncolumn - M4\nend\n";
    CHECK(doubled_axis(parse_stick(text, "breaks.stick", kit_tech()), kit_tech()) == 510 * 3 + 510 * 4);
}

TEST_CASE("a stick without an axis has nothing to check") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    CHECK_THROWS_WITH(doubled_axis(stick, kit_tech()), (case_path("buffer.stick") + ":1: no mirror axis and no pair nets").c_str());
}

TEST_CASE("mirrored pairs pass") {
    auto pairs = pair_differences(pair_stick(), mirrored_pairs(), axis2, "cell.txt");
    REQUIRE(pairs.size() == 2);
    CHECK(pairs[0].net == "INN");
    CHECK(pairs[0].partner == "INP");
    CHECK(pairs[0].area == 0);
    CHECK(pairs[1].area == 0);
}

TEST_CASE("shapes of free nets are not compared") {
    RouteShapes shapes = mirrored_pairs();
    shapes["TAIL"]["Metal1.drawing"] = {{620, 525, 910, 735}};
    CHECK(worst_pair(pair_differences(pair_stick(), shapes, axis2, "cell.txt")).area == 0);
}

TEST_CASE("the worst pair is found whether it comes first or second") {
    RouteShapes first = mirrored_pairs();
    first["INN"]["Metal1.drawing"][0].x1 += 50;
    first["OUTP"]["Metal2.drawing"][0].x1 += 5;
    auto pairs = pair_differences(pair_stick(), first, axis2, "cell.txt");
    CHECK(worst_pair(pairs).net == "INN");
    CHECK(worst_pair(pairs).area == 50 * 210);

    RouteShapes second = mirrored_pairs();
    second["INN"]["Metal1.drawing"][0].x1 += 10;
    second["OUTP"]["Metal2.drawing"][0].x1 += 5;
    pairs = pair_differences(pair_stick(), second, axis2, "cell.txt");
    CHECK(worst_pair(pairs).net == "OUTN");
    CHECK(worst_pair(pairs).area == 5 * 1100);
    CHECK(pairs[1].layers.at("Metal2.drawing") == 5 * 1100);
    CHECK(pairs[1].layers.at("Via1.drawing") == 0);
}

TEST_CASE("a pair net missing from the report fails at its stick line") {
    RouteShapes shapes = mirrored_pairs();
    shapes.erase("OUTP");
    CHECK_THROWS_WITH(pair_differences(pair_stick(), shapes, axis2, "cell.txt"),
                      (case_path("symmetry_pair.stick") + ":10: pair net OUTP has no shapes in cell.txt").c_str());
}

TEST_CASE("a stick with an axis but no pair nets fails") {
    std::string text = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\naxis 0.5\n"
                       "device M1 nmos gate=A source=VSS drain=Y w=0.5 l=0.13\n"
                       "device M2 nmos gate=A source=VSS drain=Y w=0.5 l=0.13\ncolumn - M1\ncolumn - M2\nend\n";
    CHECK_THROWS_WITH(pair_differences(parse_stick(text, "plain.stick", kit_tech()), {}, 1530, "cell.txt"),
                      "plain.stick:1: no pair nets");
}

TEST_CASE("a route report reads by net and layer") {
    RouteShapes shapes = parse_route_report("metal2_area_um2 0.44\nfree_metal2_tracks 0 of 4\n"
                                            "access INP 0.06 1.365 0.6 1.575\n"
                                            "INP Metal1.drawing 0.06 1.365 0.6 1.575\nINP Metal2.drawing 0.16 0.95 0.36 2.05\n",
                                            "cell.txt");
    REQUIRE(shapes.size() == 1);
    CHECK(shapes["INP"]["Metal1.drawing"] == std::vector<Rect>{{60, 1365, 600, 1575}});
    CHECK(shapes["INP"]["Metal2.drawing"] == std::vector<Rect>{{160, 950, 360, 2050}});
}

TEST_CASE("garbled report lines fail with the file and line") {
    std::string head = "metal2_area_um2 0.44\n";
    CHECK(failure(head + "INP Metal1.drawing 0.06 1.365 0.6\n") ==
          "cell.txt:2: expected NET LAYER x0 y0 x1 y1, found 'INP Metal1.drawing 0.06 1.365 0.6'");
    CHECK(failure(head + "INP Metal1.drawing 0.06 1.365 0.6x 1.575\n") == "cell.txt:2: coordinate 0.6x is not a number");
    CHECK(failure(head + "INP Metal1.drawing 0.06 1.365 nan 1.575\n") == "cell.txt:2: coordinate nan is not a number");
    CHECK(failure(head + "INP Metal1.drawing 0.0605 1.365 0.6 1.575\n") ==
          "cell.txt:2: coordinate 0.0605 is not a whole number of nanometres");
    CHECK(failure(head + "INP Metal1.drawing 0.6 1.365 0.06 1.575\n") == "cell.txt:2: the rectangle has no area");
    CHECK(failure("metal2_area_um2 lots\n") == "cell.txt:1: cannot read the Metal2 area lots");
    CHECK(failure(head + "\nINP Metal1.drawing 0.06 1.365 0.6 1.575\n") == "cell.txt:2: empty line");
}

TEST_CASE("a missing report names its file") {
    CHECK_THROWS_WITH(read_route_report(case_path("symmetry_absent.txt")),
                      (case_path("symmetry_absent.txt") + ":0: cannot read the file").c_str());
}

TEST_CASE("areas print exactly in square microns") {
    CHECK(square_microns(0) == "0");
    CHECK(square_microns(25) == "0.000025");
    CHECK(square_microns(5500) == "0.0055");
    CHECK(square_microns(1000000) == "1");
    CHECK(square_microns(1234567) == "1.234567");
}

TEST_CASE("the pair nets are nets of the cell's subcircuit, whatever their case") {
    std::string netlist = "* extracted\n.subckt rasinel_case_symmetry_pair INP INN OUTP VDD VSS\n"
                          "X0 outn INP tail VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n";
    CHECK_NOTHROW(check_pair_nets(pair_stick(), netlist, "cell.spice"));

    // OUTN only in another subcircuit, or only in a comment, is missing
    std::string other = ".subckt rasinel_case_symmetry_pair INP INN OUTP VDD VSS\n* outn\n.ends\n"
                        ".subckt elsewhere OUTN\n.ends\n";
    CHECK_THROWS_WITH(check_pair_nets(pair_stick(), other, "cell.spice"),
                      (case_path("symmetry_pair.stick") + ":11: pair net OUTN is not a net of cell.spice").c_str());
}

TEST_CASE("a netlist without the cell's subcircuit, or one that cannot be read, fails") {
    CHECK_THROWS_WITH(check_pair_nets(pair_stick(), ".subckt rasinel_cmlbias NBIAS VDD VSS\n.ends\n", "bias.spice"),
                      "bias.spice:0: no subcircuit rasinel_case_symmetry_pair");
    CHECK_THROWS_WITH(read_pair_nets(pair_stick(), case_path("absent.spice")),
                      (case_path("absent.spice") + ":0: cannot read the file").c_str());
}
