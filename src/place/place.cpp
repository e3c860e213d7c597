#include "place.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <optional>
#include <set>

namespace rasinel {

namespace {

Coord snap_down(Coord value, Coord grid) {
    Coord r = value % grid;
    if (r < 0) r += grid;
    return value - r;
}

Coord round_up(Coord value, Coord step) { return (value + step - 1) / step * step; }

}  // namespace

std::vector<bool> via_offsets(const Rect& region, Coord pad_width, Coord pad_height, Coord track_pitch, Coord site) {
    Coord step = std::gcd(track_pitch, site);
    std::vector<bool> fits(static_cast<std::size_t>(track_pitch / step), false);
    if (region.height() < pad_height) return fits;

    // via centres allowed in [low, high]; the tracks of offset j lie at j * step + m * track_pitch
    Coord low = region.x0 + pad_width / 2;
    Coord high = region.x1 - (pad_width - pad_width / 2);
    for (std::size_t j = 0; j < fits.size(); ++j) {
        Coord offset = step * static_cast<Coord>(j);
        Coord above = low - offset;
        Coord m = above >= 0 ? (above + track_pitch - 1) / track_pitch : -(-above / track_pitch);
        fits[j] = offset + m * track_pitch <= high;
    }
    return fits;
}

void RowTemplate::derive(const Tech& tech) {
    Coord contact = tech.rule("Cnt_a");
    Coord active_enclosure = tech.rule("Cnt_c");
    Coord gate_pad = contact + 2 * tech.rule("Cnt_d");
    Coord contact_to_active = contact / 2 + tech.rule("Cnt_e");
    Coord pad_half = (tech.rule("V1_a") + 2 * tech.rule("V1_c")) / 2;

    // ties and implants at the rails
    tap_half = contact / 2 + active_enclosure;
    tap_implant_half = std::max(tap_half + tech.rule("pSD_c1"), contact / 2 + tech.rule("Cnt_g2"));
    nmos_bottom = tap_implant_half + tech.rule("pSD_j");
    pmos_implant_top = height - tap_half - tech.rule("pSD_d1");
    pmos_top = pmos_implant_top - tech.rule("pSD_i");

    // gate contacts: NMOS on the fourth template track, PMOS one poly pad and space above
    nmos_contact_track = track_pitch / 2 + 3 * track_pitch;
    pmos_contact_track = nmos_contact_track + gate_pad + tech.rule("Gat_b");
    nmos_max_width = nmos_contact_track - contact_to_active - nmos_bottom;
    pmos_max_width = pmos_top - pmos_contact_track - contact_to_active;

    // The well edge lies as close to the widest PMOS as the rules allow. Where the NWell overhangs a neighbour,
    // a lower edge came within NW.d of the kit cells' NMOS, whose own wells end at 1.75 um.
    Coord nmos_top = nmos_bottom + nmos_max_width;
    Coord pmos_bottom = pmos_top - pmos_max_width;
    well_bottom = snap_down(pmos_bottom - std::max(tech.rule("NW_c"), tech.rule("pSD_i")), tech.grid());
    if (well_bottom - nmos_top < std::max(tech.rule("NW_d"), tech.rule("pSD_j")) ||
        pmos_bottom - well_bottom < std::max(tech.rule("NW_c"), tech.rule("pSD_i")))
        throw PlaceError("row template: no room for the well edge between NMOS and PMOS");

    first_strap = tech.gate_pitch() / 2;
    Coord first_active = first_strap - contact / 2 - active_enclosure;
    if (2 * first_active < tech.rule("Act_b"))
        throw PlaceError("row template: first diffusion too close to the cell side");
    implant_overhang = std::max<Coord>(0, tech.rule("pSD_c") - first_active);
    well_overhang = tech.rule("NW_e");

    // the template tracks below the NMOS gate contacts, then upwards from the PMOS gate contacts
    tracks.clear();
    for (Coord y = track_pitch / 2 + track_pitch; y <= nmos_contact_track; y += track_pitch) tracks.push_back(y);
    Coord rail_bottom = height - rail_width / 2;
    for (Coord y = pmos_contact_track; y + pad_half + tech.rule("M1_b") <= rail_bottom; y += track_pitch)
        tracks.push_back(y);
}

Placement place(const Stick& stick, const Tech& tech) {
    Placement p;
    p.cell = stick.cell;
    p.row.derive(tech);
    const RowTemplate& row = p.row;
    p.height = row.height;

    // nets
    auto add_net = [&](const std::string& name) {
        if (p.net_ids.count(name)) return;
        p.net_ids[name] = static_cast<int>(p.net_names.size());
        p.net_names.push_back(name);
    };
    for (const auto& port : stick.ports) add_net(port);
    add_net(stick.power);
    add_net(stick.ground);
    for (const auto& [name, net] : stick.nets) add_net(name);
    p.power = p.net(stick.power);
    p.ground = p.net(stick.ground);
    for (const auto& port : stick.ports)
        if (!stick.is_supply(port)) p.pins.push_back(p.net(port));

    auto where = [&](int line) { return stick.file + ":" + std::to_string(line) + ": "; };

    // the router takes every net as free, so a pair or self net would lose its symmetry without notice
    for (const auto& [name, net] : stick.nets)
        if (net.symmetry != SymmetryClass::free)
            throw PlaceError(where(net.line) + "net " + name + " is a pair or self net, and mirrored routing is not built yet");

    Coord pitch = tech.gate_pitch();
    Coord half = pitch / 2;
    Coord contact = tech.rule("Cnt_a");
    Coord min_width = contact + 2 * tech.rule("Cnt_c");

    std::vector<const Device*> by_line;
    for (const auto& [name, device] : stick.devices) by_line.push_back(&device);
    std::sort(by_line.begin(), by_line.end(), [](const Device* a, const Device* b) { return a->line < b->line; });
    for (const Device* entry : by_line) {
        const Device& device = *entry;
        const std::string& name = device.name;
        if (device.length != tech.rule("Gat_a"))
            throw PlaceError(where(device.line) + "device " + name +
                             ": l must be the minimum gate length, columns are on the contacted pitch");
        Coord max_width = device.type == DeviceType::pmos ? row.pmos_max_width : row.nmos_max_width;
        if (device.width < min_width || device.width > max_width)
            throw PlaceError(where(device.line) + "device " + name + ": w = " + microns(device.width) + " um must lie between " +
                             microns(min_width) + " and " + microns(max_width) + " um; use parallel devices");
    }

    // slots and orientation
    struct Last {
        int column = -1;
        int slot = -1;
        int right = -1;
    };
    Last last[2];  // 0 nmos, 1 pmos
    int slot = -1;
    auto row_device = [&](std::size_t c, int r) -> const Device* {
        const auto& entry = r == 1 ? stick.columns[c].pmos : stick.columns[c].nmos;
        return entry ? &stick.device(*entry) : nullptr;
    };

    struct Bridge {
        bool pmos;
        Coord x_left, x_right;
        int net;
    };
    std::vector<Bridge> bridges;

    for (std::size_t c = 0; c < stick.columns.size(); ++c) {
        bool gap = false;
        for (int r = 0; r < 2; ++r) {
            const Device* cur = row_device(c, r);
            if (!cur || last[r].column != static_cast<int>(c) - 1 || c == 0) continue;
            int right = last[r].right;
            if (p.net(cur->source) != right && p.net(cur->drain) != right) gap = true;
        }
        slot += gap ? 2 : 1;

        for (int r = 0; r < 2; ++r) {
            const Device* cur = row_device(c, r);
            if (!cur) continue;
            PlacedDevice placed;
            placed.name = cur->name;
            placed.pmos = r == 1;
            placed.slot = slot;
            placed.gate_net = p.net(cur->gate);
            int source = p.net(cur->source), drain = p.net(cur->drain);

            bool adjacent = c > 0 && last[r].column == static_cast<int>(c) - 1;
            if (adjacent && source == last[r].right) {
                placed.flipped = false;
            } else if (adjacent && drain == last[r].right) {
                placed.flipped = true;
            } else {
                placed.flipped = false;
                if (c + 1 < stick.columns.size()) {
                    if (const Device* next = row_device(c + 1, r)) {
                        std::set<int> next_nets = {p.net(next->source), p.net(next->drain)};
                        if (!next_nets.count(drain) && next_nets.count(source)) placed.flipped = true;
                    }
                }
            }
            placed.left_net = placed.flipped ? drain : source;
            placed.right_net = placed.flipped ? source : drain;

            if (adjacent && gap && placed.left_net == last[r].right)
                bridges.push_back({r == 1, pitch * last[r].slot + pitch + half, pitch * slot + half, placed.left_net});

            last[r] = {static_cast<int>(c), slot, placed.right_net};
            p.devices.push_back(placed);
        }
    }
    p.slots = slot + 1;
    p.width = round_up(pitch * (p.slots + 1), row.site);

    auto gate_x = [&](int s) { return pitch * (s + 1); };

    // straps
    std::map<std::pair<int, Coord>, Strap> straps;
    std::set<std::pair<int, Coord>> merged;
    for (const PlacedDevice& d : p.devices) {
        Coord width = stick.device(d.name).width;
        for (int side = 0; side < 2; ++side) {
            Coord x = gate_x(d.slot) + (side == 0 ? -half : half);
            int net = side == 0 ? d.left_net : d.right_net;
            auto key = std::make_pair(d.pmos ? 1 : 0, x);
            auto it = straps.find(key);
            if (it == straps.end()) {
                Strap strap;
                strap.net = net;
                strap.pmos = d.pmos;
                strap.x = x;
                strap.height = width;
                straps[key] = strap;
            } else {
                if (it->second.net != net) throw PlaceError("internal: shared diffusion of two nets at " + d.name);
                it->second.height = std::min(it->second.height, width);
            }
        }
    }
    for (const Bridge& b : bridges) merged.insert({b.pmos ? 1 : 0, b.x_right});

    // a strap is contacted when its net reaches anything else
    std::map<int, int> reach;
    for (const PlacedDevice& d : p.devices) reach[d.gate_net]++;
    for (const auto& [key, strap] : straps)
        if (!merged.count(key)) reach[strap.net]++;
    for (const auto& port : stick.ports) reach[p.net(port)] += 2;

    Coord contact_space = tech.rule("Cnt_b");
    Coord active_enclosure = tech.rule("Cnt_c");
    Coord endcap = tech.rule("M1_c1");
    Coord m1_space = tech.rule("M1_b");
    Coord pad_width = tech.rule("V1_a") + 2 * tech.rule("V1_c1");
    Coord pad_height = tech.rule("V1_a") + 2 * tech.rule("V1_c");
    Coord gate_pad = contact + 2 * tech.rule("Cnt_d");
    Coord gate_endcap = tech.rule("Gat_c");
    Coord gate_width = tech.rule("Gat_a");
    Coord source_extension = tech.rule("Act_c");

    auto add = [&](const std::string& layer, const Rect& rect, int net = -1) { p.shapes.push_back({layer, rect, net}); };

    // straps keep their Metal1 one spacing clear of the gate contact pads
    Coord nmos_metal_top = row.nmos_contact_track - pad_height / 2 - m1_space;
    Coord nmos_metal_limit = row.tracks[1] - pad_height / 2 - m1_space;  // keeps the second track free
    Coord pmos_metal_bottom = row.pmos_contact_track + pad_height / 2 + m1_space;

    std::map<int, std::vector<Rect>> rail_straps;
    for (auto& [key, strap] : straps) {
        Coord bottom = strap.pmos ? row.pmos_top - strap.height : row.nmos_bottom;
        Coord top = strap.pmos ? row.pmos_top : row.nmos_bottom + strap.height;
        add("Activ.drawing", {strap.x - contact / 2 - active_enclosure, bottom, strap.x + contact / 2 + active_enclosure, top});

        bool supply = strap.net == p.power || strap.net == p.ground;
        strap.contacted = !merged.count(key) && (supply || reach[strap.net] >= 2);
        if (!strap.contacted) continue;

        // inner straps take one contact at the rail side, which frees a Metal1 track across the devices
        bool full = std::find(stick.ports.begin(), stick.ports.end(), p.net_names[strap.net]) != stick.ports.end() && !supply;
        std::vector<Coord> contact_bottoms;
        if (!strap.pmos) {
            for (Coord y = bottom + active_enclosure; y + contact <= top - active_enclosure && y + contact + endcap <= nmos_metal_top;
                 y += contact + contact_space)
                contact_bottoms.push_back(y);
        } else {
            for (Coord y = top - active_enclosure - contact; y >= bottom + active_enclosure && y - endcap >= pmos_metal_bottom;
                 y -= contact + contact_space)
                contact_bottoms.push_back(y);
        }
        if (!full && contact_bottoms.size() > 1) contact_bottoms.resize(1);
        if (contact_bottoms.empty()) throw PlaceError("internal: no room for a contact at x " + std::to_string(strap.x));
        Coord low = *std::min_element(contact_bottoms.begin(), contact_bottoms.end());
        Coord high = *std::max_element(contact_bottoms.begin(), contact_bottoms.end()) + contact;
        for (Coord y : contact_bottoms) add("Cont.drawing", {strap.x - contact / 2, y, strap.x + contact / 2, y + contact});

        Rect metal{strap.x - contact / 2, low - endcap, strap.x + contact / 2, high + endcap};
        if (contact_bottoms.size() == 1) {
            // a lone contact gets a pad as wide as the straps' spacing allows, tall enough for the minimum area
            Coord width = pitch - m1_space;
            Coord height = round_up(static_cast<Coord>(std::ceil(tech.rule_value("M1_d") * 1e6 / width)), tech.grid());
            Coord centre = (low + high) / 2;
            metal = {strap.x - width / 2, centre - height / 2, strap.x + width / 2, centre - height / 2 + height};
            if (!strap.pmos && metal.y1 > nmos_metal_limit) metal = {metal.x0, nmos_metal_limit - height, metal.x1, nmos_metal_limit};
            metal.y0 = snap_down(metal.y0, tech.grid());
            metal.y1 = metal.y0 + height;
        }
        if (strap.net == p.ground && !strap.pmos) metal.y0 = 0;
        if (strap.net == p.power && strap.pmos) metal.y1 = row.height;
        strap.metal = metal;
        p.fixed_metal1.push_back({"Metal1.drawing", metal, strap.net});
        bool rail_strap = (strap.net == p.ground && !strap.pmos) || (strap.net == p.power && strap.pmos);
        if (rail_strap) rail_straps[strap.net].push_back(metal);
        else p.terminals[strap.net].push_back({metal});
    }
    for (auto& [key, strap] : straps) p.straps.push_back(strap);

    for (const Bridge& b : bridges) {
        auto left = straps.at({b.pmos ? 1 : 0, b.x_left});
        auto right = straps.at({b.pmos ? 1 : 0, b.x_right});
        Coord height = std::min(left.height, right.height);
        Coord bottom = b.pmos ? row.pmos_top - height : row.nmos_bottom;
        add("Activ.drawing", {b.x_left, bottom, b.x_right, bottom + height});
    }

    // devices: gate diffusion and poly
    std::map<int, std::pair<const PlacedDevice*, const PlacedDevice*>> by_slot;  // nmos, pmos
    for (const PlacedDevice& d : p.devices) {
        Coord width = stick.device(d.name).width;
        Coord x = gate_x(d.slot);
        Coord bottom = d.pmos ? row.pmos_top - width : row.nmos_bottom;
        Coord reach_x = gate_width / 2 + source_extension;
        add("Activ.drawing", {x - reach_x, bottom, x + reach_x, bottom + width});
        if (d.pmos) by_slot[d.slot].second = &d;
        else by_slot[d.slot].first = &d;
    }

    auto gate_contact = [&](Coord x, Coord y, int net) {
        add("GatPoly.drawing", centred(x, y, gate_pad, gate_pad));
        add("Cont.drawing", centred(x, y, contact, contact));
        Rect metal = centred(x, y, pad_width, pad_height);
        p.fixed_metal1.push_back({"Metal1.drawing", metal, net});
        p.terminals[net].push_back({metal});
    };

    for (const auto& [s, pair] : by_slot) {
        const PlacedDevice* n = pair.first;
        const PlacedDevice* pm = pair.second;
        Coord x = gate_x(s);
        Coord left = x - gate_width / 2, right = x + gate_width / 2;
        if (n && pm && n->gate_net == pm->gate_net) {
            add("GatPoly.drawing", {left, row.nmos_bottom - gate_endcap, right, row.pmos_top + gate_endcap});
            gate_contact(x, row.nmos_contact_track, n->gate_net);
            continue;
        }
        if (n) {
            add("GatPoly.drawing", {left, row.nmos_bottom - gate_endcap, right, row.nmos_contact_track});
            gate_contact(x, row.nmos_contact_track, n->gate_net);
        }
        if (pm) {
            add("GatPoly.drawing", {left, row.pmos_contact_track, right, row.pmos_top + gate_endcap});
            gate_contact(x, row.pmos_contact_track, pm->gate_net);
        }
    }

    // rails, ties, wells and implants
    Coord rail_half = row.rail_width / 2;
    Rect ground_rail{0, -rail_half, p.width, rail_half};
    Rect power_rail{0, row.height - rail_half, p.width, row.height + rail_half};
    p.fixed_metal1.push_back({"Metal1.drawing", ground_rail, p.ground});
    p.fixed_metal1.push_back({"Metal1.drawing", power_rail, p.power});
    rail_straps[p.ground].push_back(ground_rail);
    rail_straps[p.power].push_back(power_rail);
    for (auto& [net, group] : rail_straps) p.terminals[net].insert(p.terminals[net].begin(), group);

    add("Activ.drawing", {0, -row.tap_half, p.width, row.tap_half});
    add("Activ.drawing", {0, row.height - row.tap_half, p.width, row.height + row.tap_half});
    for (Coord x = row.site / 2; x < p.width; x += row.site) {
        add("Cont.drawing", centred(x, 0, contact, contact));
        add("Cont.drawing", centred(x, row.height, contact, contact));
    }
    Coord overhang = row.implant_overhang;
    add("pSD.drawing", {-overhang, -row.tap_implant_half, p.width + overhang, row.tap_implant_half});
    add("pSD.drawing", {-overhang, row.well_bottom, p.width + overhang, row.pmos_implant_top});
    add("NWell.drawing", {-row.well_overhang, row.well_bottom, p.width + row.well_overhang,
                          row.height + row.tap_half + row.well_overhang});
    add("prBoundary.boundary", {0, 0, p.width, row.height});

    // routing grid and order
    for (Coord x = row.first_strap; x + row.first_strap <= p.width; x += half) p.xs.push_back(x);
    p.ys = row.tracks;

    std::set<int> ordered;
    for (const std::string& name : stick.order) {
        int id = p.net(name);
        if (ordered.insert(id).second) p.route_order.push_back(id);
    }
    std::vector<std::pair<std::string, int>> rest;
    for (const auto& [id, rects] : p.terminals)
        if (!ordered.count(id) && rects.size() >= 2) rest.push_back({p.net_names[id], id});
    std::sort(rest.begin(), rest.end());
    for (const auto& [name, id] : rest) p.route_order.push_back(id);
    return p;
}

}  // namespace rasinel
