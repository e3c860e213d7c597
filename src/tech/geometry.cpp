#include "geometry.hpp"

#include <set>

namespace rasinel {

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

}  // namespace rasinel
