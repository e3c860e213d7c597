#include <doctest/doctest.h>

#include <algorithm>

#include "support.hpp"
#include "write/layout.hpp"

using namespace rasinel;

namespace {

std::vector<Shape> on_metal1(const std::vector<Rect>& rects, int net = 3) {
    std::vector<Shape> shapes;
    for (const Rect& r : rects) shapes.push_back({"Metal1.drawing", r, net});
    return shapes;
}

std::vector<Rect> reversed(std::vector<Rect> rects) {
    std::reverse(rects.begin(), rects.end());
    return rects;
}

bool same(const std::vector<MergedShape>& a, const std::vector<MergedShape>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (a[i].layer != b[i].layer || a[i].net != b[i].net || a[i].polygons != b[i].polygons ||
            a[i].slabs != b[i].slabs)
            return false;
    return true;
}

// even-odd test at the centre of the unit square at (x, y); the two sides of a cut cancel
bool inside(const Polygon& polygon, Coord x, Coord y) {
    Coord px = 2 * x + 1, py = 2 * y + 1;
    bool in = false;
    for (std::size_t i = 0; i < polygon.size(); ++i) {
        const Point& a = polygon[i];
        const Point& b = polygon[(i + 1) % polygon.size()];
        if (a.x != b.x) continue;
        Coord low = 2 * std::min(a.y, b.y), high = 2 * std::max(a.y, b.y);
        if (2 * a.x > px && low < py && py < high) in = !in;
    }
    return in;
}

bool covered(const std::vector<Rect>& rects, Coord x, Coord y) {
    return std::any_of(rects.begin(), rects.end(),
                       [&](const Rect& r) { return r.x0 <= x && x < r.x1 && r.y0 <= y && y < r.y1; });
}

Coord slab_area(const std::vector<Rect>& slabs) {
    Coord total = 0;
    for (const Rect& r : slabs) total += r.area();
    return total;
}

}  // namespace

TEST_CASE("overlapping, touching and separate rectangles merge the same in either order") {
    const std::vector<Rect> overlapping = {{0, 0, 100, 20}, {40, 0, 60, 90}};
    const std::vector<Rect> touching = {{0, 0, 50, 20}, {50, 0, 100, 20}, {30, 20, 50, 60}};
    const std::vector<Rect> separate = {{0, 0, 20, 20}, {40, 0, 60, 20}};

    for (const auto* rects : {&overlapping, &touching, &separate}) {
        std::vector<MergedShape> forward = merge_shapes(on_metal1(*rects));
        std::vector<MergedShape> backward = merge_shapes(on_metal1(reversed(*rects)));
        REQUIRE(forward.size() == 1);
        CHECK(same(forward, backward));
        CHECK(slab_area(forward[0].slabs) == union_area(*rects));
    }

    CHECK(merge_shapes(on_metal1(overlapping))[0].polygons.size() == 1);
    CHECK(merge_shapes(on_metal1(touching))[0].polygons.size() == 1);
    CHECK(merge_shapes(on_metal1(separate))[0].polygons.size() == 2);

    MergedShape tee = merge_shapes(on_metal1(overlapping))[0];
    CHECK(tee.polygons[0].size() == 8);
    CHECK(tee.slabs == std::vector<Rect>{{0, 0, 100, 20}, {40, 20, 60, 90}});
}

TEST_CASE("shapes of two nets on one layer stay apart") {
    std::vector<Shape> shapes = on_metal1({{0, 0, 100, 20}}, 1);
    for (const Shape& s : on_metal1({{50, 0, 150, 20}}, 2)) shapes.push_back(s);
    shapes.push_back({"Activ.drawing", {0, 0, 60, 30}, -1});
    shapes.push_back({"Activ.drawing", {60, 0, 90, 30}, -1});

    std::vector<MergedShape> merged = merge_shapes(shapes);
    REQUIRE(merged.size() == 3);
    CHECK(merged[0].layer == "Activ.drawing");
    CHECK(merged[0].slabs == std::vector<Rect>{{0, 0, 90, 30}});
    CHECK(merged[1].net == 1);
    CHECK(merged[1].slabs == std::vector<Rect>{{0, 0, 100, 20}});
    CHECK(merged[2].net == 2);
    CHECK(merged[2].slabs == std::vector<Rect>{{50, 0, 150, 20}});
}

TEST_CASE("a ring comes out as polygons without holes over the ring's area") {
    const std::vector<Rect> ring = {{0, 0, 10, 2}, {0, 8, 10, 10}, {0, 0, 2, 10}, {8, 0, 10, 10}};
    std::vector<MergedShape> merged = merge_shapes(on_metal1(ring));
    REQUIRE(merged.size() == 1);
    REQUIRE(!merged[0].polygons.empty());

    for (Coord x = -1; x <= 10; ++x) {
        for (Coord y = -1; y <= 10; ++y) {
            int hits = 0;
            for (const Polygon& polygon : merged[0].polygons) hits += inside(polygon, x, y);
            CHECK(hits == (covered(ring, x, y) ? 1 : 0));
            CHECK(covered(merged[0].slabs, x, y) == covered(ring, x, y));
        }
    }
    CHECK(slab_area(merged[0].slabs) == 64);
}

TEST_CASE("a shape mirrored about a vertical axis gives the mirrored slabs") {
    const std::vector<Rect> shape = {{0, 0, 30, 10}, {20, 0, 30, 50}, {0, 40, 60, 50}, {50, 20, 60, 40}};
    std::vector<Rect> mirror;
    for (const Rect& r : shape) mirror.push_back({-r.x1, r.y0, -r.x0, r.y1});

    std::vector<Rect> expected;
    for (const Rect& r : horizontal_slabs(shape)) expected.push_back({-r.x1, r.y0, -r.x0, r.y1});
    std::sort(expected.begin(), expected.end());
    CHECK(horizontal_slabs(mirror) == expected);
}

TEST_CASE("no shapes in, no shapes out") {
    CHECK(merge_shapes({}).empty());
    CHECK(merged_polygons({}).empty());
    CHECK(horizontal_slabs({}).empty());
    CHECK(merge_shapes(on_metal1({{5, 5, 5, 9}})).empty());
}

TEST_CASE("the merged cell covers what the placer and router drew, net by net") {
    Stick stick = read_stick(case_path("buffer.stick"), kit_tech());
    Placement placement = place(stick, kit_tech());
    Routing routing = route(placement, kit_tech());
    CellLayout cell = assemble(stick, placement, routing);
    REQUIRE(!cell.merged.empty());

    for (const MergedShape& shape : cell.merged) {
        std::vector<Rect> drawn;
        for (const Shape& s : cell.shapes)
            if (s.layer == shape.layer && s.net == shape.net) drawn.push_back(s.rect);
        std::vector<Rect> both = drawn;
        both.insert(both.end(), shape.slabs.begin(), shape.slabs.end());

        // equal areas, and no slab outside the drawn shapes
        CAPTURE(shape.layer);
        CAPTURE(shape.net);
        CHECK(slab_area(shape.slabs) == union_area(drawn));
        CHECK(union_area(both) == union_area(drawn));
    }
}
