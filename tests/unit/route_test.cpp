#include <doctest/doctest.h>

#include <functional>
#include <set>

#include "place/place.hpp"
#include "route/route.hpp"
#include "support.hpp"
#include "write/layout.hpp"

using namespace rasinel;

namespace {

// nets joined by routed and fixed Metal1 and Metal2 through the vias
bool connected(const Placement& placement, const Routing& routing, int net) {
    std::vector<std::pair<std::string, Rect>> rects;
    for (const Shape& s : placement.fixed_metal1)
        if (s.net == net) rects.push_back({"Metal1.drawing", s.rect});
    for (const Shape& s : routing.shapes)
        if (s.net == net) rects.push_back({s.layer, s.rect});
    std::vector<int> group(rects.size());
    for (std::size_t i = 0; i < group.size(); ++i) group[i] = static_cast<int>(i);
    std::function<int(int)> find = [&](int i) { return group[i] == i ? i : group[i] = find(group[i]); };
    auto joins = [](const std::pair<std::string, Rect>& a, const std::pair<std::string, Rect>& b) {
        if (!a.second.overlaps(b.second)) return false;
        if (a.first == b.first) return true;
        return a.first == "Via1.drawing" || b.first == "Via1.drawing";
    };
    for (std::size_t i = 0; i < rects.size(); ++i)
        for (std::size_t k = i + 1; k < rects.size(); ++k)
            if (joins(rects[i], rects[k])) group[find(static_cast<int>(i))] = find(static_cast<int>(k));

    // every terminal group must fall in one piece
    std::set<int> roots;
    for (const auto& terminal : placement.terminals.at(net)) {
        for (std::size_t i = 0; i < rects.size(); ++i)
            if (rects[i].first == "Metal1.drawing" && rects[i].second == terminal.front()) roots.insert(find(static_cast<int>(i)));
    }
    return roots.size() == 1;
}

}  // namespace

TEST_CASE("seventeen contacted columns route with the Metal1 spacing kept") {
    Stick stick = read_stick(case_path("columns_17.stick"), kit_tech().grid());
    Placement placement = place(stick, kit_tech());
    REQUIRE(placement.slots == 17);
    Routing routing = route(placement, kit_tech());

    for (int net = 0; net < static_cast<int>(placement.net_names.size()); ++net) {
        if (!placement.terminals.count(net) || placement.terminals.at(net).size() < 2) continue;
        CHECK_MESSAGE(connected(placement, routing, net), placement.net_names[net]);
    }

    // Metal1 of every via against the straps of other nets
    std::size_t vias = 0;
    for (const Shape& via : routing.shapes) {
        if (via.layer != "Via1.drawing") continue;
        ++vias;
        Coord x = (via.rect.x0 + via.rect.x1) / 2, y = (via.rect.y0 + via.rect.y1) / 2;
        Rect pad = centred(x, y, 290, 210);
        for (const Strap& strap : placement.straps) {
            if (!strap.contacted || strap.net == via.net) continue;
            CHECK(distance_squared(pad, strap.metal) >= 180 * 180);
        }
    }
    CHECK(vias >= 18);
}

TEST_CASE("a rip-up limit of zero stops a congested cell naming the net") {
    Stick stick = read_stick(case_path("congested.stick"), kit_tech().grid());
    Placement placement = place(stick, kit_tech());
    RouteOptions options;
    options.ripup_limit = 0;
    try {
        route(placement, kit_tech(), options);
        FAIL("routing should stop");
    } catch (const RouteError& error) {
        std::string text = error.what();
        CHECK(text.find("rasinel_case_congested: net ") == 0);
        CHECK(text.find("rip-ups") != std::string::npos);
    }
}

TEST_CASE("two routes of one placement are the same") {
    Stick stick = read_stick(case_path("columns_17.stick"), kit_tech().grid());
    Placement placement = place(stick, kit_tech());
    Routing first = route(placement, kit_tech());
    Routing second = route(placement, kit_tech());
    CHECK(route_report(assemble(stick, placement, first), first) == route_report(assemble(stick, placement, second), second));
}
