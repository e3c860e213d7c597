#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace rasinel {

// all coordinates are integer nanometres
using Coord = std::int64_t;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area() const { return width() * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }

    bool overlaps(const Rect& other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }

    bool touches(const Rect& other) const {
        return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
    }

    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }

    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
    bool operator<(const Rect& o) const {
        if (x0 != o.x0) return x0 < o.x0;
        if (y0 != o.y0) return y0 < o.y0;
        if (x1 != o.x1) return x1 < o.x1;
        return y1 < o.y1;
    }
};

struct Point {
    Coord x = 0, y = 0;

    bool operator==(const Point& o) const { return x == o.x && y == o.y; }
    bool operator<(const Point& o) const { return x != o.x ? x < o.x : y < o.y; }
};

// a Manhattan outline without holes, which reaches a hole through a cut of zero width from the outside
using Polygon = std::vector<Point>;

inline Rect centred(Coord x, Coord y, Coord width, Coord height) {
    return {x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height};
}

// a rectangle mirrored about the vertical axis at x = axis2 / 2
inline Rect mirrored(const Rect& r, Coord axis2) { return {axis2 - r.x1, r.y0, axis2 - r.x0, r.y1}; }

// euclidean distance squared between two rectangles, 0 when they touch or overlap
inline Coord distance_squared(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>({0, a.x0 - b.x1, b.x0 - a.x1});
    Coord dy = std::max<Coord>({0, a.y0 - b.y1, b.y0 - a.y1});
    return dx * dx + dy * dy;
}

// true when the two shapes are closer than space but do not touch
inline bool too_close(const Rect& a, const Rect& b, Coord space) {
    if (a.touches(b)) return false;
    return distance_squared(a, b) < space * space;
}

// a length in microns without trailing zeros
std::string microns(Coord nanometres);

// area of the union of rectangles by coordinate compression
Coord union_area(const std::vector<Rect>& rects);

// the union of rectangles as outlines, sorted
std::vector<Polygon> merged_polygons(const std::vector<Rect>& rects);

// the union of rectangles as horizontal slabs, sorted. Each slab spans a whole horizontal run of the
// shape, so a shape mirrored about a vertical axis gives the mirrored slabs.
std::vector<Rect> horizontal_slabs(const std::vector<Rect>& rects);

}  // namespace rasinel
