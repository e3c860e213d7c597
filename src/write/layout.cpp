#include "layout.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <set>
#include <sstream>

namespace rasinel {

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

CellLayout assemble(const Stick& stick, const Placement& placement, const Routing& routing) {
    CellLayout cell;
    cell.name = placement.cell;
    cell.width = placement.width;
    cell.height = placement.height;
    cell.ports = stick.ports;
    cell.directions = stick.pin_directions;
    cell.power = stick.power;
    cell.ground = stick.ground;
    cell.net_names = placement.net_names;

    cell.shapes = placement.shapes;
    for (const Shape& s : placement.fixed_metal1) cell.shapes.push_back(s);
    for (const Shape& s : routing.shapes) cell.shapes.push_back(s);

    // pins: the rails for the supplies, every Metal1 shape of a signal port
    for (const std::string& port : stick.ports) {
        int net = placement.net(port);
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
                                  [](const Shape& a, const Shape& b) { return a.layer == b.layer && a.rect == b.rect; }),
                      cell.shapes.end());
    return cell;
}

namespace {

class Stream {
public:
    void record(int type, int data, const std::string& payload = {}) {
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

    for (const Shape& shape : cell.shapes) {
        GdsLayer layer = tech.layer(shape.layer);
        const Rect& r = shape.rect;
        s.record(0x08, 0x00);
        s.record(0x0D, 0x02, Stream::int2({layer.layer}));
        s.record(0x0E, 0x02, Stream::int2({layer.datatype}));
        s.record(0x10, 0x03, Stream::int4({r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0}));
        s.record(0x11, 0x00);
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
    auto rect = [&](const Rect& r) {
        out << "        RECT " << microns(r.x0) << ' ' << microns(r.y0) << ' ' << microns(r.x1) << ' ' << microns(r.y1)
            << " ;\n";
    };
    std::map<std::string, int> ids;
    for (std::size_t i = 0; i < cell.net_names.size(); ++i) ids[cell.net_names[i]] = static_cast<int>(i);

    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << microns(cell.width) << " BY " << microns(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n  SITE CoreSite ;\n";

    std::set<int> pin_nets;
    for (const std::string& port : cell.ports) {
        int net = ids.at(port);
        pin_nets.insert(net);
        bool supply = port == cell.power || port == cell.ground;
        out << "  PIN " << port << "\n";
        if (supply) {
            out << "    DIRECTION INOUT ;\n";
            out << "    USE " << (port == cell.power ? "POWER" : "GROUND") << " ;\n";
            out << "    SHAPE ABUTMENT ;\n";
        } else {
            std::string direction = cell.directions.count(port) ? cell.directions.at(port) : "input";
            out << "    DIRECTION " << (direction == "output" ? "OUTPUT" : "INPUT") << " ;\n";
            out << "    USE SIGNAL ;\n";
        }
        out << "    PORT\n      LAYER Metal1 ;\n";
        for (const Shape& s : cell.shapes)
            if (s.layer == "Metal1.drawing" && s.net == net) rect(s.rect);
        out << "    END\n  END " << port << "\n";
    }

    out << "  OBS\n    LAYER Metal1 ;\n";
    for (const Shape& s : cell.shapes)
        if (s.layer == "Metal1.drawing" && !pin_nets.count(s.net)) rect(s.rect);
    out << "    LAYER Metal2 ;\n";
    for (const Shape& s : cell.shapes)
        if (s.layer == "Metal2.drawing") rect(s.rect);
    out << "  END\nEND " << cell.name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string shape_list(const CellLayout& cell, const Tech& tech) {
    std::ostringstream out;
    for (const Shape& s : cell.shapes) {
        GdsLayer layer = tech.layer(s.layer);
        out << "box " << layer.layer << ' ' << layer.datatype << ' ' << s.rect.x0 << ' ' << s.rect.y0 << ' ' << s.rect.x1
            << ' ' << s.rect.y1 << '\n';
    }
    for (const Label& label : cell.labels) {
        GdsLayer layer = tech.layer(label.layer);
        out << "text " << layer.layer << ' ' << layer.datatype << ' ' << label.x << ' ' << label.y << ' ' << label.text << '\n';
    }
    return out.str();
}

std::string route_report(const CellLayout& cell, const Routing& routing) {
    std::ostringstream out;
    for (const Shape& s : routing.shapes) {
        out << cell.net_names.at(s.net) << ' ' << s.layer << ' ' << microns(s.rect.x0) << ' ' << microns(s.rect.y0) << ' '
            << microns(s.rect.x1) << ' ' << microns(s.rect.y1) << '\n';
    }
    return out.str();
}

}  // namespace rasinel
