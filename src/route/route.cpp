#include "route.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <optional>
#include <queue>
#include <tuple>

namespace rasinel {

namespace {

constexpr int layers = 2;  // Metal1, Metal2
constexpr Coord metal2_vertical = 4;    // times the cost of Metal1 along a row
constexpr Coord metal2_horizontal = 16;
constexpr Coord via_columns = 4;
constexpr Coord present_growth = 130;  // percent a pass
constexpr Coord history_step = 255;    // added to a node for each pass that it stays shared

struct LayerRules {
    std::string name;
    Coord wire = 0;
    Coord space = 0;
    Coord pad_width = 0;
    Coord pad_height = 0;
    double min_area = 0;  // nm2
};

class Router {
public:
    Router(const Placement& placement, const Tech& tech, const RouteOptions& options)
        : p_(placement), options_(options), nx_(static_cast<int>(placement.xs.size())),
          ny_(static_cast<int>(placement.ys.size())) {
        Coord via = tech.rule("V1_a");
        Coord endcap = tech.rule("V1_c1");
        rules_[0] = {"Metal1.drawing", tech.rule("M1_a"), tech.rule("M1_b"), via + 2 * endcap, via + 2 * tech.rule("V1_c"),
                     tech.rule_value("M1_d") * 1e6};
        rules_[1] = {"Metal2.drawing", tech.rule("Mn_a"), tech.rule("Mn_b"), via + 2 * endcap, via + 2 * tech.rule("Mn_c"),
                     tech.rule_value("Mn_d") * 1e6};
        via_size_ = via;
        via_space_ = tech.rule("V1_b");
        pitch_ = tech.gate_pitch();

        cells_ = nx_ * ny_;
        occupants_.assign(layers * cells_, {});
        verticals_.assign(layers * cells_, {});
        vias_.assign(cells_, {});
        reservations_.assign(layers * cells_, {});
        history_.assign(layers * cells_, 0);
        build_axis();
        build_conflicts();
        build_fixed();
        build_candidates();
        check_access_room();
    }

    // Negotiated routing: every net takes its cheapest tree, sharing grid nodes with other nets at a
    // price that rises with each pass, and nodes that stay shared grow dearer for good. Only nets
    // still in conflict are routed again, each at most ripup_limit times.
    Routing run() {
        std::vector<int> queue = ordered_queue();
        for (int pin : p_.pins)
            if (std::find(queue.begin(), queue.end(), leader(pin)) == queue.end())
                throw RouteError(p_.cell + ": pin " + p_.net_names[pin] + " reaches no device");

        std::map<int, int>& reroutes = result_.reroutes;
        std::vector<int> pending = queue;
        while (!pending.empty()) {
            for (int net : pending) {
                if (result_.nets.count(net)) {
                    if (++reroutes[net] > options_.ripup_limit)
                        throw RouteError(p_.cell + ": net " + p_.net_names[net] + " is unrouted after " +
                                         std::to_string(options_.ripup_limit) + " rip-ups");
                    ++result_.ripups;
                    rip_up(net);
                    if (follower_.count(net)) rip_up(follower_.at(net));
                }
                route_net(net);
                grow_min_area(net);
            }

            std::set<int> conflicted;
            for (int net : conflicts()) conflicted.insert(leader(net));
            pending.clear();
            for (int net : queue)
                if (conflicted.count(net)) pending.push_back(net);
            present_ = std::min<Coord>(present_ * present_growth / 100 + 1, 1000000);
        }
        draw();
        return result_;
    }

private:
    int node(int layer, int i, int j) const { return layer * cells_ + j * nx_ + i; }
    int layer_of(int n) const { return n / cells_; }
    int cell_of(int n) const { return n % cells_; }
    int column_of(int n) const { return cell_of(n) % nx_; }
    int row_of(int n) const { return cell_of(n) / nx_; }
    Coord x_of(int n) const { return p_.xs[column_of(n)]; }
    Coord y_of(int n) const { return p_.ys[row_of(n)]; }

    enum class Kind { free, pair, self };

    Kind kind(int net) const {
        if (p_.partners.count(net)) return Kind::pair;
        if (p_.self_nets.count(net)) return Kind::self;
        return Kind::free;
    }

    // the net that routes a pair for both of its nets
    int leader(int net) const {
        auto found = leader_.find(net);
        return found == leader_.end() ? net : found->second;
    }

    // the node mirrored about the axis, -1 where the mirror falls outside the grid
    int mirror(int n) const {
        if (axis_column_ < 0) return -1;
        int i = 2 * axis_column_ - column_of(n);
        if (i < 0 || i >= nx_) return -1;
        return node(layer_of(n), i, row_of(n));
    }

    std::vector<int> mirrored(const std::vector<int>& path) const {
        std::vector<int> out;
        for (int n : path) out.push_back(mirror(n));
        return out;
    }

    void build_axis() {
        if (p_.partners.empty() && p_.self_nets.empty()) return;
        for (int i = 0; i < nx_; ++i)
            if (2 * p_.xs[i] == p_.axis2) axis_column_ = i;
        if (axis_column_ < 0) throw RouteError(p_.cell + ": the mirror axis lies on no routing column");
    }

    // pair nets first, then self nets, then free nets, each in the stick's order; a pair routes under the net
    // that comes first
    std::vector<int> ordered_queue() {
        std::vector<int> all = p_.route_order;
        for (const auto& [net, groups] : p_.terminals)
            if (std::find(all.begin(), all.end(), net) == all.end()) all.push_back(net);
        for (const auto& [net, partner] : p_.partners)
            if (std::find(all.begin(), all.end(), net) == all.end()) all.push_back(net);
        std::vector<int> queue;
        for (Kind wanted : {Kind::pair, Kind::self, Kind::free}) {
            for (int net : all) {
                if (kind(net) != wanted || leader_.count(net)) continue;
                if (wanted == Kind::pair) {
                    int partner = p_.partners.at(net);
                    leader_[partner] = net;
                    follower_[net] = partner;
                }
                queue.push_back(net);
            }
        }
        return queue;
    }

    Rect pad(int n) const {
        const LayerRules& r = rules_[layer_of(n)];
        return centred(x_of(n), y_of(n), r.pad_width, r.pad_height);
    }

    Rect wire(int a, int b) const {
        const LayerRules& r = rules_[layer_of(a)];
        Rect rect{std::min(x_of(a), x_of(b)), std::min(y_of(a), y_of(b)), std::max(x_of(a), x_of(b)),
                  std::max(y_of(a), y_of(b))};
        return rect.grown(r.wire / 2);
    }

    // neighbouring nodes of one net are filled to their pads' height, which leaves no notch beside a pad
    Rect join(int a, int b) const {
        Rect pa = pad(a), pb = pad(b);
        return {std::min(pa.x0, pb.x0), std::min(pa.y0, pb.y0), std::max(pa.x1, pb.x1), std::max(pa.y1, pb.y1)};
    }

    // nodes and vias closer than the spacing, looked for among near neighbours only
    void build_conflicts() {
        conflicts_.assign(layers * cells_, {});
        keep_.assign(layers * cells_, {});
        via_conflicts_.assign(cells_, {});
        for (int layer = 0; layer < layers; ++layer) {
            Coord track = rules_[layer].space + rules_[layer].wire + rules_[layer].space;
            for (int c = 0; c < cells_; ++c) {
                int a = layer * cells_ + c;
                for (int dj = -1; dj <= 1; ++dj) {
                    for (int di = -4; di <= 4; ++di) {
                        int i = column_of(a) + di, j = row_of(a) + dj;
                        if ((di == 0 && dj == 0) || i < 0 || i >= nx_ || j < 0 || j >= ny_) continue;
                        int b = node(layer, i, j);
                        Rect pa = pad(a), pb = pad(b);
                        if (pa.overlaps(pb) || too_close(pa, pb, rules_[layer].space)) conflicts_[a].push_back(b);
                        else if (too_close(pa, pb, track)) keep_[a].push_back(b);
                        if (std::abs(di) > 3) continue;
                        if (layer != 0) continue;
                        Rect va = centred(x_of(a), y_of(a), via_size_, via_size_);
                        Rect vb = centred(x_of(b), y_of(b), via_size_, via_size_);
                        if (va.overlaps(vb) || too_close(va, vb, via_space_)) via_conflicts_[c].push_back(b);
                    }
                }
            }
        }
    }

    // A pad joins a shape only where they share a minimum wire width along a side. A thinner touch, such as
    // two corners overlapping by a few nanometres, leaves a neck under the width rule.
    static bool joins(const Rect& a, const Rect& b, Coord width) {
        Coord shared_x = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
        Coord shared_y = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
        return a.touches(b) && std::max(shared_x, shared_y) >= width;
    }

    // fixed metal near each node: which nets touch its pad, which come within spacing
    void build_fixed() {
        near_.assign(layers * cells_, {});
        touch_.assign(layers * cells_, {});
        bridge_.assign(layers * cells_, {});
        notch_.assign(layers * cells_, {});
        for (int c = 0; c < cells_; ++c) {
            int n = node(0, c % nx_, c / nx_);
            Rect pn = pad(n);
            for (const Shape& s : p_.fixed_metal1) {
                if (joins(pn, s.rect, rules_[0].wire)) {
                    touch_[n].insert(s.net);
                    near_[n].insert(s.net);
                } else if (pn.touches(s.rect)) {
                    near_[n].insert(s.net);
                    notch_[n].insert(s.net);
                } else if (too_close(pn, s.rect, rules_[0].space)) {
                    near_[n].insert(s.net);
                    if (s.rect.x0 <= pn.x0 && pn.x1 <= s.rect.x1) bridge_[n].push_back(s);
                    else notch_[n].insert(s.net);
                }
            }

            // the bias stacks' Metal2 takes no bridges: a node of its own net either touches it or stays clear
            int m = n + cells_;
            Rect pm = pad(m);
            for (const Shape& s : p_.fixed_metal2) {
                if (joins(pm, s.rect, rules_[1].wire)) {
                    touch_[m].insert(s.net);
                    near_[m].insert(s.net);
                } else if (pm.touches(s.rect) || too_close(pm, s.rect, rules_[1].space)) {
                    near_[m].insert(s.net);
                    notch_[m].insert(s.net);
                }
            }
        }

        // a Via1 of any net keeps V1.b from the stacks' cuts, and only their own net may stand on one
        via_near_.assign(cells_, false);
        via_on_.assign(cells_, -1);
        for (int c = 0; c < cells_; ++c) {
            Rect cut = centred(p_.xs[c % nx_], p_.ys[c / nx_], via_size_, via_size_);
            for (const Shape& s : p_.fixed_vias) {
                if (cut == s.rect) via_on_[c] = s.net;
                else if (cut.overlaps(s.rect) || too_close(cut, s.rect, via_space_)) via_near_[c] = true;
            }
        }
    }

    bool via_allowed(int net, int cell) const { return !via_near_[cell] && (via_on_[cell] < 0 || via_on_[cell] == net); }

    // three Metal1 nodes of one track for each signal pin, whose bar takes a block's Via1 at every
    // track offset, and the Metal2 nodes that its keep-out covers
    void build_candidates() {
        Coord m2_space = rules_[1].space;
        for (int net : p_.pins) {
            auto& list = candidates_[net];
            for (int j = 0; j < ny_; ++j) {
                for (int i = 0; i + 2 < nx_; ++i) {
                    int a = node(0, i, j);
                    if (!fixed_allows(net, a) || !fixed_allows(net, a + 1) || !fixed_allows(net, a + 2)) continue;
                    if (!edge_fixed_allows(net, a, a + 1) || !edge_fixed_allows(net, a + 1, a + 2)) continue;
                    Rect metal = join(a, a + 2);
                    auto fits = via_offsets(metal, rules_[0].pad_width, rules_[0].pad_height, p_.row.block_track_pitch,
                                            p_.row.site);
                    if (std::find(fits.begin(), fits.end(), false) != fits.end()) continue;

                    // the keep-out reaches two columns past the bar and no other track
                    Candidate candidate{a, {net, metal, metal.grown(m2_space)}, {}};
                    bool stacked = std::any_of(p_.fixed_metal2.begin(), p_.fixed_metal2.end(), [&](const Shape& s) {
                        return !metal2_allowed(s.rect, s.net, {candidate.region});
                    });
                    if (stacked) continue;
                    for (int jj = std::max(0, j - 1); jj <= std::min(ny_ - 1, j + 1); ++jj)
                        for (int ii = std::max(0, i - 3); ii <= std::min(nx_ - 1, i + 5); ++ii)
                            if (!metal2_allowed(pad(node(1, ii, jj)), -1, {candidate.region}))
                                candidate.reserve.push_back(node(1, ii, jj));
                    list.push_back(candidate);
                }
            }
            if (list.empty()) throw RouteError(p_.cell + ": pin " + p_.net_names[net] + " has no room for its access region");
        }
    }

    // Two checks that no number of rip-ups can pass, made before routing: the pins' bars must fit side by side
    // on the tracks that can hold them, and each pin needs a track on which its bar leaves a way across for every
    // net whose terminals lie on both sides of that track.
    void check_access_room() {
        if (p_.pins.empty()) return;
        auto count = [](std::size_t number, const std::string& noun) {
            return std::to_string(number) + " " + noun + (number == 1 ? "" : "s");
        };
        std::string where = p_.cell + ": " + count(p_.pins.size(), "pin") + " in " + count(p_.slots, "column") + ", " +
                            microns(p_.width) + " um wide";
        auto near_bar = [&](const Candidate& bar, int m) {
            for (int n = bar.first; n < bar.first + 3; ++n)
                if (n == m || std::find(conflicts_[n].begin(), conflicts_[n].end(), m) != conflicts_[n].end()) return true;
            return false;
        };
        auto apart = [&](const Candidate& a, const Candidate& b) {
            return !near_bar(a, b.first) && !near_bar(a, b.first + 1) && !near_bar(a, b.first + 2);
        };

        // bars of one track side by side, the leftmost first
        std::map<int, std::vector<const Candidate*>> by_track;
        for (const auto& [net, list] : candidates_)
            for (const Candidate& candidate : list) by_track[row_of(candidate.first)].push_back(&candidate);
        std::size_t room = 0;
        for (auto& [track, list] : by_track) {
            std::sort(list.begin(), list.end(), [](const Candidate* a, const Candidate* b) { return a->first < b->first; });
            const Candidate* last = nullptr;
            for (const Candidate* candidate : list)
                if (!last || apart(*last, *candidate)) {
                    last = candidate;
                    ++room;
                }
        }
        const Candidate& any = candidates_.begin()->second.front();
        Coord bar = any.region.metal.x1 - any.region.metal.x0;
        if (room < p_.pins.size())
            throw RouteError(where + ": the tracks free for access regions hold " + std::to_string(room) + " bars of " +
                             microns(bar) + " um at the Metal1 spacing, and each pin needs one");

        // a net crosses every track between its lowest group's top and its highest group's bottom
        std::map<int, std::set<int>> crossings;
        for (const auto& [net, groups] : p_.terminals) {
            if (groups.size() < 2) continue;
            int lowest_top = ny_, highest_bottom = -1;
            for (const auto& group : groups) {
                std::vector<int> nodes = terminal_nodes(net, group);
                if (nodes.empty()) continue;
                int bottom = ny_, top = -1;
                for (int n : nodes) {
                    bottom = std::min(bottom, row_of(n));
                    top = std::max(top, row_of(n));
                }
                lowest_top = std::min(lowest_top, top);
                highest_bottom = std::max(highest_bottom, bottom);
            }
            for (int j = lowest_top + 1; j < highest_bottom; ++j) crossings[j].insert(net);
        }

        for (int pin : p_.pins) {
            int blocked = -1;
            for (const Candidate& candidate : candidates_.at(pin)) {
                int track = row_of(candidate.first);
                std::set<int> across = crossings[track];
                across.erase(pin);
                auto open = [&](int n) {
                    return std::any_of(across.begin(), across.end(), [&](int net) { return fixed_allows(net, n); });
                };
                std::size_t ways = 0;
                for (int i = 0; i < nx_; ++i) {
                    int m1 = node(0, i, track), m2 = node(1, i, track);
                    if (!near_bar(candidate, m1) && open(m1)) ++ways;
                    if (std::find(candidate.reserve.begin(), candidate.reserve.end(), m2) == candidate.reserve.end() && open(m2))
                        ++ways;
                }
                if (ways >= across.size()) {
                    blocked = -1;
                    break;
                }
                if (blocked < 0) blocked = *across.begin();
            }
            if (blocked < 0) continue;

            // the bar, the columns within spacing of its end, and one for the crossing
            int track = row_of(candidates_.at(pin).front().first);
            Candidate left{node(0, 0, track), {}, {}};
            int needed = 1;
            for (int i = 0; i < nx_; ++i) needed += near_bar(left, node(0, i, track));
            Coord half = nx_ > 1 ? p_.xs[1] - p_.xs[0] : 0;
            Coord width = 2 * p_.xs.front() + (needed - 1) * half;
            width = (width + p_.row.site - 1) / p_.row.site * p_.row.site;
            throw RouteError(where + ": on every track that the access region of pin " + p_.net_names[pin] +
                             " can take, its bar leaves no way across for net " + p_.net_names[blocked] +
                             "; a bar and a crossing need at least " + count(needed, "routing column") +
                             ", which a cell at least " + microns(width) + " um wide has, and this cell has " +
                             std::to_string(nx_));
        }
    }

    // a node just short of its own net's strap is joined to it by a short piece of wire
    bool bridged(int net, int n) const {
        for (const Shape& s : bridge_[n])
            if (s.net == net) return true;
        return false;
    }

    std::vector<Rect> bridges(int net, int n) const {
        std::vector<Rect> out;
        if (layer_of(n) != 0) return out;
        Rect pn = pad(n);
        for (const Shape& s : bridge_[n]) {
            if (s.net != net || pn.touches(s.rect)) continue;
            Coord low = s.rect.y1 <= pn.y0 ? s.rect.y1 : pn.y1;
            Coord high = s.rect.y1 <= pn.y0 ? pn.y0 : s.rect.y0;
            out.push_back({pn.x0, low, pn.x1, high});
        }
        return out;
    }

    bool fixed_allows(int net, int n) const {
        if (layer_of(n) == 1) {
            for (int other : near_[n])
                if (other != net) return false;
            return !notch_[n].count(net);
        }
        for (int other : near_[n])
            if (other != net) return false;
        if (notch_[n].count(net)) return false;
        return near_[n].empty() || touch_[n].count(net) || bridged(net, n);
    }

    bool edge_fixed_allows(int net, int a, int b) const {
        Rect w = wire(a, b);
        if (layer_of(a) == 1) {
            for (const Shape& s : p_.fixed_metal2)
                if (s.net != net && (w.touches(s.rect) || too_close(w, s.rect, rules_[1].space))) return false;
            return true;
        }
        for (const Shape& s : p_.fixed_metal1)
            if (s.net != net && (w.touches(s.rect) || too_close(w, s.rect, rules_[0].space))) return false;
        return true;
    }

    static int others(const std::vector<int>& users, int net) {
        int count = 0;
        for (int user : users)
            if (user != net) ++count;
        return count;
    }

    static bool has(const std::vector<int>& users, int net) {
        return std::find(users.begin(), users.end(), net) != users.end();
    }

    // other nets on a node or within spacing of it
    int crowd(int net, int n) const {
        int count = others(occupants_[n], net) + others(reservations_[n], net);
        for (int k : conflicts_[n]) count += others(occupants_[k], net);
        return count + beside(net, n);
    }

    bool terminal_node(int net, int n) const { return layer_of(n) == 0 && (touch_[n].count(net) || bridged(net, n)); }

    // A single-ended net keeps one free track from a pair net, so that it does not load one net of the pair
    // alone. Nodes on a net's own terminal are exempt, because the devices place those, and so is a single-ended
    // node whose mirror image another single-ended net holds, because the partner then sees the same load.
    int beside(int net, int n) const {
        Kind own = kind(net);
        if (own == Kind::self || terminal_node(net, n)) return 0;
        if (own == Kind::free && mirrored_load(n)) return 0;
        int count = 0;
        for (int k : keep_[n])
            for (int user : occupants_[k]) {
                Kind other = kind(user);
                if (user == net || other == Kind::self || (other == Kind::pair) == (own == Kind::pair)) continue;
                if (terminal_node(user, k) || (other == Kind::free && mirrored_load(k))) continue;
                ++count;
            }
        return count;
    }

    bool mirrored_load(int n) const {
        int m = mirror(n);
        if (m < 0) return false;
        for (int user : occupants_[m])
            if (kind(user) != Kind::pair) return true;
        return false;
    }

    // other nets' vertical edges on the neighbouring columns, whose slot would be narrower than the spacing
    int vertical_crowd(int net, int low) const {
        int count = 0, i = column_of(low);
        for (int di : {-1, 1})
            if (i + di >= 0 && i + di < nx_) count += others(verticals_[low + di], net);
        return count;
    }

    bool own_vertical_beside(int net, int low) const {
        int i = column_of(low);
        for (int di : {-1, 1})
            if (i + di >= 0 && i + di < nx_ && has(verticals_[low + di], net)) return true;
        return false;
    }

    int via_crowd(int net, int cell) const {
        int count = others(vias_[cell], net);
        for (int k : via_conflicts_[cell]) count += others(vias_[k], net);
        return count;
    }

    bool own_via_beside(int net, int cell) const {
        for (int k : via_conflicts_[cell])
            if (has(vias_[k], net)) return true;
        return false;
    }

    // a step's base cost with the node's history, scaled by the other nets it would share with
    Coord charge(Coord base, int n, int sharing) const {
        return (base + history_[n]) * (100 + present_ * sharing) / 100;
    }

    struct Step {
        int to;
        Coord cost;
    };

    std::vector<Step> steps(int net, int n, const std::vector<int>& parent) const {
        std::vector<Step> out;
        int layer = layer_of(n);
        int i = column_of(n), j = row_of(n);

        // Metal2 is a second choice, and a run along the cell closes every block track it passes
        Coord horizontal_factor = layer == 0 ? 1 : metal2_horizontal;
        Coord vertical_factor = layer == 0 ? 3 : metal2_vertical;
        for (int di : {-1, 1}) {
            if (i + di < 0 || i + di >= nx_) continue;
            int m = n + di;
            if (fixed_allows(net, m) && edge_fixed_allows(net, n, m))
                mirror_step(out, net, n, m, std::abs(x_of(m) - x_of(n)) * horizontal_factor, crowd(net, m), false);
        }
        for (int dj : {-1, 1}) {
            if (j + dj < 0 || j + dj >= ny_) continue;
            int m = n + dj * nx_;
            int low = std::min(n, m);
            if (!fixed_allows(net, m) || !edge_fixed_allows(net, n, m) || own_vertical_beside(net, low)) continue;
            Coord base = std::abs(y_of(m) - y_of(n)) * vertical_factor;
            mirror_step(out, net, n, m, base, crowd(net, m) + vertical_crowd(net, low), false);
        }
        int other = layer == 0 ? n + cells_ : n - cells_;
        int cell = cell_of(n);
        if (fixed_allows(net, other) && via_allowed(net, cell) && !own_via_beside(net, cell) && !via_in_path(cell, n, parent))
            mirror_step(out, net, n, other, via_columns * pitch_, crowd(net, other) + via_crowd(net, cell), true);
        return out;
    }

    // A pair or self net steps only where the mirror image of the step is legal for its partner or for itself,
    // and pays for both. The two nets of a pair never meet on the axis or within spacing of each other.
    void mirror_step(std::vector<Step>& out, int net, int n, int m, Coord base, int sharing, bool via) const {
        Kind own = kind(net);
        if (own == Kind::free) {
            out.push_back({m, charge(base, m, sharing)});
            return;
        }
        int mate = own == Kind::pair ? p_.partners.at(net) : net;
        int mn = mirror(n), mm = mirror(m);
        if (mn < 0 || mm < 0) return;
        Coord cost = charge(base, m, sharing);
        if (own == Kind::pair && (mm == m || has(conflicts_[m], mm))) return;
        if (via) {
            int cell = cell_of(m), mirror_cell = cell_of(mm);
            if (has(via_conflicts_[cell], mirror_cell)) return;
            if (own == Kind::pair && mirror_cell == cell) return;
            if (!fixed_allows(mate, mm) || !via_allowed(mate, mirror_cell) || own_via_beside(mate, mirror_cell)) return;
            if (mm != m) cost += charge(base, mm, crowd(mate, mm) + via_crowd(mate, mirror_cell));
        } else {
            if (!fixed_allows(mate, mm) || !edge_fixed_allows(mate, mn, mm)) return;
            int sharing_mirror = crowd(mate, mm);
            if (row_of(m) != row_of(n)) {
                int low = std::min(mn, mm);
                if (own_vertical_beside(mate, low)) return;
                sharing_mirror += vertical_crowd(mate, low);
            }
            if (mm != m) cost += charge(base, mm, sharing_mirror);
        }
        out.push_back({m, cost});
    }

    // a via next to one that the same search placed a few steps back
    bool via_in_path(int cell, int from, const std::vector<int>& parent) const {
        int current = from;
        for (int depth = 0; depth < 6 && current >= 0; ++depth) {
            int previous = parent[current];
            if (previous < 0) break;
            if (cell_of(previous) == cell_of(current) && layer_of(previous) != layer_of(current)) {
                int c = cell_of(current);
                if (std::find(via_conflicts_[cell].begin(), via_conflicts_[cell].end(), c) != via_conflicts_[cell].end())
                    return true;
            }
            current = previous;
        }
        return false;
    }

    std::vector<int> terminal_nodes(int net, const std::vector<Rect>& group) const {
        std::vector<int> out;
        for (int c = 0; c < cells_; ++c) {
            int n = c;  // Metal1
            Rect pn = pad(n);
            bool on = false;
            for (const Rect& r : group) {
                if (pn.touches(r)) on = true;
                for (const Shape& s : bridge_[n])
                    if (s.net == net && s.rect == r) on = true;
            }
            if (on && fixed_allows(net, n)) out.push_back(n);
        }
        return out;
    }

    // A* from every source node to the cheapest target, where reaching a target may cost extra
    std::vector<int> search(int net, const std::set<int>& sources, const std::set<int>& targets,
                            const std::map<int, Coord>& extra = {}) const {
        if (sources.empty() || targets.empty()) return {};
        Rect box{std::numeric_limits<Coord>::max(), std::numeric_limits<Coord>::max(), std::numeric_limits<Coord>::min(),
                 std::numeric_limits<Coord>::min()};
        for (int t : targets) {
            box.x0 = std::min(box.x0, x_of(t));
            box.x1 = std::max(box.x1, x_of(t));
            box.y0 = std::min(box.y0, y_of(t));
            box.y1 = std::max(box.y1, y_of(t));
        }
        auto estimate = [&](int n) {
            Coord dx = std::max<Coord>({0, box.x0 - x_of(n), x_of(n) - box.x1});
            Coord dy = std::max<Coord>({0, box.y0 - y_of(n), y_of(n) - box.y1});
            return dx + dy;
        };

        std::vector<Coord> cost(layers * cells_, std::numeric_limits<Coord>::max());
        std::vector<int> parent(layers * cells_, -1);
        using Entry = std::tuple<Coord, Coord, int, bool>;  // estimate, cost, node, target reached
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
        for (int s : sources) {
            cost[s] = 0;
            open.push({estimate(s), 0, s, false});
        }
        while (!open.empty()) {
            auto [f, g, n, reached] = open.top();
            open.pop();
            if (reached) {
                std::vector<int> path;
                for (int k = n; k >= 0; k = parent[k]) path.push_back(k);
                std::reverse(path.begin(), path.end());
                return path;
            }
            if (g != cost[n]) continue;
            if (targets.count(n)) {
                auto it = extra.find(n);
                Coord total = g + (it == extra.end() ? 0 : it->second);
                open.push({total, total, n, true});
            }
            for (const Step& step : steps(net, n, parent)) {
                Coord next = g + step.cost;
                if (next < cost[step.to]) {
                    cost[step.to] = next;
                    parent[step.to] = n;
                    open.push({next + estimate(step.to), next, step.to, false});
                }
            }
        }
        return {};
    }

    void claim(int net, const std::vector<int>& path) {
        NetRoute& route = result_.nets[net];
        for (std::size_t k = 0; k < path.size(); ++k) {
            int n = path[k];
            if (route.nodes.insert(n).second) occupants_[n].push_back(net);
            if (k == 0) continue;
            int m = path[k - 1];
            if (cell_of(m) == cell_of(n)) {
                if (route.vias.insert(cell_of(n)).second) vias_[cell_of(n)].push_back(net);
            } else if (route.edges.insert({std::min(m, n), std::max(m, n)}).second && row_of(m) != row_of(n)) {
                verticals_[std::min(m, n)].push_back(net);
            }
        }
    }

    // a path of a pair net and its mirror image for the partner, or of a self net and its mirror image
    void claim_all(int net, const std::vector<int>& path) {
        claim(net, path);
        Kind own = kind(net);
        if (own == Kind::pair) claim(p_.partners.at(net), mirrored(path));
        if (own == Kind::self) claim(net, mirrored(path));
    }

    static void remove(std::vector<int>& users, int net) { users.erase(std::remove(users.begin(), users.end(), net), users.end()); }

    void rip_up(int net) {
        auto it = result_.nets.find(net);
        if (it == result_.nets.end()) return;
        for (int n : it->second.nodes) remove(occupants_[n], net);
        for (int n : it->second.reserved) remove(reservations_[n], net);
        for (int c : it->second.vias) remove(vias_[c], net);
        for (const auto& [a, b] : it->second.edges)
            if (row_of(a) != row_of(b)) remove(verticals_[a], net);
        result_.nets.erase(it);
    }

    void route_net(int net) {
        result_.nets[net];
        Kind own = kind(net);
        if (own == Kind::pair) result_.nets[p_.partners.at(net)];
        std::vector<std::set<int>> nodes;
        auto found_groups = p_.terminals.find(net);
        bool pin = candidates_.count(net) > 0;
        if (found_groups != p_.terminals.end() && (pin || found_groups->second.size() > 1)) {
            for (const auto& group : found_groups->second) {
                auto found = terminal_nodes(net, group);
                if (found.empty())
                    throw RouteError(p_.cell + ": net " + p_.net_names[net] + " has a terminal that no routing node reaches");
                nodes.push_back(std::set<int>(found.begin(), found.end()));
            }
        }
        if (nodes.empty()) return;
        if (own == Kind::self && pin) throw RouteError(p_.cell + ": self net " + p_.net_names[net] + " cannot be a pin");

        // grow one tree from the first group, nearest group first
        std::set<int> tree = nodes[0];
        std::vector<bool> joined(nodes.size(), false);
        joined[0] = true;

        // A self net first joins its first group to that group's mirror image, so that the tree is its own mirror
        // image and every later path's mirror image starts on it too.
        std::optional<std::size_t> across;
        if (own == Kind::self) {
            for (std::size_t g = 1; g < nodes.size() && !across; ++g)
                for (int n : nodes[0])
                    if (mirror(n) >= 0 && nodes[g].count(mirror(n))) across = g;
        }

        while (std::find(joined.begin(), joined.end(), false) != joined.end()) {
            std::set<int> targets;
            std::map<int, std::size_t> owner;
            for (std::size_t g = 0; g < nodes.size(); ++g) {
                if (joined[g] || (across && g != *across)) continue;
                for (int n : nodes[g]) {
                    targets.insert(n);
                    owner[n] = g;
                }
            }
            auto path = search(net, tree, targets);
            if (path.empty())
                throw RouteError(p_.cell + ": net " + p_.net_names[net] + " cannot be routed: fixed geometry blocks it");
            across.reset();
            claim_all(net, path);
            std::vector<int> ends = {path.back()};
            for (int n : path) tree.insert(n);
            if (own == Kind::self) {
                for (int n : mirrored(path)) tree.insert(n);
                ends.push_back(mirror(path.back()));
            }

            // a path joins the group that it ends on, and the mirror image of a self net's path the mirrored group
            for (int end : ends)
                for (std::size_t g = 0; g < nodes.size(); ++g)
                    if (!joined[g] && nodes[g].count(end)) {
                        joined[g] = true;
                        for (int n : nodes[g]) tree.insert(n);
                        break;
                    }
        }
        if (pin) reach_access(net, tree);
    }

    // joins a signal pin's tree to its cheapest access region, the bar's nodes and keep-out priced in
    void reach_access(int net, const std::set<int>& tree) {
        const auto& list = candidates_.at(net);
        bool pair = kind(net) == Kind::pair;
        int mate = pair ? p_.partners.at(net) : -1;
        std::map<std::size_t, std::size_t> mirrored_candidate;
        if (pair) {
            // the partner's access region is the mirror image of this one
            if (!candidates_.count(mate))
                throw RouteError(p_.cell + ": pin " + p_.net_names[net] + " has a partner " + p_.net_names[mate] + " that is no pin");
            const auto& mates = candidates_.at(mate);
            for (std::size_t k = 0; k < list.size(); ++k) {
                int first = mirror(list[k].first + 2);
                for (std::size_t q = 0; q < mates.size() && first >= 0; ++q)
                    if (mates[q].first == first) mirrored_candidate[k] = q;
            }
        }

        auto price = [&](int owner, const Candidate& candidate) {
            Coord cost = 0;
            for (int n = candidate.first; n < candidate.first + 3; ++n) cost += charge(pitch_ / 2, n, crowd(owner, n));
            for (int m : candidate.reserve) cost += charge(pitch_ / 2, m, others(occupants_[m], owner)) - pitch_ / 2;
            return cost;
        };

        std::set<int> targets;
        std::map<int, Coord> extra;
        std::map<int, std::size_t> owner;
        for (std::size_t k = 0; k < list.size(); ++k) {
            const Candidate& candidate = list[k];
            if (pair && !mirrored_candidate.count(k)) continue;
            Coord cost = price(net, candidate);
            if (pair) cost += price(mate, candidates_.at(mate)[mirrored_candidate.at(k)]);
            for (int n = candidate.first; n < candidate.first + 3; ++n) {
                auto it = extra.find(n);
                if (it != extra.end() && it->second <= cost) continue;
                targets.insert(n);
                extra[n] = cost;
                owner[n] = k;
            }
        }
        auto path = search(net, tree, targets, extra);
        if (path.empty())
            throw RouteError(p_.cell + ": pin " + p_.net_names[net] + " cannot reach an access region: fixed geometry blocks it");
        claim_all(net, path);

        std::size_t k = owner.at(path.back());
        take_access(net, k);
        if (pair) take_access(mate, mirrored_candidate.at(k));
    }

    void take_access(int net, std::size_t k) {
        const Candidate& candidate = candidates_.at(net)[k];
        claim(net, {candidate.first, candidate.first + 1, candidate.first + 2});
        NetRoute& route = result_.nets[net];
        for (int m : candidate.reserve)
            if (route.reserved.insert(m).second) reservations_[m].push_back(net);
        chosen_[net] = k;
    }

    // nets that share a node, a spacing, a vertical slot, a via spacing or a pin's keep-out with another net
    std::set<int> conflicts() {
        std::set<int> found;
        for (const auto& [net, route] : result_.nets) {
            bool hit = false;
            for (int n : route.nodes) {
                if (crowd(net, n) == 0) continue;
                hit = true;
                history_[n] += history_step;
            }
            for (int n : route.reserved) {
                if (others(occupants_[n], net) == 0) continue;
                hit = true;
                history_[n] += history_step;
            }
            for (const auto& [a, b] : route.edges) {
                if (row_of(a) == row_of(b) || vertical_crowd(net, a) == 0) continue;
                hit = true;
                history_[a] += history_step;
                history_[b] += history_step;
            }
            for (int c : route.vias) {
                if (via_crowd(net, c) == 0) continue;
                hit = true;
                history_[c] += history_step;
                history_[c + cells_] += history_step;
            }
            if (hit) found.insert(net);
        }
        return found;
    }

    // rectangles drawn for one net's routes on one layer
    std::vector<Rect> routed_rects(int net, int layer) const {
        std::vector<Rect> out;
        auto it = result_.nets.find(net);
        if (it == result_.nets.end()) return out;
        const NetRoute& route = it->second;
        for (int n : route.nodes) {
            if (layer_of(n) != layer) continue;
            out.push_back(centred(x_of(n), y_of(n), rules_[layer].wire, rules_[layer].wire));
            // a node that reaches its terminal only with its pad draws the pad
            if (layer == 0 && (touch_[n].count(net) || bridged(net, n))) out.push_back(pad(n));
            for (const Rect& r : bridges(net, n)) out.push_back(r);
        }
        for (int c : route.vias) out.push_back(pad(layer * cells_ + c));
        for (const auto& [a, b] : route.edges)
            if (layer_of(a) == layer) out.push_back(wire(a, b));
        for (int n : route.nodes) {
            if (layer_of(n) != layer || column_of(n) + 1 >= nx_) continue;
            if (route.nodes.count(n + 1)) out.push_back(join(n, n + 1));
        }
        return out;
    }

    const std::vector<Shape>& fixed(int layer) const { return layer == 0 ? p_.fixed_metal1 : p_.fixed_metal2; }

    // rectangles of one net on one layer, fixed metal included
    std::vector<Rect> net_rects(int net, int layer) const {
        std::vector<Rect> out;
        for (const Shape& s : fixed(layer))
            if (s.net == net) out.push_back(s.rect);
        for (const Rect& r : routed_rects(net, layer)) out.push_back(r);
        return out;
    }

    static std::vector<std::vector<Rect>> pieces(const std::vector<Rect>& rects) {
        std::vector<int> group(rects.size());
        for (std::size_t i = 0; i < rects.size(); ++i) group[i] = static_cast<int>(i);
        std::function<int(int)> find = [&](int i) { return group[i] == i ? i : group[i] = find(group[i]); };
        for (std::size_t i = 0; i < rects.size(); ++i)
            for (std::size_t k = i + 1; k < rects.size(); ++k)
                if (rects[i].touches(rects[k])) group[find(static_cast<int>(i))] = find(static_cast<int>(k));
        std::map<int, std::vector<Rect>> by_root;
        for (std::size_t i = 0; i < rects.size(); ++i) by_root[find(static_cast<int>(i))].push_back(rects[i]);
        std::vector<std::vector<Rect>> out;
        for (auto& [root, list] : by_root) out.push_back(list);
        return out;
    }

    // grows the net's pieces under the minimum area by its cheapest free grid steps
    void grow_min_area(int net) {
        for (int layer = 0; layer < layers; ++layer) {
            for (int attempt = 0; attempt < 8; ++attempt) {
                bool grown = false;
                for (const auto& piece : pieces(net_rects(net, layer))) {
                    if (static_cast<double>(union_area(piece)) >= rules_[layer].min_area) continue;
                    if (!grow(net, layer, piece))
                        throw RouteError(p_.cell + ": net " + p_.net_names[net] +
                                         " cannot be grown to the minimum area: fixed geometry blocks it");
                    grown = true;
                    break;
                }
                if (!grown) break;
            }
        }
    }

    bool grow(int net, int layer, const std::vector<Rect>& piece) {
        const NetRoute& route = result_.nets[net];
        std::optional<std::pair<Coord, std::pair<int, int>>> best;
        for (int c = 0; c < cells_; ++c) {
            int n = layer * cells_ + c;
            bool inside = false;
            for (const Rect& r : piece)
                if (r.overlaps(centred(x_of(n), y_of(n), 2, 2))) inside = true;
            if (!inside || !(route.nodes.count(n) || (layer == 0 && touch_[n].count(net)))) continue;

            std::vector<int> candidates;
            if (column_of(n) > 0) candidates.push_back(n - 1);
            if (column_of(n) + 1 < nx_) candidates.push_back(n + 1);
            if (row_of(n) > 0) candidates.push_back(n - nx_);
            if (row_of(n) + 1 < ny_) candidates.push_back(n + nx_);
            for (int m : candidates) {
                if (route.nodes.count(m) || !fixed_allows(net, m) || !edge_fixed_allows(net, n, m)) continue;
                int sharing = crowd(net, m);
                if (row_of(m) != row_of(n)) {
                    if (own_vertical_beside(net, std::min(n, m))) continue;
                    sharing += vertical_crowd(net, std::min(n, m));
                }
                std::vector<Step> step;
                mirror_step(step, net, n, m, pitch_, sharing, false);
                if (step.empty()) continue;
                if (!best || step[0].cost < best->first) best = {{step[0].cost, {n, m}}};
            }
        }
        if (!best) return false;
        claim_all(net, {best->second.first, best->second.second});
        return true;
    }

    // the gap between two pieces of one net that lie closer than the spacing
    static Rect gap_between(const Rect& a, const Rect& b) {
        Coord x0 = std::min(a.x1, b.x1), x1 = std::max(a.x0, b.x0);
        Coord y0 = std::min(a.y1, b.y1), y1 = std::max(a.y0, b.y0);
        if (x0 > x1) std::swap(x0, x1);
        if (y0 > y1) std::swap(y0, y1);
        bool x_overlap = a.x0 < b.x1 && b.x0 < a.x1;
        bool y_overlap = a.y0 < b.y1 && b.y0 < a.y1;
        if (x_overlap) return {std::max(a.x0, b.x0), y0, std::min(a.x1, b.x1), y1};
        if (y_overlap) return {x0, std::max(a.y0, b.y0), x1, std::min(a.y1, b.y1)};
        return {x0, y0, x1, y1};
    }

    void draw() {
        std::map<std::pair<int, int>, std::vector<Rect>> drawn;  // net and layer
        for (const auto& [net, route] : result_.nets)
            for (int layer = 0; layer < layers; ++layer) drawn[{net, layer}] = routed_rects(net, layer);

        // the keep-outs were priced during negotiation; here they are a hard rule
        for (const auto& [net, k] : chosen_) result_.access.push_back(candidates_.at(net)[k].region);
        for (const auto& [key, rects] : drawn)
            for (const Rect& r : rects)
                if (key.second == 1 && !metal2_allowed(r, key.first, result_.access))
                    throw RouteError(p_.cell + ": net " + p_.net_names[key.first] + " has Metal2 in the keep-out of a pin");

        // fill slots between pieces of one net that are narrower than the spacing; a fill can leave a
        // new slot against a third piece, so fills are added until none is missing
        std::map<std::pair<int, int>, std::vector<Rect>> filled;
        for (auto& [key, rects] : drawn) {
            auto [net, layer] = key;
            if (leader_.count(net)) continue;
            Coord space = rules_[layer].space;
            std::vector<Rect> own = rects;
            for (const Shape& s : fixed(layer))
                if (s.net == net) own.push_back(s.rect);
            std::set<Rect> fills;
            for (bool added = true; added;) {
                added = false;
                for (std::size_t i = 0; i < own.size() && !added; ++i) {
                    for (std::size_t k = i + 1; k < own.size() && !added; ++k) {
                        if (!too_close(own[i], own[k], space)) continue;
                        Rect fill = gap_between(own[i], own[k]);
                        if (!fills.insert(fill).second) continue;
                        own.push_back(fill);
                        filled[key].push_back(fill);
                        added = true;
                    }
                }
            }
        }

        // the second net of a pair is drawn as the mirror image of the first, fills included
        for (const auto& [follower, first] : leader_) {
            for (int layer = 0; layer < layers; ++layer) {
                std::vector<Rect>& rects = drawn[{follower, layer}];
                rects.clear();
                for (const Rect& r : drawn[{first, layer}]) rects.push_back(rasinel::mirrored(r, p_.axis2));
                for (const Rect& r : filled[{first, layer}]) filled[{follower, layer}].push_back(rasinel::mirrored(r, p_.axis2));
            }
        }

        for (const auto& [key, fills] : filled) {
            auto [net, layer] = key;
            Coord space = rules_[layer].space;
            for (const Rect& fill : fills) {
                for (const auto& [other_key, other_rects] : drawn)
                    if (other_key.second == layer && other_key.first != net)
                        for (const Rect& r : other_rects)
                            if (r.touches(fill) || too_close(r, fill, space)) slot_error(net, fill);
                for (const auto& [other_key, other_fills] : filled)
                    if (other_key.second == layer && other_key.first != net)
                        for (const Rect& r : other_fills)
                            if (r.touches(fill) || too_close(r, fill, space)) slot_error(net, fill);
                for (const Shape& s : fixed(layer))
                    if (s.net != net && (s.rect.touches(fill) || too_close(s.rect, fill, space))) slot_error(net, fill);
            }
            auto& rects = drawn[key];
            rects.insert(rects.end(), fills.begin(), fills.end());
        }

        for (const auto& [key, rects] : drawn)
            for (const Rect& r : rects) result_.shapes.push_back({rules_[key.second].name, r, key.first});
        for (const auto& [net, route] : result_.nets)
            for (int c : route.vias)
                result_.shapes.push_back({"Via1.drawing", centred(p_.xs[c % nx_], p_.ys[c / nx_], via_size_, via_size_), net});
    }

    [[noreturn]] void slot_error(int net, const Rect& fill) const {
        throw RouteError(p_.cell + ": net " + p_.net_names[net] + " leaves a slot at (" + std::to_string(fill.x0) + ", " +
                         std::to_string(fill.y0) + ") nm that cannot be filled");
    }

    const Placement& p_;
    RouteOptions options_;
    int nx_, ny_, cells_ = 0;
    LayerRules rules_[layers];
    Coord via_size_ = 0, via_space_ = 0, pitch_ = 0;
    Coord present_ = 1;                    // percent added to a step for each net it shares with

    struct Candidate {
        int first;                         // Metal1 node at the left end
        AccessRegion region;
        std::vector<int> reserve;
    };
    std::map<int, std::vector<Candidate>> candidates_;  // per signal pin
    std::map<int, std::size_t> chosen_;
    std::vector<std::vector<int>> reservations_;        // per Metal2 node, the pins that keep it

    std::vector<Coord> history_;           // per node, cost of past conflicts
    std::vector<std::vector<int>> occupants_;  // per node, the nets on it
    std::vector<std::vector<int>> verticals_;  // per node, nets with a vertical edge to the node above
    std::vector<std::vector<int>> vias_;       // per grid cell
    std::vector<std::vector<int>> conflicts_;
    std::vector<std::vector<int>> keep_;       // same-layer nodes with no free track between them
    std::vector<std::vector<int>> via_conflicts_;
    std::vector<std::set<int>> near_, touch_;
    std::vector<std::vector<Shape>> bridge_;
    std::vector<std::set<int>> notch_;     // own shapes that a pad here would leave a notch to
    std::vector<bool> via_near_;           // per grid cell, a fixed Via1 within V1.b
    std::vector<int> via_on_;              // per grid cell, the net of a fixed Via1 on it
    int axis_column_ = -1;                 // routing column on the mirror axis
    std::map<int, int> leader_;            // the second net of each pair to the first, which routes both
    std::map<int, int> follower_;
    Routing result_;
};

}  // namespace

bool metal2_allowed(const Rect& metal, int net, const std::vector<AccessRegion>& access) {
    for (const AccessRegion& region : access)
        if (region.net != net && region.keepout.overlaps(metal)) return false;
    return true;
}

Routing route(const Placement& placement, const Tech& tech, const RouteOptions& options) {
    if (placement.xs.empty() || placement.ys.empty()) throw RouteError(placement.cell + ": no routing grid");
    Router router(placement, tech, options);
    return router.run();
}

}  // namespace rasinel
