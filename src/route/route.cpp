#include "route.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <queue>
#include <tuple>

namespace rasinel {

namespace {

constexpr int free_node = -1;
constexpr int layers = 2;  // Metal1, Metal2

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
        occupant_.assign(layers * cells_, free_node);
        history_.assign(layers * cells_, 0);
        vertical_.assign(layers * cells_, free_node);
        via_.assign(cells_, free_node);
        build_conflicts();
        build_fixed();
    }

    Routing run() {
        // nets with a single terminal follow the routed ones, to reach their minimum area
        std::vector<int> queue = p_.route_order;
        for (const auto& [net, groups] : p_.terminals)
            if (std::find(queue.begin(), queue.end(), net) == queue.end()) queue.push_back(net);
        std::size_t next = 0;
        while (next < queue.size()) {
            int net = queue[next++];
            std::set<int> blockers;

            // rip up the nets that stand in the way, route again, and queue them once more
            while (!route_net(net, blockers) || !fix_min_area(net, blockers)) {
                rip_up(net);
                if (blockers.empty())
                    throw RouteError(p_.cell + ": net " + p_.net_names[net] +
                                     " cannot be routed or grown to the minimum area: fixed geometry blocks it");
                for (int other : blockers) {
                    if (++result_.ripups > options_.ripup_limit)
                        throw RouteError(p_.cell + ": net " + p_.net_names[net] + " is unrouted after " +
                                         std::to_string(options_.ripup_limit) + " rip-ups");
                    rip_up(other);
                    queue.push_back(other);
                }
            }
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

    // nodes whose pads would be closer than the spacing
    void build_conflicts() {
        conflicts_.assign(layers * cells_, {});
        via_conflicts_.assign(cells_, {});
        for (int layer = 0; layer < layers; ++layer) {
            for (int c = 0; c < cells_; ++c) {
                int a = layer * cells_ + c;
                for (int d = 0; d < cells_; ++d) {
                    if (c == d) continue;
                    int b = layer * cells_ + d;
                    if (std::abs(column_of(a) - column_of(b)) > 3 || std::abs(row_of(a) - row_of(b)) > 1) continue;
                    Rect pa = pad(a), pb = pad(b);
                    if (pa.overlaps(pb) || too_close(pa, pb, rules_[layer].space)) conflicts_[a].push_back(b);
                }
            }
        }
        for (int c = 0; c < cells_; ++c) {
            for (int d = 0; d < cells_; ++d) {
                if (c == d) continue;
                Rect va = centred(x_of(c), y_of(c), via_size_, via_size_);
                Rect vb = centred(x_of(d), y_of(d), via_size_, via_size_);
                if (va.overlaps(vb) || too_close(va, vb, via_space_)) via_conflicts_[c].push_back(d);
            }
        }
    }

    // fixed Metal1 near each node: which nets touch its pad, which come within spacing
    void build_fixed() {
        near_.assign(layers * cells_, {});
        touch_.assign(layers * cells_, {});
        bridge_.assign(layers * cells_, {});
        notch_.assign(layers * cells_, {});
        for (int c = 0; c < cells_; ++c) {
            int n = node(0, c % nx_, c / nx_);
            Rect pn = pad(n);
            for (const Shape& s : p_.fixed_metal1) {
                if (pn.touches(s.rect)) {
                    touch_[n].insert(s.net);
                    near_[n].insert(s.net);
                } else if (too_close(pn, s.rect, rules_[0].space)) {
                    near_[n].insert(s.net);
                    if (s.rect.x0 <= pn.x0 && pn.x1 <= s.rect.x1) bridge_[n].push_back(s);
                    else notch_[n].insert(s.net);
                }
            }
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
        for (int other : near_[n])
            if (other != net) return false;
        if (notch_[n].count(net)) return false;
        return near_[n].empty() || touch_[n].count(net) || bridged(net, n);
    }

    bool edge_fixed_allows(int net, int a, int b) const {
        if (layer_of(a) != 0) return true;
        Rect w = wire(a, b);
        for (const Shape& s : p_.fixed_metal1)
            if (s.net != net && (w.touches(s.rect) || too_close(w, s.rect, rules_[0].space))) return false;
        return true;
    }

    bool node_allows(int net, int n) const {
        if (!fixed_allows(net, n)) return false;
        if (occupant_[n] != free_node && occupant_[n] != net) return false;
        for (int k : conflicts_[n])
            if (occupant_[k] != free_node && occupant_[k] != net) return false;
        return true;
    }

    int below(int n) const { return row_of(n) > 0 ? n - nx_ : -1; }
    int above(int n) const { return row_of(n) + 1 < ny_ ? n + nx_ : -1; }

    // a vertical edge beside another vertical edge would leave a slot narrower than the spacing
    bool vertical_allows(int low) const {
        int i = column_of(low);
        for (int di : {-1, 1}) {
            int k = i + di;
            if (k < 0 || k >= nx_) continue;
            if (vertical_[low - i + k] != free_node) return false;
        }
        return true;
    }

    bool via_allows(int net, int cell) const {
        if (via_[cell] != free_node && via_[cell] != net) return false;
        for (int k : via_conflicts_[cell])
            if (via_[k] != free_node) return false;
        return true;
    }

    struct Step {
        int to;
        Coord cost;
    };

    // in the soft search other nets' routing may be crossed at a price, to find the nets to rip up
    bool other_in_way(int net, int n) const {
        if (occupant_[n] != free_node && occupant_[n] != net) return true;
        for (int k : conflicts_[n])
            if (occupant_[k] != free_node && occupant_[k] != net) return true;
        return false;
    }

    bool own_vertical_beside(int net, int low) const {
        int i = column_of(low);
        for (int di : {-1, 1}) {
            int k = i + di;
            if (k >= 0 && k < nx_ && vertical_[low - i + k] == net) return true;
        }
        return false;
    }

    bool own_via_beside(int net, int cell) const {
        for (int k : via_conflicts_[cell])
            if (via_[k] == net) return true;
        return false;
    }

    std::vector<Step> steps(int net, int n, bool soft, const std::vector<int>& parent) const {
        std::vector<Step> out;
        int layer = layer_of(n);
        int i = column_of(n), j = row_of(n);
        Coord penalty = 20 * pitch_;
        auto usable = [&](int m) { return soft ? fixed_allows(net, m) : node_allows(net, m); };
        auto price = [&](int m) { return history_[m] + (soft && other_in_way(net, m) ? penalty : 0); };

        Coord horizontal_factor = 1;
        Coord vertical_factor = layer == 0 ? 3 : 1;
        for (int di : {-1, 1}) {
            if (i + di < 0 || i + di >= nx_) continue;
            int m = n + di;
            if (usable(m) && edge_fixed_allows(net, n, m))
                out.push_back({m, std::abs(x_of(m) - x_of(n)) * horizontal_factor + price(m)});
        }
        for (int dj : {-1, 1}) {
            if (j + dj < 0 || j + dj >= ny_) continue;
            int m = n + dj * nx_;
            int low = std::min(n, m);
            if (!usable(m) || !edge_fixed_allows(net, n, m)) continue;
            Coord extra = price(m);
            if (soft) {
                if (own_vertical_beside(net, low)) continue;
                if (!vertical_allows(low)) extra += penalty;
            } else if (!vertical_allows(low)) {
                continue;
            }
            out.push_back({m, std::abs(y_of(m) - y_of(n)) * vertical_factor + extra});
        }
        int other = layer == 0 ? n + cells_ : n - cells_;
        int cell = cell_of(n);
        if (usable(other) && !via_in_path(cell, n, parent)) {
            if (!soft && via_allows(net, cell)) {
                out.push_back({other, 2 * pitch_});
            } else if (soft && !own_via_beside(net, cell)) {
                out.push_back({other, 2 * pitch_ + price(other) + (via_allows(net, cell) ? 0 : penalty)});
            }
        }
        return out;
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

    // A* from every source node to the nearest target node
    std::vector<int> search(int net, const std::set<int>& sources, const std::set<int>& targets, bool soft) const {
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
        using Entry = std::tuple<Coord, Coord, int>;
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> open;
        for (int s : sources) {
            cost[s] = 0;
            open.push({estimate(s), 0, s});
        }
        while (!open.empty()) {
            auto [f, g, n] = open.top();
            open.pop();
            if (g != cost[n]) continue;
            if (targets.count(n)) {
                std::vector<int> path;
                for (int k = n; k >= 0; k = parent[k]) path.push_back(k);
                std::reverse(path.begin(), path.end());
                return path;
            }
            for (const Step& step : steps(net, n, soft, parent)) {
                Coord next = g + step.cost;
                if (next < cost[step.to]) {
                    cost[step.to] = next;
                    parent[step.to] = n;
                    open.push({next + estimate(step.to), next, step.to});
                }
            }
        }
        return {};
    }

    void claim(int net, const std::vector<int>& path) {
        NetRoute& route = result_.nets[net];
        for (std::size_t k = 0; k < path.size(); ++k) {
            int n = path[k];
            occupant_[n] = net;
            route.nodes.insert(n);
            if (k == 0) continue;
            int m = path[k - 1];
            if (cell_of(m) == cell_of(n)) {
                via_[cell_of(n)] = net;
                route.vias.insert(cell_of(n));
            } else {
                route.edges.insert({std::min(m, n), std::max(m, n)});
                if (row_of(m) != row_of(n)) vertical_[std::min(m, n)] = net;
            }
        }
    }

    bool route_net(int net, std::set<int>& blockers) {
        blockers.clear();
        auto found_groups = p_.terminals.find(net);
        if (found_groups == p_.terminals.end() || found_groups->second.size() < 2) return true;
        const auto& groups = found_groups->second;

        std::vector<std::set<int>> nodes;
        for (const auto& group : groups) {
            auto found = terminal_nodes(net, group);
            if (found.empty())
                throw RouteError(p_.cell + ": net " + p_.net_names[net] + " has a terminal that no routing node reaches");
            nodes.push_back(std::set<int>(found.begin(), found.end()));
        }

        // grow one tree from the first group, nearest group first
        std::set<int> tree = nodes[0];
        std::vector<bool> joined(groups.size(), false);
        joined[0] = true;
        for (std::size_t count = 1; count < groups.size(); ++count) {
            std::set<int> targets;
            std::map<int, std::size_t> owner;
            for (std::size_t g = 0; g < groups.size(); ++g) {
                if (joined[g]) continue;
                for (int n : nodes[g]) {
                    targets.insert(n);
                    owner[n] = g;
                }
            }
            std::set<int> sources;
            for (int n : tree)
                if (fixed_allows(net, n)) sources.insert(n);
            auto path = search(net, sources, targets, false);
            if (path.empty()) {
                auto detour = search(net, sources, targets, true);
                blockers = blockers_on(net, detour);

                // crowded nodes cost more from now on, so that nets stop taking turns in the same place
                for (int n : detour)
                    if (other_in_way(net, n)) history_[n] += pitch_;
                rip_up(net);
                return false;
            }
            std::size_t reached = owner[path.back()];
            joined[reached] = true;
            claim(net, path);
            for (int n : path) tree.insert(n);
            for (int n : nodes[reached]) tree.insert(n);
        }
        return true;
    }

    std::set<int> blockers_on(int net, const std::vector<int>& path) const {
        std::set<int> blockers;
        auto add = [&](int owner) {
            if (owner != free_node && owner != net) blockers.insert(owner);
        };
        for (std::size_t k = 0; k < path.size(); ++k) {
            int n = path[k];
            add(occupant_[n]);
            for (int c : conflicts_[n]) add(occupant_[c]);
            if (k == 0) continue;
            int m = path[k - 1];
            if (cell_of(m) == cell_of(n)) {
                for (int c : via_conflicts_[cell_of(n)]) add(via_[c]);
            } else if (row_of(m) != row_of(n)) {
                int low = std::min(m, n), i = column_of(low);
                for (int di : {-1, 1})
                    if (i + di >= 0 && i + di < nx_) add(vertical_[low + di]);
            }
        }
        return blockers;
    }

    void rip_up(int net) {
        auto it = result_.nets.find(net);
        if (it == result_.nets.end()) return;
        for (int n : it->second.nodes) occupant_[n] = free_node;
        for (int c : it->second.vias) via_[c] = free_node;
        for (const auto& [a, b] : it->second.edges)
            if (row_of(a) != row_of(b)) vertical_[a] = free_node;
        result_.nets.erase(it);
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

    // rectangles of one net on one layer, fixed Metal1 included
    std::vector<Rect> net_rects(int net, int layer) const {
        std::vector<Rect> out;
        if (layer == 0)
            for (const Shape& s : p_.fixed_metal1)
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

    // grows the net's pieces under the minimum area by free grid steps; on failure, blockers names the nets in the way
    bool fix_min_area(int net, std::set<int>& blockers) {
        blockers.clear();
        for (int layer = 0; layer < layers; ++layer) {
            for (int attempt = 0; attempt < 8; ++attempt) {
                bool grown = false;
                for (const auto& piece : pieces(net_rects(net, layer))) {
                    if (static_cast<double>(union_area(piece)) >= rules_[layer].min_area) continue;
                    if (!grow(net, layer, piece, blockers)) return false;
                    grown = true;
                    break;
                }
                if (!grown) break;
            }
        }
        return true;
    }

    bool grow(int net, int layer, const std::vector<Rect>& piece, std::set<int>& blockers) {
        std::vector<int> members;
        auto& route = result_.nets[net];
        for (int c = 0; c < cells_; ++c) {
            int n = layer * cells_ + c;
            bool inside = false;
            for (const Rect& r : piece)
                if (r.overlaps(centred(x_of(n), y_of(n), 2, 2))) inside = true;
            if (inside && (route.nodes.count(n) || (layer == 0 && touch_[n].count(net)))) members.push_back(n);
        }
        for (int n : members) {
            std::vector<int> candidates;
            if (column_of(n) > 0) candidates.push_back(n - 1);
            if (column_of(n) + 1 < nx_) candidates.push_back(n + 1);
            if (below(n) >= 0) candidates.push_back(below(n));
            if (above(n) >= 0) candidates.push_back(above(n));
            for (int m : candidates) {
                if (!fixed_allows(net, m) || !edge_fixed_allows(net, n, m)) continue;
                if (occupant_[m] != free_node || !node_allows(net, m) ||
                    (row_of(m) != row_of(n) && !vertical_allows(std::min(n, m)))) {
                    for (int owner : blockers_on(net, {n, m})) blockers.insert(owner);
                    continue;
                }
                claim(net, {n, m});
                return true;
            }
        }
        return false;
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

        // fill slots between pieces of one net that are narrower than the spacing
        for (auto& [key, rects] : drawn) {
            auto [net, layer] = key;
            Coord space = rules_[layer].space;
            std::vector<Rect> own = rects;
            if (layer == 0)
                for (const Shape& s : p_.fixed_metal1)
                    if (s.net == net) own.push_back(s.rect);
            std::vector<Rect> fills;
            for (std::size_t i = 0; i < own.size(); ++i) {
                for (std::size_t k = i + 1; k < own.size(); ++k) {
                    if (!too_close(own[i], own[k], space)) continue;
                    Rect fill = gap_between(own[i], own[k]);
                    for (const auto& [other_key, other_rects] : drawn)
                        if (other_key.second == layer && other_key.first != net)
                            for (const Rect& r : other_rects)
                                if (r.touches(fill) || too_close(r, fill, space)) slot_error(net, fill);
                    if (layer == 0)
                        for (const Shape& s : p_.fixed_metal1)
                            if (s.net != net && (s.rect.touches(fill) || too_close(s.rect, fill, space))) slot_error(net, fill);
                    fills.push_back(fill);
                }
            }
            for (const Rect& f : fills) rects.push_back(f);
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

    std::vector<Coord> history_;  // per node, cost of past conflicts
    std::vector<int> occupant_;   // per node
    std::vector<int> vertical_;   // per node, the vertical edge to the node above
    std::vector<int> via_;        // per grid cell
    std::vector<std::vector<int>> conflicts_;
    std::vector<std::vector<int>> via_conflicts_;
    std::vector<std::set<int>> near_, touch_;
    std::vector<std::vector<Shape>> bridge_;
    std::vector<std::set<int>> notch_;     // own shapes that a pad here would leave a notch to
    Routing result_;
};

}  // namespace

Routing route(const Placement& placement, const Tech& tech, const RouteOptions& options) {
    if (placement.xs.empty() || placement.ys.empty()) throw RouteError(placement.cell + ": no routing grid");
    Router router(placement, tech, options);
    return router.run();
}

}  // namespace rasinel
