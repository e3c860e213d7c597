#include "geometry.hpp"

#include <set>
#include <sstream>

#include <boost/polygon/polygon.hpp>

namespace rasinel {

namespace gtl = boost::polygon;

namespace {

// Boost.Polygon has coordinate traits for long long but not for long
using SetCoord = long long;

gtl::polygon_90_set_data<SetCoord> polygon_set(const std::vector<Rect>& rects) {
    gtl::polygon_90_set_data<SetCoord> set;
    for (const Rect& r : rects)
        if (!r.empty()) set.insert(gtl::rectangle_data<SetCoord>(r.x0, r.y0, r.x1, r.y1));
    return set;
}

}  // namespace

Coord union_area(const std::vector<Rect>& rects) {
    std::set<Coord> xs_set, ys_set;
    for (const Rect& r : rects) {
        xs_set.insert(r.x0);
        xs_set.insert(r.x1);
        ys_set.insert(r.y0);
        ys_set.insert(r.y1);
    }
    std::vector<Coord> xs(xs_set.begin(), xs_set.end());
    std::vector<Coord> ys(ys_set.begin(), ys_set.end());
    Coord total = 0;
    for (std::size_t i = 0; i + 1 < xs.size(); ++i) {
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect cell{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            for (const Rect& r : rects) {
                if (r.x0 <= cell.x0 && cell.x1 <= r.x1 && r.y0 <= cell.y0 && cell.y1 <= r.y1) {
                    total += cell.area();
                    break;
                }
            }
        }
    }
    return total;
}

std::vector<Polygon> merged_polygons(const std::vector<Rect>& rects) {
    // polygon_90_data cannot hold holes, so get() cuts each hole open to the outside
    std::vector<gtl::polygon_90_data<SetCoord>> outlines;
    polygon_set(rects).get(outlines);

    std::vector<Polygon> polygons;
    for (const auto& outline : outlines) {
        Polygon polygon;
        for (auto point = outline.begin(); point != outline.end(); ++point)
            polygon.push_back({gtl::x(*point), gtl::y(*point)});
        polygons.push_back(std::move(polygon));
    }
    std::sort(polygons.begin(), polygons.end());
    return polygons;
}

std::vector<Rect> horizontal_slabs(const std::vector<Rect>& rects) {
    std::vector<gtl::rectangle_data<SetCoord>> pieces;
    polygon_set(rects).get_rectangles(pieces, gtl::orientation_2d(gtl::HORIZONTAL));

    std::vector<Rect> slabs;
    for (const auto& piece : pieces) slabs.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    std::sort(slabs.begin(), slabs.end());
    return slabs;
}

std::string microns(Coord nanometres) {
    std::ostringstream out;
    if (nanometres < 0) {
        out << '-';
        nanometres = -nanometres;
    }
    out << nanometres / 1000;
    Coord fraction = nanometres % 1000;
    if (fraction) {
        std::string digits = std::to_string(1000 + fraction).substr(1);
        while (!digits.empty() && digits.back() == '0') digits.pop_back();
        out << '.' << digits;
    }
    return out.str();
}

}  // namespace rasinel
