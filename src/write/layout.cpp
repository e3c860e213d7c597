#include "layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <iomanip>
#include <map>
#include <numeric>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace rasinel {

std::vector<MergedShape> merge_shapes(const std::vector<Shape>& shapes) {
    std::map<std::pair<std::string, int>, std::vector<Rect>> groups;
    for (const Shape& s : shapes) groups[{s.layer, s.net}].push_back(s.rect);

    std::vector<MergedShape> merged;
    for (const auto& [key, rects] : groups) {
        MergedShape shape{key.first, key.second, merged_polygons(rects), horizontal_slabs(rects)};
        if (!shape.polygons.empty()) merged.push_back(std::move(shape));
    }
    return merged;
}

CellLayout assemble(const Stick& stick, const Placement& placement, const Routing& routing) {
    CellLayout cell;
    cell.name = placement.cell;
    cell.width = placement.width;
    cell.height = placement.height;
    cell.site = placement.row.site;
    cell.block_track_pitch = placement.row.block_track_pitch;
    cell.ports = stick.ports;
    cell.directions = stick.pin_directions;
    cell.power = stick.power;
    cell.ground = stick.ground;
    cell.net_names = placement.net_names;
    cell.block = placement.differential;
    cell.bias = stick.bias;
    cell.bias_direction = stick.bias_direction;

    cell.shapes = placement.shapes;
    for (const Shape& s : placement.fixed_metal1) cell.shapes.push_back(s);
    for (const Shape& s : placement.fixed_metal2) cell.shapes.push_back(s);
    for (const Shape& s : placement.fixed_vias) cell.shapes.push_back(s);
    for (const Shape& s : routing.shapes) cell.shapes.push_back(s);

    // pins: the rails for the supplies, the Metal3 track for the bias, every Metal1 shape of a signal port
    for (const std::string& port : stick.ports) {
        int net = placement.net(port);
        if (stick.is_bias(port)) {
            for (const Shape& s : placement.shapes)
                if (s.layer == "Metal3.drawing" && s.net == net) cell.shapes.push_back({"Metal3.pin", s.rect, net});
            cell.labels.push_back({"Metal3.text", placement.width / 2, placement.row.bias_track, port});
            continue;
        }
        std::vector<Rect> metal;
        for (const Shape& s : cell.shapes)
            if (s.layer == "Metal1.drawing" && s.net == net) metal.push_back(s.rect);
        if (metal.empty()) continue;

        if (stick.is_supply(port)) {
            Coord y = port == stick.power ? placement.height : 0;
            Coord half = placement.row.rail_width / 2;
            cell.shapes.push_back({"Metal1.pin", {0, y - half, placement.width, y + half}, net});
            cell.labels.push_back({"Metal1.text", placement.width / 2, y, port});
            continue;
        }
        for (const Rect& r : metal) cell.shapes.push_back({"Metal1.pin", r, net});

        // label on the largest piece, the one nearer the pin's side on a tie
        bool left = stick.pin_sides.count(port) && stick.pin_sides.at(port) == "left";
        auto best = std::max_element(metal.begin(), metal.end(), [&](const Rect& a, const Rect& b) {
            if (a.area() != b.area()) return a.area() < b.area();
            return left ? a.x0 > b.x0 : a.x0 < b.x0;
        });
        cell.labels.push_back({"Metal1.text", (best->x0 + best->x1) / 2, (best->y0 + best->y1) / 2, port});
    }

    std::sort(cell.shapes.begin(), cell.shapes.end(), [](const Shape& a, const Shape& b) {
        if (a.layer != b.layer) return a.layer < b.layer;
        if (!(a.rect == b.rect)) return a.rect < b.rect;
        return a.net < b.net;
    });
    cell.shapes.erase(std::unique(cell.shapes.begin(), cell.shapes.end(),
                                  [](const Shape& a, const Shape& b) {
                                      return a.layer == b.layer && a.rect == b.rect && a.net == b.net;
                                  }),
                      cell.shapes.end());
    cell.merged = merge_shapes(cell.shapes);
    return cell;
}

namespace {

class Stream {
public:
    // a record's length field has 16 bits and the length is even, so a payload holds at most 65,530 bytes
    void record(int type, int data, const std::string& payload = {}) {
        if (payload.size() > 65530)
            throw std::length_error("a GDS record of " + std::to_string(payload.size()) + " bytes is over the limit of 65530");
        std::size_t length = 4 + payload.size();
        bytes_.push_back(static_cast<char>((length >> 8) & 0xff));
        bytes_.push_back(static_cast<char>(length & 0xff));
        bytes_.push_back(static_cast<char>(type));
        bytes_.push_back(static_cast<char>(data));
        bytes_ += payload;
    }

    static std::string int2(const std::vector<int>& values) {
        std::string out;
        for (int v : values) {
            auto u = static_cast<std::uint16_t>(v);
            out.push_back(static_cast<char>(u >> 8));
            out.push_back(static_cast<char>(u & 0xff));
        }
        return out;
    }

    static std::string int4(const std::vector<Coord>& values) {
        std::string out;
        for (Coord v : values) {
            auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
            for (int shift = 24; shift >= 0; shift -= 8) out.push_back(static_cast<char>((u >> shift) & 0xff));
        }
        return out;
    }

    // excess-64 base-16 real
    static std::string real8(double value) {
        std::uint64_t bits = 0;
        if (value != 0) {
            bool negative = value < 0;
            double magnitude = std::fabs(value);
            int exponent = 64;
            while (magnitude >= 1) {
                magnitude /= 16;
                ++exponent;
            }
            while (magnitude < 1.0 / 16) {
                magnitude *= 16;
                --exponent;
            }
            auto mantissa = static_cast<std::uint64_t>(std::llround(magnitude * 72057594037927936.0));  // 2^56
            bits = (negative ? 0x8000000000000000ull : 0) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
        }
        std::string out;
        for (int shift = 56; shift >= 0; shift -= 8) out.push_back(static_cast<char>((bits >> shift) & 0xff));
        return out;
    }

    static std::string text(std::string value) {
        if (value.size() % 2) value.push_back('\0');
        return value;
    }

    std::string bytes_;
};

}  // namespace

std::string gds_stream(const CellLayout& cell, const Tech& tech) {
    Stream s;
    const std::vector<int> stamp = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};
    s.record(0x00, 0x02, Stream::int2({600}));
    s.record(0x01, 0x02, Stream::int2(stamp));
    s.record(0x02, 0x06, Stream::text("rasinel"));
    s.record(0x03, 0x05, Stream::real8(1e-3) + Stream::real8(1e-9));
    s.record(0x05, 0x02, Stream::int2(stamp));
    s.record(0x06, 0x06, Stream::text(cell.name));

    for (const MergedShape& shape : cell.merged) {
        GdsLayer layer = tech.layer(shape.layer);
        for (const Polygon& polygon : shape.polygons) {
            // a record's length field has 16 bits, which leaves room for 8191 points with the closing one
            if (polygon.size() >= 8191)
                throw std::runtime_error(cell.name + ": a " + shape.layer + " polygon of " +
                                         std::to_string(polygon.size()) + " points does not fit one GDS boundary");
            std::vector<Coord> xy;
            for (const Point& p : polygon) {
                xy.push_back(p.x);
                xy.push_back(p.y);
            }
            xy.push_back(polygon.front().x);
            xy.push_back(polygon.front().y);
            s.record(0x08, 0x00);
            s.record(0x0D, 0x02, Stream::int2({layer.layer}));
            s.record(0x0E, 0x02, Stream::int2({layer.datatype}));
            s.record(0x10, 0x03, Stream::int4(xy));
            s.record(0x11, 0x00);
        }
    }
    for (const Label& label : cell.labels) {
        GdsLayer layer = tech.layer(label.layer);
        s.record(0x0C, 0x00);
        s.record(0x0D, 0x02, Stream::int2({layer.layer}));
        s.record(0x16, 0x02, Stream::int2({layer.datatype}));
        s.record(0x10, 0x03, Stream::int4({label.x, label.y}));
        s.record(0x19, 0x06, Stream::text(label.text));
        s.record(0x11, 0x00);
    }
    s.record(0x07, 0x00);
    s.record(0x04, 0x00);
    return s.bytes_;
}

std::string lef_text(const CellLayout& cell) {
    std::ostringstream out;
    std::map<std::string, int> ids;
    for (std::size_t i = 0; i < cell.net_names.size(); ++i) ids[cell.net_names[i]] = static_cast<int>(i);

    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS " << (cell.block ? "BLOCK" : "CORE") << " ;\n  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    if (!cell.block) out << "  SITE CoreSite ;\n";

    // the bias net's pin is its Metal3 track alone, so its Metal1 and Metal2 are obstructions
    std::set<int> pin_nets;
    for (const std::string& port : cell.ports)
        if (port != cell.bias) pin_nets.insert(ids.at(port));

    auto slabs = [&](const std::string& layer, auto&& chosen) {
        std::vector<Rect> rects;
        for (const MergedShape& shape : cell.merged)
            if (shape.layer == layer + ".drawing" && chosen(shape.net))
                rects.insert(rects.end(), shape.slabs.begin(), shape.slabs.end());
        return rects;
    };
    auto layer = [&](const std::string& indent, const std::string& name, const std::vector<Rect>& rects) {
        out << indent << "LAYER " << name << " ;\n";
        for (const Rect& r : rects)
            out << "        RECT " << microns(r.x0) << ' ' << microns(r.y0) << ' ' << microns(r.x1) << ' '
                << microns(r.y1) << " ;\n";
    };

    for (const std::string& port : cell.ports) {
        int net = ids.at(port);
        bool supply = port == cell.power || port == cell.ground;
        out << "  PIN " << port << "\n";
        if (port == cell.bias) {
            out << "    DIRECTION " << (cell.bias_direction == "output" ? "OUTPUT" : "INPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
            out << "    PORT\n";
            layer("      ", "Metal3", slabs("Metal3", [&](int n) { return n == net; }));
            out << "    END\n  END " << port << "\n";
            continue;
        }
        if (supply) {
            out << "    DIRECTION INOUT ;\n";
            out << "    USE " << (port == cell.power ? "POWER" : "GROUND") << " ;\n";
            out << "    SHAPE ABUTMENT ;\n";
        } else {
            std::string direction = cell.directions.count(port) ? cell.directions.at(port) : "input";
            out << "    DIRECTION " << (direction == "output" ? "OUTPUT" : "INPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
        }
        auto own = [&](int n) { return n == net; };
        std::vector<Rect> metal2 = slabs("Metal2", own);
        out << "    PORT\n";
        layer("      ", "Metal1", slabs("Metal1", own));
        if (!metal2.empty()) layer("      ", "Metal2", metal2);
        out << "    END\n  END " << port << "\n";
    }

    // Every Via1 and Via2 cut is an obstruction, a pin's own too: V1.b and V2.b hold between cuts of one net, and a
    // block router that does not see them drops its via beside them.
    int bias = cell.bias.empty() ? -1 : ids.at(cell.bias);
    auto other = [&](int n) { return !pin_nets.count(n); };
    auto off_track = [&](int n) { return n != bias; };
    auto every = [](int) { return true; };
    std::vector<std::pair<std::string, std::vector<Rect>>> obstructions = {
        {"Metal1", slabs("Metal1", other)}, {"Via1", slabs("Via1", every)}, {"Metal2", slabs("Metal2", other)},
        {"Via2", slabs("Via2", every)}, {"Metal3", slabs("Metal3", off_track)}};
    bool obstructed = std::any_of(obstructions.begin(), obstructions.end(), [](const auto& o) { return !o.second.empty(); });
    if (obstructed) {
        out << "  OBS\n";
        for (const auto& [name, rects] : obstructions)
            if (!rects.empty()) layer("    ", name, rects);
        out << "  END\n";
    }
    out << "END " << cell.name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string shape_list(const CellLayout& cell, const Tech& tech) {
    std::ostringstream out;
    for (const MergedShape& shape : cell.merged) {
        GdsLayer layer = tech.layer(shape.layer);
        for (const Polygon& polygon : shape.polygons) {
            out << "polygon " << layer.layer << ' ' << layer.datatype;
            for (const Point& p : polygon) out << ' ' << p.x << ' ' << p.y;
            out << '\n';
        }
    }
    for (const Label& label : cell.labels) {
        GdsLayer layer = tech.layer(label.layer);
        out << "text " << layer.layer << ' ' << layer.datatype << ' ' << label.x << ' ' << label.y << ' ' << label.text << '\n';
    }
    for (const Shape& s : cell.shapes) {
        GdsLayer layer = tech.layer(s.layer);
        out << "unmerged " << layer.layer << ' ' << layer.datatype << ' ' << s.rect.x0 << ' ' << s.rect.y0 << ' '
            << s.rect.x1 << ' ' << s.rect.y1 << '\n';
    }
    return out.str();
}

BlockTracks free_block_tracks(const std::vector<Rect>& metal2, Coord width, Coord track_pitch, Coord site, Coord wire,
                              Coord space) {
    Coord step = std::gcd(track_pitch, site);
    std::optional<BlockTracks> worst;
    for (Coord offset = 0; offset < track_pitch; offset += step) {
        BlockTracks count;
        for (Coord x = offset; x < width; x += track_pitch) {
            ++count.total;
            Coord low = x - wire / 2 - space, high = x + wire / 2 + space;
            bool blocked = std::any_of(metal2.begin(), metal2.end(), [&](const Rect& r) { return r.x0 < high && r.x1 > low; });
            if (!blocked) ++count.free;
        }
        if (!worst || count.free < worst->free) worst = count;
    }
    return *worst;
}

std::string route_report(const CellLayout& cell, const Routing& routing, const Tech& tech) {
    std::vector<MergedShape> merged = merge_shapes(routing.shapes);
    std::stable_sort(merged.begin(), merged.end(), [&](const MergedShape& a, const MergedShape& b) {
        return cell.net_names.at(a.net) < cell.net_names.at(b.net);
    });

    std::ostringstream out;

    // the cell's Metal2 against a block's Metal2 tracks
    std::vector<Rect> metal2;
    for (const Shape& s : cell.shapes)
        if (s.layer == "Metal2.drawing") metal2.push_back(s.rect);
    double area = static_cast<double>(union_area(metal2)) / 1e6;
    BlockTracks tracks = free_block_tracks(metal2, cell.width, cell.block_track_pitch, cell.site, tech.rule("Mn_a"),
                                           tech.rule("Mn_b"));
    out << "metal2_area_um2 " << std::fixed << std::setprecision(3) << area << std::defaultfloat << '\n';
    out << "free_metal2_tracks " << tracks.free << " of " << tracks.total << '\n';
    for (const AccessRegion& region : routing.access)
        out << "access " << cell.net_names.at(region.net) << ' ' << microns(region.metal.x0) << ' '
            << microns(region.metal.y0) << ' ' << microns(region.metal.x1) << ' ' << microns(region.metal.y1) << '\n';

    for (const MergedShape& shape : merged) {
        const std::string& net = cell.net_names.at(shape.net);
        for (const Rect& r : shape.slabs)
            out << net << ' ' << shape.layer << ' ' << microns(r.x0) << ' ' << microns(r.y0) << ' ' << microns(r.x1)
                << ' ' << microns(r.y1) << '\n';
    }
    return out.str();
}

}  // namespace rasinel
