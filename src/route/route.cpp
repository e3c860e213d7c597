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
        vertical_.assign(layers * cells_, free_node);
        via_.assign(cells_, free_node);
        build_conflicts();
        build_fixed();
    }

    Routing run() {
        std::vector<int> queue = p_.route_order;
        std::size_t next = 0;
        while (next < queue.size()) {
            int net = queue[next++];
            if (route_net(net)) continue;

            // rip up the nets that stand in the way and try again later
            std::set<int> blockers = find_blockers(net);
            if (blockers.empty())
                throw RouteError(p_.cell + ": net " + p_.net_names[net] + " cannot be routed: fixed geometry blocks it");
            for (int other : blockers) {
                if (++result_.ripups > options_.ripup_limit)
                    throw RouteError(p_.cell + ": net " + p_.net_names[net] + " is unrouted after " +
                                     std::to_string(options_.ripup_limit) + " rip-ups");
                rip_up(other);
            }
            if (!route_net(net))
                throw RouteError(p_.cell + ": net " + p_.net_names[net] + " cannot be routed even with its blockers removed");
            for (int other : blockers) queue.push_back(other);
        }
        for (const auto& [net, groups] : p_.terminals) fix_min_area(net);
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
        for (int c = 0; c < cells_; ++c) {
            int n = node(0, c % nx_, c / nx_);
            Rect pn = pad(n);
            for (const Shape& s : p_.fixed_metal1) {
                if (pn.touches(s.rect)) {
                    touch_[n].insert(s.net);
                    near_[n].insert(s.net);
                } else if (too_close(pn, s.rect, rules_[0].space)) {
                    near_[n].insert(s.net);
                }
            }
        }
    }

    bool fixed_allows(int net, int n) const {
        for (int other : near_[n])
            if (other != net) return false;
        return near_[n].empty() || touch_[n].count(net);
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

    std::vector<Step> steps(int net, int n, bool soft, const std::vector<int>& parent) const {
        std::vector<Step> out;
        int layer = layer_of(n);
        int i = column_of(n), j = row_of(n);
        auto usable = [&](int m) { return soft ? soft_allows(net, m) : node_allows(net, m); };

        Coord horizontal_factor = layer == 0 ? 1 : 2;
        Coord vertical_factor = layer == 0 ? 3 : 1;
        for (int di : {-1, 1}) {
            if (i + di < 0 || i + di >= nx_) continue;
            int m = n + di;
            if (usable(m) && edge_fixed_allows(net, n, m))
                out.push_back({m, std::abs(x_of(m) - x_of(n)) * horizontal_factor});
        }
        for (int dj : {-1, 1}) {
            if (j + dj < 0 || j + dj >= ny_) continue;
            int m = n + dj * nx_;
            int low = std::min(n, m);
            if (usable(m) && edge_fixed_allows(net, n, m) && (soft || vertical_allows(low)))
                out.push_back({m, std::abs(y_of(m) - y_of(n)) * vertical_factor});
        }
        int other = layer == 0 ? n + cells_ : n - cells_;
        int cell = cell_of(n);
        if (usable(other) && (soft || via_allows(net, cell)) && !via_in_path(cell, n, parent))
            out.push_back({other, 2 * pitch_});
        if (soft) {
            for (auto& step : out)
                if (!node_allows(net, step.to)) step.cost += 20 * pitch_;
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

    bool soft_allows(int net, int n) const { return fixed_allows(net, n); }

    std::vector<int> terminal_nodes(int net, const std::vector<Rect>& group) const {
        std::vector<int> out;
        for (int c = 0; c < cells_; ++c) {
            int n = c;  // Metal1
            Rect pn = pad(n);
            bool on = false;
            for (const Rect& r : group)
                if (pn.touches(r)) on = true;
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

    std::set<int> tree_nodes(int net) const {
        std::set<int> out;
        auto it = result_.nets.find(net);
        if (it != result_.nets.end()) out = it->second.nodes;
        return out;
    }

    bool route_net(int net) {
        const auto& groups = p_.terminals.at(net);
        if (groups.size() < 2) return true;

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
        std::vector<std::vector<int>> paths;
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
                if (node_allows(net, n)) sources.insert(n);
            auto path = search(net, sources, targets, false);
            if (path.empty()) {
                for (const auto& done : paths) unclaim_path(net, done);
                return false;
            }
            joined[owner[path.back()]] = true;
            claim(net, path);
            paths.push_back(path);
            for (int n : path) tree.insert(n);
            for (int n : nodes[owner[path.back()]]) tree.insert(n);
        }
        return true;
    }

    void unclaim_path(int net, const std::vector<int>&) { rip_up(net); }

    std::set<int> find_blockers(int net) const {
        const auto& groups = p_.terminals.at(net);
        std::set<int> blockers;
        std::set<int> sources, targets;
        auto first = terminal_nodes(net, groups[0]);
        sources.insert(first.begin(), first.end());
        for (std::size_t g = 1; g < groups.size(); ++g) {
            auto found = terminal_nodes(net, groups[g]);
            targets.insert(found.begin(), found.end());
        }
        auto path = search(net, sources, targets, true);
        for (int n : path) {
            if (occupant_[n] != free_node && occupant_[n] != net) blockers.insert(occupant_[n]);
            for (int k : conflicts_[n])
                if (occupant_[k] != free_node && occupant_[k] != net) blockers.insert(occupant_[k]);
            int c = cell_of(n);
            for (int k : via_conflicts_[c])
                if (via_[k] != free_node && via_[k] != net) blockers.insert(via_[k]);
            int low = n, high = above(n);
            if (high >= 0) {
                for (int di : {-1, 1}) {
                    int i = column_of(low) + di;
                    if (i < 0 || i >= nx_) continue;
                    int k = low - column_of(low) + i;
                    if (vertical_[k] != free_node && vertical_[k] != net) blockers.insert(vertical_[k]);
                }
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

    // rectangles of one net on one layer, fixed Metal1 included
    std::vector<Rect> net_rects(int net, int layer) const {
        std::vector<Rect> out;
        if (layer == 0)
            for (const Shape& s : p_.fixed_metal1)
                if (s.net == net) out.push_back(s.rect);
        auto it = result_.nets.find(net);
        if (it == result_.nets.end()) return out;
        const NetRoute& route = it->second;
        for (int n : route.nodes)
            if (layer_of(n) == layer) out.push_back(centred(x_of(n), y_of(n), rules_[layer].wire, rules_[layer].wire));
        for (int c : route.vias) out.push_back(pad(layer * cells_ + c));
        for (const auto& [a, b] : route.edges)
            if (layer_of(a) == layer) out.push_back(wire(a, b));
        for (int n : route.nodes) {
            if (layer_of(n) != layer || column_of(n) + 1 >= nx_) continue;
            if (route.nodes.count(n + 1)) out.push_back(wire(n, n + 1));
        }
        return out;
    }

    static std::vector<std::vector<Rect>> pieces(const std::vector<Rect>& rects) {
        std::vector<int> group(rects.size());
        for (std::size_t i = 0; i < rects.size(); ++i) group[i] = static_cast<int>(i);
        std::function<int(int)> find = [&](int i) { return group[i] == i ? i : group[i] = find(group[i]); };
        for (std::size_t i = 0; i < rects.size(); ++i)
            for (std::size_t k = i + 1; k < rects.size(); ++k)
                if (rects[i].overlaps(rects[k])) group[find(static_cast<int>(i))] = find(static_cast<int>(k));
        std::map<int, std::vector<Rect>> by_root;
        for (std::size_t i = 0; i < rects.size(); ++i) by_root[find(static_cast<int>(i))].push_back(rects[i]);
        std::vector<std::vector<Rect>> out;
        for (auto& [root, list] : by_root) out.push_back(list);
        return out;
    }

    // grow pieces under the minimum area by one free grid step
    void fix_min_area(int net) {
        for (int layer = 0; layer < layers; ++layer) {
            for (int attempt = 0; attempt < 8; ++attempt) {
                bool grown = false;
                for (const auto& piece : pieces(net_rects(net, layer))) {
                    if (static_cast<double>(union_area(piece)) >= rules_[layer].min_area) continue;
                    if (!grow(net, layer, piece))
                        throw RouteError(p_.cell + ": net " + p_.net_names[net] + ": a " + rules_[layer].name +
                                         " piece is under the minimum area and cannot grow");
                    grown = true;
                    break;
                }
                if (!grown) break;
            }
        }
    }

    bool grow(int net, int layer, const std::vector<Rect>& piece) {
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
                if (occupant_[m] != free_node || !node_allows(net, m) || !edge_fixed_allows(net, n, m)) continue;
                if (row_of(m) != row_of(n) && !vertical_allows(std::min(n, m))) continue;
                claim(net, {n, m});
                return true;
            }
        }
        return false;
    }

    void draw() {
        for (const auto& [net, route] : result_.nets) {
            for (int layer = 0; layer < layers; ++layer) {
                std::vector<Rect> rects;
                auto it = result_.nets.find(net);
                (void)it;
                for (int n : route.nodes)
                    if (layer_of(n) == layer)
                        rects.push_back(centred(x_of(n), y_of(n), rules_[layer].wire, rules_[layer].wire));
                for (int c : route.vias) rects.push_back(pad(layer * cells_ + c));
                for (const auto& [a, b] : route.edges)
                    if (layer_of(a) == layer) rects.push_back(wire(a, b));
                for (int n : route.nodes) {
                    if (layer_of(n) != layer || column_of(n) + 1 >= nx_) continue;
                    if (route.nodes.count(n + 1) && !route.edges.count({n, n + 1})) rects.push_back(wire(n, n + 1));
                }
                for (const Rect& r : rects) result_.shapes.push_back({rules_[layer].name, r, net});
            }
            for (int c : route.vias)
                result_.shapes.push_back({"Via1.drawing", centred(p_.xs[c % nx_], p_.ys[c / nx_], via_size_, via_size_), net});
        }
    }

    const Placement& p_;
    RouteOptions options_;
    int nx_, ny_, cells_ = 0;
    LayerRules rules_[layers];
    Coord via_size_ = 0, via_space_ = 0, pitch_ = 0;

    std::vector<int> occupant_;   // per node
    std::vector<int> vertical_;   // per node, the vertical edge to the node above
    std::vector<int> via_;        // per grid cell
    std::vector<std::vector<int>> conflicts_;
    std::vector<std::vector<int>> via_conflicts_;
    std::vector<std::set<int>> near_, touch_;
    Routing result_;
};

}  // namespace

Routing route(const Placement& placement, const Tech& tech, const RouteOptions& options) {
    if (placement.xs.empty() || placement.ys.empty()) throw RouteError(placement.cell + ": no routing grid");
    Router router(placement, tech, options);
    return router.run();
}

}  // namespace rasinel
