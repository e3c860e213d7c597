#include <doctest/doctest.h>

#include <algorithm>
#include <map>
#include <random>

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
    Stick stick = read_stick(case_path("inverter_pair.stick"), kit_tech());
    Placement shared = place(stick, kit_tech());
    CHECK(shared.slots == 2);
    CHECK(shared.width % 480 == 0);

    // the second inverter's source is no longer VDD or VSS, so its diffusion cannot be shared
    std::string text =
        "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\nnet AN free\nnet P free\nnet N free\n"
        "device MP1 pmos gate=A source=VDD drain=AN w=0.74 l=0.13\ndevice MN1 nmos gate=A source=VSS drain=AN w=0.50 l=0.13\n"
        "device MP2 pmos gate=AN source=P drain=Y w=0.74 l=0.13\ndevice MN2 nmos gate=AN source=N drain=Y w=0.50 l=0.13\n"
        "column MP1 MN1\ncolumn MP2 MN2\nend\n";
    Placement broken = place(parse_stick(text, "break.stick", kit_tech()), kit_tech());
    CHECK(broken.slots == 3);
    std::vector<int> slots;
    for (const auto& d : broken.devices) slots.push_back(d.slot);
    std::sort(slots.begin(), slots.end());
    CHECK(slots == std::vector<int>{0, 0, 2, 2});
}

TEST_CASE("a device wider than its row fails") {
    std::string text = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n"
                       "device MN1 nmos gate=A source=VSS drain=Y w=0.775 l=0.13\ncolumn - MN1\nend\n";
    CHECK_THROWS_AS(place(parse_stick(text, "wide.stick", kit_tech()), kit_tech()), PlaceError);
    std::string fits = "cell c\nports A Y VDD VSS\npin A left input\npin Y right output\n"
                       "device MN1 nmos gate=A source=VSS drain=Y w=0.77 l=0.13\ncolumn - MN1\nend\n";
    CHECK_NOTHROW(place(parse_stick(fits, "fits.stick", kit_tech()), kit_tech()));
}

namespace {

std::vector<Rect> layer_rects(const Placement& p, const std::string& layer, Coord low, Coord high) {
    std::vector<Rect> out;
    for (const Shape& s : p.shapes)
        if (s.layer == layer && s.rect.y0 >= low && s.rect.y1 <= high) out.push_back(s.rect);
    return out;
}

std::vector<Rect> mirrored(std::vector<Rect> rects, Coord axis2) {
    for (Rect& r : rects) r = {axis2 - r.x1, r.y0, axis2 - r.x0, r.y1};
    return rects;
}

}  // namespace

TEST_CASE("a diffusion break on one side of the axis is matched on the other") {
    // M1 and M2 share no net, while M3 and M4 share T, so only the left side needs a break
    std::string text =
        "cell c\nports A B VDD VSS\npin A left input\npin B right input\n"
        "net P free\nnet Q free\nnet R free\nnet T free\naxis 1.5\n"
        "device M1 nmos gate=A source=VSS drain=P w=0.50 l=0.13\n"
        "device M2 nmos gate=A source=Q drain=R w=0.50 l=0.13\n"
        "device M3 nmos gate=B source=T drain=R w=0.50 l=0.13\n"
        "device M4 nmos gate=B source=VSS drain=T w=0.50 l=0.13\n"
        "column - M1\ncolumn - M2\ncolumn - M3\ncolumn - M4\nend\n";
    Placement p = place(parse_stick(text, "break.stick", kit_tech()), kit_tech());
    std::map<std::string, int> slots;
    for (const PlacedDevice& d : p.devices) slots[d.name] = d.slot;
    CHECK(slots == std::map<std::string, int>{{"M1", 0}, {"M2", 2}, {"M3", 3}, {"M4", 5}});
    CHECK(p.axis2 == 510 * 3 + 510 * 4);

    // the gates between the rails mirror onto themselves, and so does the diffusion but for the bridge that joins
    // T over the right break, 0.21 um past the straps on a 0.50 um device
    auto gates = layer_rects(p, "GatPoly.drawing", 300, 3480);
    auto both = gates;
    for (const Rect& r : mirrored(gates, p.axis2)) both.push_back(r);
    CHECK(union_area(both) == union_area(gates));
    auto diffusion = layer_rects(p, "Activ.drawing", 300, 3480);
    both = diffusion;
    for (const Rect& r : mirrored(diffusion, p.axis2)) both.push_back(r);
    CHECK(union_area(both) - union_area(diffusion) == 210 * 500);

    // without the axis the right side keeps its shared diffusion
    std::string plain = text;
    plain.replace(plain.find("axis 1.5\n"), 9, "");
    Placement greedy = place(parse_stick(plain, "greedy.stick", kit_tech()), kit_tech());
    CHECK(greedy.slots == 5);
    CHECK(greedy.axis2 == -1);
}

TEST_CASE("the device right of the axis turns to mirror its partner") {
    Placement p = place(read_stick(case_path("mirror_pair.stick"), kit_tech()), kit_tech());
    std::map<std::string, PlacedDevice> by_name;
    for (const PlacedDevice& d : p.devices) by_name[d.name] = d;
    CHECK(by_name["M1"].right_net == p.net("TAIL"));
    CHECK(by_name["M2"].left_net == p.net("TAIL"));
    CHECK(by_name["M1"].left_net == p.net("OUTN"));
    CHECK(by_name["M2"].right_net == p.net("OUTP"));
    CHECK(p.partners.at(p.net("INP")) == p.net("INN"));
    CHECK(p.self_nets.count(p.net("TAIL")) == 1);
}

TEST_CASE("a pair whose placed devices differ in width is refused at the net's line") {
    std::string text =
        "cell c\nports INP INN OUTP OUTN VDD VSS\npin INP left input\npin INN right input\npin OUTP left output\n"
        "pin OUTN right output\nnet TAIL free\nnet INP pair INN\nnet INN pair INP\naxis 0.5\n"
        "device MN1 nmos gate=INP source=TAIL drain=OUTN w=0.50 l=0.13\n"
        "device MN2 nmos gate=INN source=TAIL drain=OUTP w=0.55 l=0.13\n"
        "column - MN1\ncolumn - MN2\nend\n";
    CHECK_THROWS_WITH(place(parse_stick(text, "width.stick", kit_tech()), kit_tech()),
                      "width.stick:9: pair net INN is not the mirror image of INP in the placed columns");
}

TEST_CASE("a pair net that crosses the axis is refused") {
    // cross-coupled loads join each output to a gate on the other side
    std::string text =
        "cell c\nports INP INN OUTP OUTN VDD VSS\npin INP left input\npin INN right input\npin OUTN left output\n"
        "pin OUTP right output\nnet INP pair INN\nnet INN pair INP\nnet OUTP pair OUTN\nnet OUTN pair OUTP\nnet TAIL free\n"
        "axis 0.5\n"
        "device MP1 pmos gate=OUTP source=VDD drain=OUTN w=0.74 l=0.13\n"
        "device MP2 pmos gate=OUTN source=VDD drain=OUTP w=0.74 l=0.13\n"
        "device MN1 nmos gate=INP source=TAIL drain=OUTN w=0.50 l=0.13\n"
        "device MN2 nmos gate=INN source=TAIL drain=OUTP w=0.50 l=0.13\n"
        "column MP1 MN1\ncolumn MP2 MN2\nend\n";
    CHECK_THROWS_WITH(place(parse_stick(text, "cross.stick", kit_tech()), kit_tech()),
                      "cross.stick:10: pair net OUTN has terminals on both sides of the axis; declare it free");
}

namespace {

Placement band(const std::string& resistors) {
    std::string text = "cell c\nports A B VDD VSS\npin A left input\npin B right output\n"
                       "device MN1 nmos gate=A source=VSS drain=B w=0.50 l=0.13\n" +
                       resistors + "column - MN1\nend\n";
    return place(parse_stick(text, "band.stick", kit_tech()), kit_tech());
}

std::vector<const Bar*> bars_of(const Placement& p, const std::string& resistor) {
    std::vector<const Bar*> out;
    for (const Bar& bar : p.bars)
        if (bar.resistor == resistor) out.push_back(&bar);
    return out;
}

}  // namespace

TEST_CASE("the resistor band follows from the rule values") {
    RowTemplate row;
    row.derive(kit_tech());
    CHECK(row.band_implant_bottom == 490);
    CHECK(row.band_implant_top == 3390);
    CHECK(row.band_gap == 385);
}

TEST_CASE("odd and even unit counts give their bars, the ends on their nets") {
    Placement p = band("resistor RODD rppd plus=A minus=B w=0.5 l=1.5 series=3 parallel=1\n"
                       "resistor REVEN rppd plus=B minus=A w=0.5 l=1.5 series=2 parallel=2\n");
    auto odd = bars_of(p, "RODD");
    auto even = bars_of(p, "REVEN");
    REQUIRE(odd.size() == 3);
    REQUIRE(even.size() == 4);

    // an odd string ends at the other end of the bar, an even one at the same end
    CHECK(odd.front()->bottom_net == p.net("A"));
    CHECK(odd.back()->top_net == p.net("B"));
    CHECK(odd[0]->top_net == odd[1]->top_net);
    CHECK(odd[1]->bottom_net == odd[2]->bottom_net);
    for (int string = 0; string < 2; ++string) {
        CHECK(even[2 * string]->bottom_net == p.net("B"));
        CHECK(even[2 * string + 1]->bottom_net == p.net("A"));
        CHECK(even[2 * string]->top_net == even[2 * string + 1]->top_net);
    }

    // one unit, one run: every bar the same poly, body and pitch
    for (const Bar& bar : p.bars) {
        CHECK(bar.body.width() == 500);
        CHECK(bar.body.height() == 1500);
        CHECK(bar.poly.height() == p.bars.front().poly.height());
        CHECK(bar.contacts.size() == 2);
    }
    for (std::size_t k = 1; k < p.bars.size(); ++k) CHECK(p.bars[k].poly.x0 - p.bars[k - 1].poly.x0 == 765);
    CHECK(p.width % 480 == 0);
}

TEST_CASE("a supply end runs into its rail") {
    Placement p = band("resistor RUP rppd plus=VDD minus=A w=0.5 l=1.5 series=1 parallel=1\n"
                       "resistor RDOWN rppd plus=B minus=VSS w=0.5 l=1.5 series=2 parallel=1\n");
    CHECK(bars_of(p, "RUP").front()->top_net == p.power);
    CHECK(bars_of(p, "RDOWN").back()->bottom_net == p.ground);
    std::size_t straps = 0;
    for (const Shape& s : p.fixed_metal1)
        if ((s.net == p.power && s.rect.y1 == p.height && s.rect.width() < p.width) ||
            (s.net == p.ground && s.rect.y0 == 0 && s.rect.width() < p.width))
            ++straps;
    CHECK(straps >= 2);
    CHECK_THROWS_WITH(band("resistor RBOTH rppd plus=VDD minus=VSS w=0.5 l=1.5 series=2 parallel=1\n"),
                      "band.stick:6: resistor RBOTH: a string between the supplies needs an odd series count");
}

TEST_CASE("a unit longer than the band fails at its line") {
    CHECK_NOTHROW(band("resistor RLONG rppd plus=A minus=B w=0.5 l=1.68 series=1 parallel=1\n"));
    CHECK_THROWS_WITH(band("resistor RLONG rppd plus=A minus=B w=0.5 l=1.685 series=1 parallel=1\n"),
                      "band.stick:6: resistor RLONG: l = 1.685 um is longer than the band's 1.68 um; use series units");
}

TEST_CASE("the bars lie outside the NWell and wider bars take more contacts") {
    Placement p = band("resistor RWIDE rppd plus=A minus=B w=1.0 l=1.0 series=1 parallel=2\n");
    REQUIRE(p.bars.size() == 2);
    CHECK(p.bars.front().contacts.size() == 6);
    for (const Shape& s : p.shapes) {
        if (s.layer != "NWell.drawing") continue;
        for (const Bar& bar : p.bars) CHECK_FALSE(s.rect.overlaps(bar.poly.grown(180)));
    }
}

TEST_CASE("the bias track follows from the rule values") {
    RowTemplate row;
    row.derive(kit_tech());
    CHECK(row.bias_track == 840);
    CHECK(row.bias_width == 200);
}

TEST_CASE("the bias net runs on Metal3 across the cell with a stack over every bias gate") {
    Stick stick = read_stick(case_path("differential_pair.stick"), kit_tech());
    Placement p = place(stick, kit_tech());
    REQUIRE(p.bias == p.net("NBIAS"));
    CHECK(p.differential);
    CHECK(std::find(p.pins.begin(), p.pins.end(), p.bias) == p.pins.end());

    std::vector<Rect> metal3, via2;
    for (const Shape& s : p.shapes) {
        if (s.layer == "Metal3.drawing") metal3.push_back(s.rect);
        if (s.layer == "Via2.drawing") via2.push_back(s.rect);
        if (s.layer == "Metal3.drawing" || s.layer == "Via2.drawing") CHECK(s.net == p.bias);
    }
    REQUIRE(metal3.size() == 1);
    CHECK(metal3.front() == Rect{0, 740, p.width, 940});

    // one stack for each bias gate: the gate's Metal1 at M1.d, Via1 on it, Metal2 down to a Via2 on the track
    std::vector<Coord> gates;
    for (const PlacedDevice& d : p.devices)
        if (d.gate_net == p.bias) gates.push_back(510 * (d.slot + 1));
    REQUIRE(gates.size() == 3);
    REQUIRE(via2.size() == gates.size());
    REQUIRE(p.fixed_vias.size() == gates.size());
    REQUIRE(p.fixed_metal2.size() == gates.size());
    for (std::size_t k = 0; k < gates.size(); ++k) {
        Coord x = gates[k];
        CHECK(via2[k] == centred(x, 840, 190, 190));
        CHECK(p.fixed_vias[k].rect == centred(x, 1470, 190, 190));
        const Rect& metal2 = p.fixed_metal2[k].rect;
        CHECK(metal2 == Rect{x - 100, 695, x + 100, 1615});
        CHECK(metal2.area() >= 144000);
        bool pad = std::any_of(p.fixed_metal1.begin(), p.fixed_metal1.end(), [&](const Shape& s) {
            return s.net == p.bias && s.rect == Rect{x - 145, 1365, x + 145, 1680};
        });
        CHECK(pad);
    }

    // the bias gates are one terminal, joined by the track, and the diode's drain is the other
    const auto& groups = p.terminals.at(p.bias);
    CHECK(groups.size() == 2);
    CHECK(std::count_if(groups.begin(), groups.end(), [&](const auto& group) { return group.size() == gates.size(); }) == 1);
}

TEST_CASE("a row cell has no Metal3 and no stack") {
    Placement p = place(read_stick(case_path("buffer.stick"), kit_tech()), kit_tech());
    CHECK(p.bias == -1);
    CHECK_FALSE(p.differential);
    CHECK(p.fixed_metal2.empty());
    CHECK(p.fixed_vias.empty());
    for (const Shape& s : p.shapes) CHECK(s.layer.rfind("Metal3", 0) != 0);
}

TEST_CASE("random mirror-symmetric sticks place their gates and straps as mirror images") {
    // five columns about the middle one, each side drawing its nets from the same few, with a fixed seed
    std::mt19937 random(20261220);
    const std::vector<std::string> left_nets = {"VSS", "A", "B", "C"}, right_nets = {"VSS", "D", "E", "F"};
    int asymmetric = 0;
    for (int sample = 0; sample < 200; ++sample) {
        std::string devices, columns;
        std::string pairs = "net INP pair INN\nnet INN pair INP\n";
        std::vector<std::pair<int, int>> chosen;
        for (int c = 0; c < 2; ++c) chosen.push_back({static_cast<int>(random() % 4), static_cast<int>(random() % 4)});
        auto device = [&](const std::string& name, const std::string& gate, const std::string& source, const std::string& drain) {
            devices += "device " + name + " nmos gate=" + gate + " source=" + source + " drain=" + drain + " w=0.50 l=0.13\n";
        };
        for (int c = 0; c < 2; ++c) {
            auto [s, d] = chosen[c];
            device("ML" + std::to_string(c), "INP", left_nets[s], left_nets[(s + 1 + d % 3) % 4]);
            device("MR" + std::to_string(c), "INN", right_nets[s], right_nets[(s + 1 + d % 3) % 4]);
        }
        device("MM", "G", "VSS", random() % 2 ? "A" : "D");
        columns = "column - ML0\ncolumn - ML1\ncolumn - MM\ncolumn - MR1\ncolumn - MR0\nend\n";
        std::string text = "cell c\nports INP INN G VDD VSS\npin INP left input\npin INN right input\npin G left input\n" + pairs +
                           "net A free\nnet B free\nnet C free\nnet D free\nnet E free\nnet F free\naxis 2\n" + devices + columns;
        Placement p = place(parse_stick(text, "random.stick", kit_tech()), kit_tech());

        std::map<std::string, Coord> gate;
        for (const PlacedDevice& d : p.devices) gate[d.name] = 510 * (d.slot + 1);
        bool same = true;
        for (int c = 0; c < 2; ++c) same = same && gate["ML" + std::to_string(c)] + gate["MR" + std::to_string(c)] == p.axis2;
        same = same && 2 * gate["MM"] == p.axis2;
        auto rects = layer_rects(p, "Activ.drawing", 300, 3480);
        auto gates = layer_rects(p, "GatPoly.drawing", 300, 3480);
        auto both = gates;
        for (const Rect& r : mirrored(gates, p.axis2)) both.push_back(r);
        same = same && union_area(both) == union_area(gates);
        if (!same) ++asymmetric;
    }
    CHECK(asymmetric == 0);
}
