#include <doctest/doctest.h>

#include <algorithm>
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
    // shapes of one layer that share an edge form one polygon; a via joins what it overlaps
    auto abut = [](const Rect& a, const Rect& b) {
        bool x_run = std::min(a.x1, b.x1) > std::max(a.x0, b.x0);
        bool y_run = std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
        return ((a.x1 == b.x0 || b.x1 == a.x0) && y_run) || ((a.y1 == b.y0 || b.y1 == a.y0) && x_run);
    };
    auto joins = [&](const std::pair<std::string, Rect>& a, const std::pair<std::string, Rect>& b) {
        if (a.first == b.first) return a.second.overlaps(b.second) || abut(a.second, b.second);
        if (!a.second.overlaps(b.second)) return false;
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

struct Routed {
    Stick stick;
    Placement placement;
    Routing routing;
};

Routed routed(const std::string& path, const RouteOptions& options = {}) {
    Routed r;
    r.stick = read_stick(path, kit_tech());
    r.placement = place(r.stick, kit_tech());
    r.routing = route(r.placement, kit_tech(), options);
    return r;
}

std::string flip_flop() { return std::string(CELLS_DIR) + "/rasinel_sccerrb_1/rasinel_sccerrb_1.stick"; }

}  // namespace

TEST_CASE("seventeen contacted columns route with the Metal1 spacing kept") {
    Routed r = routed(case_path("columns_17_straps.stick"));
    REQUIRE(r.placement.slots == 17);

    for (int net = 0; net < static_cast<int>(r.placement.net_names.size()); ++net) {
        if (!r.placement.terminals.count(net) || r.placement.terminals.at(net).size() < 2) continue;
        CHECK_MESSAGE(connected(r.placement, r.routing, net), r.placement.net_names[net]);
    }

    // Metal1 of every via against the straps of other nets
    std::size_t vias = 0;
    for (const Shape& via : r.routing.shapes) {
        if (via.layer != "Via1.drawing") continue;
        ++vias;
        Coord x = (via.rect.x0 + via.rect.x1) / 2, y = (via.rect.y0 + via.rect.y1) / 2;
        Rect pad = centred(x, y, 290, 210);
        for (const Strap& strap : r.placement.straps) {
            if (!strap.contacted || strap.net == via.net) continue;
            CHECK(distance_squared(pad, strap.metal) >= 180 * 180);
        }
    }
    CHECK(vias >= 18);
}

TEST_CASE("a rip-up limit of zero stops a congested cell naming the net") {
    Stick stick = read_stick(case_path("congested.stick"), kit_tech());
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

TEST_CASE("the rip-up limit holds for each net, not for the cell") {
    Routed first = routed(flip_flop());
    auto most = std::max_element(first.routing.reroutes.begin(), first.routing.reroutes.end(),
                                 [](const auto& a, const auto& b) { return a.second < b.second; });
    REQUIRE(most != first.routing.reroutes.end());
    int limit = most->second;
    REQUIRE(limit > 1);

    // the whole cell rips up more often than its busiest net
    CHECK(first.routing.ripups > limit);
    RouteOptions options;
    options.ripup_limit = limit;
    CHECK_NOTHROW(routed(flip_flop(), options));

    options.ripup_limit = limit - 1;
    try {
        routed(flip_flop(), options);
        FAIL("routing should stop");
    } catch (const RouteError& error) {
        std::string text = error.what();
        std::string name = text.substr(text.find(": net ") + 6);
        name = name.substr(0, name.find(' '));
        int net = first.placement.net(name);
        CHECK_MESSAGE(first.routing.reroutes.at(net) == limit, text);
        CHECK(text.find("is unrouted after " + std::to_string(limit - 1) + " rip-ups") != std::string::npos);
    }
}

TEST_CASE("two routes of one placement are the same") {
    Routed first = routed(case_path("columns_17_straps.stick"));
    Routed second = routed(case_path("columns_17_straps.stick"));
    CHECK(route_report(assemble(first.stick, first.placement, first.routing), first.routing, kit_tech()) ==
          route_report(assemble(second.stick, second.placement, second.routing), second.routing, kit_tech()));
}

TEST_CASE("the access region takes a via at every block track offset, and 5 nm less does not") {
    // via centres from 300 to 660 nm hold exactly one track of each of the seven offsets
    Rect shortest{300 - 145, 0, 660 + 145, 210};
    auto fits = via_offsets(shortest, 290, 210, 420, 480);
    REQUIRE(fits.size() == 7);
    CHECK(std::count(fits.begin(), fits.end(), true) == 7);

    Rect shorter = shortest;
    shorter.x1 -= 5;
    fits = via_offsets(shorter, 290, 210, 420, 480);
    CHECK(std::count(fits.begin(), fits.end(), false) == 1);

    Rect shifted = shorter;
    shifted.x0 += 5;
    shifted.x1 += 5;
    fits = via_offsets(shifted, 290, 210, 420, 480);
    CHECK(std::count(fits.begin(), fits.end(), false) == 1);

    Rect flat = shortest;
    flat.y1 -= 5;
    fits = via_offsets(flat, 290, 210, 420, 480);
    CHECK(std::count(fits.begin(), fits.end(), true) == 0);
}

TEST_CASE("Metal2 of another net 5 nm inside the spacing of an access region is refused") {
    AccessRegion region{7, {1000, 1000, 1800, 1210}, Rect{1000, 1000, 1800, 1210}.grown(210)};
    std::vector<AccessRegion> access{region};

    CHECK(metal2_allowed({2010, 900, 2210, 1300}, 3, access));
    CHECK_FALSE(metal2_allowed({2005, 900, 2205, 1300}, 3, access));
    CHECK(metal2_allowed({1200, 1420, 1400, 1620}, 3, access));
    CHECK_FALSE(metal2_allowed({1200, 1415, 1400, 1615}, 3, access));
    CHECK(metal2_allowed({1200, 1100, 1400, 1300}, 7, access));
}

TEST_CASE("every pin of the flip-flop has an access region clear of other nets' Metal2") {
    Routed r = routed(flip_flop());
    for (int pin : r.placement.pins) {
        auto regions = std::count_if(r.routing.access.begin(), r.routing.access.end(),
                                     [&](const AccessRegion& a) { return a.net == pin; });
        CHECK_MESSAGE(regions == 1, r.placement.net_names[pin]);
    }
    for (const AccessRegion& region : r.routing.access) {
        auto fits = via_offsets(region.metal, 290, 210, 420, 480);
        CHECK(std::count(fits.begin(), fits.end(), true) == 7);

        // the bar is Metal1 of its own net
        std::vector<Rect> own;
        for (const Shape& s : r.routing.shapes)
            if (s.net == region.net && s.layer == "Metal1.drawing") own.push_back(s.rect);
        own.push_back(region.metal);
        Coord with = union_area(own);
        own.pop_back();
        CHECK(union_area(own) == with);
    }
    for (const Shape& s : r.routing.shapes)
        if (s.layer == "Metal2.drawing") CHECK(metal2_allowed(s.rect, s.net, r.routing.access));
}

namespace {

std::string route_failure(const std::string& name, const RouteOptions& options = {}) {
    try {
        routed(case_path(name), options);
    } catch (const RouteError& error) {
        return error.what();
    }
    return "";
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST_CASE("a four-site buffer stops at the rip-up limit") {
    CHECK(holds(route_failure("inverter_pair.stick"), "rasinel_test_buf: net "));
}

TEST_CASE("a one-column inverter is refused before routing, two columns route") {
    std::string message = route_failure("inverter_one_column.stick");
    CHECK(holds(message, "rasinel_case_inverter_one_column: 2 pins in 1 column, 1.44 um wide: on every track that the access "
                         "region of pin A can take, its bar leaves no way across for net Y"));
    CHECK(holds(message, "a bar and a crossing need at least 5 routing columns, which a cell at least 1.92 um wide has, "
                         "and this cell has 4"));
    CHECK(route_failure("inverter_two_columns.stick").empty());
}

TEST_CASE("28 bars fit on the free tracks of 17 columns, 29 do not") {
    CHECK(holds(route_failure("columns_17_pins_29.stick"),
                "29 pins in 17 columns, 9.6 um wide: the tracks free for access regions hold 28 bars of 0.8 um"));
    RouteOptions none;
    none.ripup_limit = 0;
    CHECK(holds(route_failure("columns_17_pins_28.stick", none), "is unrouted after 0 rip-ups"));
}

TEST_CASE("routes keep their spacing from the bias stacks, and the pins' access regions stay clear of them") {
    Routed r = routed(case_path("differential_pair.stick"));
    const Placement& p = r.placement;
    REQUIRE(p.fixed_metal2.size() == 3);
    for (int net = 0; net < static_cast<int>(p.net_names.size()); ++net) {
        if (net == p.bias || !p.terminals.count(net) || p.terminals.at(net).size() < 2) continue;
        CHECK_MESSAGE(connected(p, r.routing, net), p.net_names[net]);
    }
    for (const Shape& stack : p.fixed_metal2) {
        for (const Shape& s : r.routing.shapes)
            if (s.layer == "Metal2.drawing" && s.net != stack.net) CHECK(distance_squared(s.rect, stack.rect) >= 210 * 210);
        CHECK(metal2_allowed(stack.rect, stack.net, r.routing.access));
    }
    for (const Shape& cut : p.fixed_vias)
        for (const Shape& s : r.routing.shapes)
            if (s.layer == "Via1.drawing" && !(s.rect == cut.rect)) CHECK(distance_squared(s.rect, cut.rect) >= 220 * 220);
    CHECK(r.routing.access.size() == p.pins.size());
}

namespace {

std::vector<Rect> shapes_of(const Routing& routing, int net, const std::string& layer) {
    std::vector<Rect> out;
    for (const Shape& s : routing.shapes)
        if (s.net == net && s.layer == layer) out.push_back(s.rect);
    std::sort(out.begin(), out.end());
    return out;
}

std::vector<Rect> mirrored(std::vector<Rect> rects, Coord axis2) {
    for (Rect& r : rects) r = {axis2 - r.x1, r.y0, axis2 - r.x0, r.y1};
    std::sort(rects.begin(), rects.end());
    return rects;
}

const char* const routed_layers[] = {"Metal1.drawing", "Via1.drawing", "Metal2.drawing"};

std::string converter() { return std::string(CELLS_DIR) + "/rasinel_cml2cmos_1/rasinel_cml2cmos_1.stick"; }

}  // namespace

TEST_CASE("each pair net's shapes mirrored about the axis are its partner's exactly") {
    for (const std::string& path : {case_path("mirror_pair.stick"), case_path("mirror_load.stick"), converter()}) {
        Routed r = routed(path);
        const Placement& p = r.placement;
        REQUIRE(p.axis2 > 0);
        for (const auto& [net, partner] : p.partners) {
            CHECK_MESSAGE(!shapes_of(r.routing, net, "Metal1.drawing").empty(), p.net_names[net]);
            for (const char* layer : routed_layers)
                CHECK_MESSAGE(mirrored(shapes_of(r.routing, net, layer), p.axis2) == shapes_of(r.routing, partner, layer),
                              path << ": " << p.net_names[net] << " on " << layer);
        }
        for (int net : p.self_nets)
            for (const char* layer : routed_layers) {
                auto own = shapes_of(r.routing, net, layer);
                auto both = own;
                for (const Rect& m : mirrored(own, p.axis2)) both.push_back(m);
                CHECK_MESSAGE(union_area(both) == union_area(own), p.net_names[net] << " on " << layer);
            }
        for (int net = 0; net < static_cast<int>(p.net_names.size()); ++net) {
            if (net == p.bias || !p.terminals.count(net) || p.terminals.at(net).size() < 2) continue;
            CHECK_MESSAGE(connected(p, r.routing, net), path << ": " << p.net_names[net]);
        }
    }
}

TEST_CASE("the pair nets of the converter route on one side of the axis each") {
    Routed r = routed(converter());
    const Placement& p = r.placement;
    for (const auto& [net, partner] : p.partners)
        for (const Shape& s : r.routing.shapes)
            if (s.net == net) CHECK((2 * s.rect.x1 <= p.axis2) != (2 * s.rect.x0 >= p.axis2));
}
