#include "place.hpp"

#include <algorithm>
#include <array>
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

    // the resistor band's implants keep pSD.b and EXTB.c from the ties' pSD and the PMOS pSD, and stay out of NWell
    Coord implant_space = std::max(tech.rule("pSD_b"), tech.rule("EXTB_c"));
    band_implant_bottom = tap_implant_half + implant_space;
    band_implant_top = height - tap_half - tech.rule("NW_e");
    band_gap = std::max(implant_overhang + implant_space, well_overhang);

    // the bias line of a differential cell lies on Metal3 track 2, wide enough to hold a Via2 with M3.c
    bias_track = 2 * track_pitch;
    bias_width = std::max(tech.rule("Mn_a"), tech.rule("Vn_a") + 2 * tech.rule("Mn_c"));

    // the template tracks below the NMOS gate contacts, then upwards from the PMOS gate contacts
    tracks.clear();
    for (Coord y = track_pitch / 2 + track_pitch; y <= nmos_contact_track; y += track_pitch) tracks.push_back(y);
    Coord rail_bottom = height - rail_width / 2;
    for (Coord y = pmos_contact_track; y + pad_half + tech.rule("M1_b") <= rail_bottom; y += track_pitch)
        tracks.push_back(y);
}

namespace {

// the height at which Metal1 of this width meets M1.d, on the grid
Coord least_metal1_height(const Tech& tech, Coord width) {
    return round_up(static_cast<Coord>(std::ceil(tech.rule_value("M1_d") * 1e6 / width)), tech.grid());
}

// bars of one unit side by side under one SalBlock and one pSD and EXTBlock
struct Run {
    Rect salblock;
    Rect implant;
};

// Bars stand upright right of the columns, centred on routing columns, and a run of bars of one unit shares its
// SalBlock, pSD and EXTBlock. Each string starts at the plus end, and its units are joined head to head on
// alternate ends.
std::vector<Run> place_band(const Stick& stick, const Tech& tech, Placement& p, Coord left) {
    const RowTemplate& row = p.row;
    Coord grid = tech.grid();
    Coord half = tech.gate_pitch() / 2;
    Coord contact = tech.rule("Cnt_a");
    Coord contact_space = tech.rule("Cnt_b");
    Coord poly_enclosure = tech.rule("Cnt_d");
    Coord salblock_to_contact = tech.rule("Rppd_c");
    Coord end_implant = std::max(tech.rule("Rppd_b"), tech.rule("Rppd_d"));
    Coord salblock_overhang = tech.rule("Sal_c");
    Coord side_implant = std::max(end_implant, salblock_overhang);
    Coord endcap = tech.rule("M1_c1");
    Coord m1_space = tech.rule("M1_b");
    Coord node_width = tech.rule("V1_a") + 2 * tech.rule("V1_c1");
    Coord node_height = tech.rule("V1_a") + 2 * tech.rule("V1_c");
    Coord run_gap = std::max(2 * salblock_overhang + tech.rule("Sal_b"),
                             2 * side_implant + std::max(tech.rule("pSD_b"), tech.rule("EXTB_b")));

    // from the implant bottom: the head contact, Rppd.c to the SalBlock, the body, and the same again above it
    Coord poly_bottom = row.band_implant_bottom + end_implant;
    Coord bottom_contact = poly_bottom + poly_enclosure;
    Coord body_bottom = bottom_contact + contact + salblock_to_contact;
    Coord longest = row.band_implant_top - end_implant - poly_enclosure - contact - salblock_to_contact - body_bottom;
    Coord rail_clear = row.rail_width / 2 + m1_space;

    auto nearest_track = [&](Coord y) {
        return *std::min_element(row.tracks.begin(), row.tracks.end(),
                                 [&](Coord a, Coord b) { return std::llabs(a - y) < std::llabs(b - y); });
    };

    // a head's Metal1 covers its contacts with M1.c1, reaches the nearest track's routing node and meets M1.d
    auto head = [&](Coord centre, Coord contacts_x0, Coord contacts_x1, Coord contact_y, bool grow_up) {
        Rect pad{contacts_x0 - endcap, contact_y - endcap, contacts_x1 + endcap, contact_y + contact + endcap};
        if (pad.width() < node_width) {
            pad.x0 = centre - node_width / 2;
            pad.x1 = pad.x0 + node_width;
        }
        Coord track = nearest_track(contact_y + contact / 2);
        pad.y0 = std::min(pad.y0, track - node_height / 2);
        pad.y1 = std::max(pad.y1, track - node_height / 2 + node_height);
        Coord least = least_metal1_height(tech, pad.width());
        if (pad.height() < least) {
            if (grow_up) pad.y1 = pad.y0 + least;
            else pad.y0 = pad.y1 - least;
        }
        return pad;
    };

    std::vector<const Resistor*> by_line;
    for (const auto& [name, resistor] : stick.resistors) by_line.push_back(&resistor);
    std::sort(by_line.begin(), by_line.end(), [](const Resistor* a, const Resistor* b) { return a->line < b->line; });

    std::vector<Run> runs;
    Coord centre = 0;
    int link = 0;
    for (const Resistor* resistor : by_line) {
        std::string where = stick.file + ":" + std::to_string(resistor->line) + ": resistor " + resistor->name + ": ";
        Coord w = resistor->width;
        if (resistor->length > longest)
            throw PlaceError(where + "l = " + microns(resistor->length) + " um is longer than the band's " + microns(longest) +
                             " um; use series units");
        Coord body_top = body_bottom + resistor->length;
        Coord top_contact = body_top + salblock_to_contact;
        Coord poly_top = top_contact + contact + poly_enclosure;

        // contacts across the bar on the contact pitch, centred; a bar of odd width leans left by half a grid step
        Coord count = std::max<Coord>(1, (w - 2 * poly_enclosure + contact_space) / (contact + contact_space));
        Coord span = count * contact + (count - 1) * contact_space;
        Coord inset = snap_down((w - span) / 2, grid);
        Coord left_half = round_up((w + 1) / 2, grid);
        Coord pitch = round_up(std::max(w + tech.rule("Gat_b"), std::max(span + 2 * endcap, node_width) + m1_space), half);

        bool first = runs.empty() || p.bars.back().body.width() != w || p.bars.back().body.y1 != body_top;
        if (first) {
            Coord least = runs.empty() ? left + row.band_gap + side_implant : runs.back().implant.x1 + run_gap - side_implant;
            runs.push_back({{0, body_bottom, 0, body_top}, {0, row.band_implant_bottom, 0, poly_top + end_implant}});
            centre = round_up(least + left_half, half);
            runs.back().salblock.x0 = centre - left_half - salblock_overhang;
            runs.back().implant.x0 = centre - left_half - side_implant;
        }

        // a supply end lies at its own rail, so a string between the supplies needs an odd count
        int plus = p.net(resistor->plus), minus = p.net(resistor->minus);
        bool odd = resistor->series % 2 == 1;
        bool up = true;
        if (plus == p.power) up = false;
        else if (plus != p.ground && minus == p.power) up = odd;
        else if (plus != p.ground && minus == p.ground) up = !odd;
        bool minus_top = odd ? up : !up;
        if ((minus == p.power && !minus_top) || (minus == p.ground && minus_top))
            throw PlaceError(where + "a string between the supplies needs an odd series count");

        for (int string = 0; string < resistor->parallel; ++string) {
            int end = plus;
            for (int k = 0; k < resistor->series; ++k) {
                if (!first) centre += pitch;
                first = false;
                Coord x0 = centre - left_half;
                Bar bar;
                bar.resistor = resistor->name;
                bar.string = string;
                bar.unit = k;
                bar.poly = {x0, poly_bottom, x0 + w, poly_top};
                bar.body = {x0, body_bottom, x0 + w, body_top};
                for (Coord y : {bottom_contact, top_contact})
                    for (Coord x = x0 + inset; x < x0 + inset + span; x += contact + contact_space)
                        bar.contacts.push_back({x, y, x + contact, y + contact});
                bar.bottom_head = head(centre, x0 + inset, x0 + inset + span, bottom_contact, true);
                bar.top_head = head(centre, x0 + inset, x0 + inset + span, top_contact, false);
                if (bar.bottom_head.y0 < rail_clear || bar.top_head.y1 > row.height - rail_clear)
                    throw PlaceError(where + "internal: a head comes within M1.b of a rail");

                // units run up and down in turn from the plus end
                int next = minus;
                if (k + 1 < resistor->series) {
                    std::string name = resistor->name + "/" + std::to_string(++link);
                    p.net_ids[name] = static_cast<int>(p.net_names.size());
                    p.net_names.push_back(name);
                    next = p.net(name);
                }
                bool rising = (k % 2 == 0) == up;
                bar.bottom_net = rising ? end : next;
                bar.top_net = rising ? next : end;
                end = next;
                runs.back().salblock.x1 = x0 + w + salblock_overhang;
                runs.back().implant.x1 = x0 + w + side_implant;
                p.bars.push_back(bar);
            }
        }
    }
    return runs;
}

// The terminals of a pair net mirrored about the axis must be its partner's, and a self net's its own, on the
// placed geometry: a diffusion break or an orientation that the stick's columns do not show moves a strap.
void check_mirrored(const Stick& stick, const Placement& p, const Tech& tech) {
    std::map<int, std::vector<Rect>> metal;
    for (const Shape& s : p.fixed_metal1) metal[s.net].push_back(s.rect);
    auto mirror_all = [&](std::vector<Rect> rects) {
        for (Rect& r : rects) r = mirrored(r, p.axis2);
        std::sort(rects.begin(), rects.end());
        return rects;
    };
    auto sorted = [](std::vector<Rect> rects) {
        std::sort(rects.begin(), rects.end());
        return rects;
    };

    Coord pitch = tech.gate_pitch();
    std::map<std::pair<bool, Coord>, const PlacedDevice*> at;
    for (const PlacedDevice& d : p.devices) at[{d.pmos, pitch * (d.slot + 1)}] = &d;

    for (const auto& [name, net] : stick.nets) {
        if (net.symmetry == SymmetryClass::free) continue;
        int id = p.net(name);
        int other = net.symmetry == SymmetryClass::pair ? p.net(net.partner) : id;
        std::string where = stick.file + ":" + std::to_string(net.line) + ": ";
        std::string what = net.symmetry == SymmetryClass::pair ? "pair net " + name + " is not the mirror image of " + net.partner
                                                               : "self net " + name + " is not its own mirror image";

        // a pair net and its mirror image would meet wherever one of them crosses the axis
        if (net.symmetry == SymmetryClass::pair) {
            bool left = false, right = false;
            for (const Rect& r : metal[id]) {
                if (2 * r.x0 < p.axis2) left = true;
                if (2 * r.x1 > p.axis2) right = true;
            }
            if (left && right) throw PlaceError(where + "pair net " + name + " has terminals on both sides of the axis; declare it free");
        }

        bool same = mirror_all(metal[id]) == sorted(metal[other]);
        for (const PlacedDevice& d : p.devices) {
            if (d.gate_net != id && d.left_net != id && d.right_net != id) continue;
            auto found = at.find({d.pmos, p.axis2 - pitch * (d.slot + 1)});
            if (found == at.end() || stick.device(found->second->name).width != stick.device(d.name).width) same = false;
        }
        if (!same) throw PlaceError(where + what + " in the placed columns");
    }
}

}  // namespace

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
    p.differential = stick.cell_template == CellTemplate::differential;
    if (!stick.bias.empty()) p.bias = p.net(stick.bias);
    for (const auto& port : stick.ports)
        if (!stick.is_supply(port) && !stick.is_bias(port)) p.pins.push_back(p.net(port));

    auto where = [&](int line) { return stick.file + ":" + std::to_string(line) + ": "; };

    for (const auto& [name, net] : stick.nets) {
        if (net.symmetry == SymmetryClass::pair) p.partners[p.net(name)] = p.net(net.partner);
        if (net.symmetry == SymmetryClass::self) p.self_nets.insert(p.net(name));
    }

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

    // orientation: greedy from the left, except that a device whose mirror column lies left of it mirrors that
    // column's device, so that the strap facing the axis on one side faces it on the other
    int columns = static_cast<int>(stick.columns.size());
    std::optional<long> twice;
    if (stick.axis) twice = std::lround(*stick.axis * 2);
    auto mirror_column = [&](int c) { return twice ? static_cast<int>(*twice - c) : -1; };
    auto mirror_net = [&](int net) {
        auto found = p.partners.find(net);
        return found == p.partners.end() ? net : found->second;
    };
    auto row_device = [&](int c, int r) -> const Device* {
        const auto& entry = r == 1 ? stick.columns[c].pmos : stick.columns[c].nmos;
        return entry ? &stick.device(*entry) : nullptr;
    };

    std::vector<std::array<std::optional<PlacedDevice>, 2>> placed(columns);  // nmos, pmos
    for (int c = 0; c < columns; ++c) {
        for (int r = 0; r < 2; ++r) {
            const Device* cur = row_device(c, r);
            if (!cur) continue;
            PlacedDevice d;
            d.name = cur->name;
            d.pmos = r == 1;
            d.gate_net = p.net(cur->gate);
            int source = p.net(cur->source), drain = p.net(cur->drain);
            int m = mirror_column(c);
            const PlacedDevice* partner = m >= 0 && m < c && placed[m][r] ? &*placed[m][r] : nullptr;
            const PlacedDevice* previous = c > 0 && placed[c - 1][r] ? &*placed[c - 1][r] : nullptr;
            if (partner) {
                int facing = mirror_net(partner->left_net);
                if (drain == facing) d.flipped = false;
                else if (source == facing) d.flipped = true;
                else d.flipped = !partner->flipped;
            } else if (previous && source == previous->right_net) {
                d.flipped = false;
            } else if (previous && drain == previous->right_net) {
                d.flipped = true;
            } else if (c + 1 < columns) {
                if (const Device* next = row_device(c + 1, r)) {
                    std::set<int> next_nets = {p.net(next->source), p.net(next->drain)};
                    d.flipped = !next_nets.count(drain) && next_nets.count(source);
                }
            }
            d.left_net = d.flipped ? drain : source;
            d.right_net = d.flipped ? source : drain;
            placed[c][r] = d;
        }
    }

    // a break where neighbours of one row face different nets, and its mirror image about the axis
    std::vector<bool> needed(columns, false), breaks(columns, false);
    for (int c = 1; c < columns; ++c)
        for (int r = 0; r < 2; ++r)
            if (placed[c][r] && placed[c - 1][r] && placed[c][r]->left_net != placed[c - 1][r]->right_net) needed[c] = true;
    for (int c = 1; c < columns; ++c) {
        int mirror = twice ? static_cast<int>(*twice + 1 - c) : -1;
        breaks[c] = needed[c] || (mirror >= 1 && mirror < columns && needed[mirror]);
    }

    struct Bridge {
        bool pmos;
        Coord x_left, x_right;
        int net;
    };
    std::vector<Bridge> bridges;
    std::vector<int> column_slots(columns);
    int slot = -1;
    for (int c = 0; c < columns; ++c) {
        slot += breaks[c] ? 2 : 1;
        column_slots[c] = slot;
        for (int r = 0; r < 2; ++r) {
            if (!placed[c][r]) continue;
            placed[c][r]->slot = slot;
            if (breaks[c] && placed[c - 1][r] && placed[c][r]->left_net == placed[c - 1][r]->right_net)
                bridges.push_back({r == 1, pitch * column_slots[c - 1] + pitch + half, pitch * slot + half, placed[c][r]->left_net});
            p.devices.push_back(*placed[c][r]);
        }
    }
    p.slots = slot + 1;

    // twice the axis x, the same for every pair of mirrored columns
    if (twice) {
        int left = static_cast<int>(*twice / 2), right = static_cast<int>(*twice - left);
        if (left < 0 || right >= columns)
            throw PlaceError(stick.file + ":" + std::to_string(stick.axis_line) + ": the axis lies outside the columns");
        p.axis2 = pitch * (column_slots[left] + 1) + pitch * (column_slots[right] + 1);
        for (int c = 0; c < columns; ++c) {
            int m = mirror_column(c);
            if (m >= 0 && m < columns && pitch * (column_slots[c] + column_slots[m] + 2) != p.axis2)
                throw PlaceError("internal: columns " + std::to_string(c) + " and " + std::to_string(m) + " are not mirrored");
        }
    }
    p.width = round_up(pitch * (p.slots + 1), row.site);

    // the resistor band starts where the columns end
    Coord columns_right = stick.columns.empty() ? 0 : pitch * (p.slots + 1);
    std::vector<Run> runs;
    if (!stick.resistors.empty()) {
        runs = place_band(stick, tech, p, columns_right);
        p.width = round_up(runs.back().implant.x1 + row.band_gap, row.site);
    }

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
    for (const Bar& bar : p.bars) {
        reach[bar.bottom_net]++;
        reach[bar.top_net]++;
    }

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
            Coord height = least_metal1_height(tech, width);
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

    // A bias gate's pad carries only the stack's Via1, so it grows upwards to M1.d on its own. The Metal3 track
    // joins all bias gates already, and the router sees them as one terminal.
    std::vector<Rect> bias_pads;
    std::vector<Coord> bias_gates;
    auto gate_contact = [&](Coord x, Coord y, int net) {
        add("GatPoly.drawing", centred(x, y, gate_pad, gate_pad));
        add("Cont.drawing", centred(x, y, contact, contact));
        Rect metal = centred(x, y, pad_width, pad_height);
        if (net == p.bias) {
            Coord least = least_metal1_height(tech, metal.width());
            metal.y1 = std::max(metal.y1, metal.y0 + least);
            p.fixed_metal1.push_back({"Metal1.drawing", metal, net});
            bias_pads.push_back(metal);
            bias_gates.push_back(x);
            return;
        }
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

    if (!bias_pads.empty()) p.terminals[p.bias].push_back(bias_pads);

    // bias stacks: Via1 on the gate contact, Metal2 down to the track, Via2 into the Metal3 track
    Coord via1 = tech.rule("V1_a"), via2 = tech.rule("Vn_a");
    Coord stack_width = std::max({tech.rule("Mn_a"), via1 + 2 * tech.rule("Mn_c"), via2 + 2 * tech.rule("Vn_c")});
    for (Coord x : bias_gates) {
        Rect metal2{x - stack_width / 2, row.bias_track - via2 / 2 - tech.rule("Vn_c1"), x - stack_width / 2 + stack_width,
                    row.nmos_contact_track - via1 / 2 + via1 + tech.rule("V1_c1")};
        if (static_cast<double>(metal2.area()) < tech.rule_value("Mn_d") * 1e6)
            throw PlaceError("differential template: the bias stack's Metal2 is under M2.d");
        p.fixed_vias.push_back({"Via1.drawing", centred(x, row.nmos_contact_track, via1, via1), p.bias});
        p.fixed_metal2.push_back({"Metal2.drawing", metal2, p.bias});
        add("Via2.drawing", centred(x, row.bias_track, via2, via2), p.bias);
    }

    // resistor band: each head's Metal1 is a terminal of its net, and a string's inner heads are joined in pairs
    for (const Run& run : runs) {
        add("SalBlock.drawing", run.salblock);
        add("pSD.drawing", run.implant);
        add("EXTBlock.drawing", run.implant);
    }

    // inner nodes of a string are named after the resistor with a slash, which no stick name holds
    std::map<int, Rect> links;
    for (const Bar& bar : p.bars) {
        add("GatPoly.drawing", bar.poly);
        add("PolyRes.drawing", bar.body);
        for (const Rect& cut : bar.contacts) add("Cont.drawing", cut);
        for (const auto& [pad, net] : {std::pair{bar.bottom_head, bar.bottom_net}, std::pair{bar.top_head, bar.top_net}}) {
            if (net == p.power || net == p.ground) {
                Rect strap = pad;
                if (net == p.ground) strap.y0 = 0;
                else strap.y1 = row.height;
                p.fixed_metal1.push_back({"Metal1.drawing", strap, net});
                rail_straps[net].push_back(strap);
            } else if (p.net_names[net].find('/') == std::string::npos) {
                p.fixed_metal1.push_back({"Metal1.drawing", pad, net});
                p.terminals[net].push_back({pad});
            } else if (!links.count(net)) {
                links[net] = pad;
            } else {
                const Rect& other = links[net];
                p.fixed_metal1.push_back({"Metal1.drawing",
                                          {std::min(other.x0, pad.x0), std::min(other.y0, pad.y0), std::max(other.x1, pad.x1),
                                           std::max(other.y1, pad.y1)},
                                          net});
            }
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
    Coord well_top = row.height + row.tap_half + row.well_overhang;
    if (p.bars.empty()) {
        add("pSD.drawing", {-overhang, row.well_bottom, p.width + overhang, row.pmos_implant_top});
        add("NWell.drawing", {-row.well_overhang, row.well_bottom, p.width + row.well_overhang, well_top});
    } else {
        // over the band only the well tie keeps its NWell, so that the bars lie on the substrate
        if (!stick.columns.empty()) {
            add("pSD.drawing", {-overhang, row.well_bottom, columns_right + overhang, row.pmos_implant_top});
            add("NWell.drawing", {-row.well_overhang, row.well_bottom, columns_right + row.well_overhang, well_top});
        }
        add("NWell.drawing", {-row.well_overhang, row.band_implant_top, p.width + row.well_overhang, well_top});
    }
    add("prBoundary.boundary", {0, 0, p.width, row.height});
    if (p.bias >= 0) {
        Coord bottom = row.bias_track - row.bias_width / 2;
        add("Metal3.drawing", {0, bottom, p.width, bottom + row.bias_width}, p.bias);
    }

    if (p.axis2 >= 0) check_mirrored(stick, p, tech);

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
