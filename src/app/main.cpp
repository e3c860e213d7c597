#include <algorithm>
#include <sstream>
#include <thread>
#include <cmath>
#include <charconv>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <system_error>
#include <vector>

#include <csignal>
#include <fcntl.h>
#include <sched.h>
#include <sys/stat.h>
#include <unistd.h>

#include "char/char.hpp"
#include "place/place.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"
#include "symmetry/symmetry.hpp"
#include "tech/tech.hpp"
#include "write/layout.hpp"

using namespace rasinel;
namespace fs = std::filesystem;

namespace {

int usage() {
    std::cerr << "usage: rasinel layout STICK --gds FILE [--lef FILE] [--report FILE] [--shapes FILE] [--ripups N]\n"
                 "       rasinel char DESCRIPTION [--corner NAME] [--cell NAME] [--out FOLDER] [--netlists FOLDER]\n"
                 "                    [--starts FOLDER] [--work FOLDER] [--jobs N] [--plan] [--sweep]\n"
                 "       rasinel symmetry STICK --geometry REPORT [--netlist FILE]\n";
    return 2;
}

class OptionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

int whole_number(const std::string& option, const std::string& text) {
    int value = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (text.empty() || error != std::errc() || end != text.data() + text.size() || value < 0)
        throw OptionError("--" + option + " needs a whole number, not '" + text + "'");
    return value;
}

// what an existing path is, for a message that refuses to replace it
std::string kind_of(const fs::file_status& status) {
    switch (status.type()) {
    case fs::file_type::directory: return "a folder";
    case fs::file_type::symlink: return "a symlink";
    case fs::file_type::character: return "a character device";
    case fs::file_type::block: return "a block device";
    case fs::file_type::fifo: return "a FIFO";
    case fs::file_type::socket: return "a socket";
    default: return "not a regular file";
    }
}

// An output replaces a regular file only. A symlink is refused even when it points to one, because renaming
// over it would replace the link and not its target.
void check_target(const std::string& label, const std::string& path) {
    if (path.empty() || path.back() == '/') throw OptionError(label + " names a folder: " + path);
    std::error_code error;
    fs::file_status status = fs::symlink_status(path, error);
    if (error && error != std::errc::no_such_file_or_directory)
        throw OptionError(label + " cannot be inspected: " + path + ": " + error.message());
    if (fs::exists(status) && !fs::is_regular_file(status))
        throw OptionError(label + " names " + kind_of(status) + ", which is not replaced: " + path);
}

// an output may not be the stick, a special file or another output
void check_outputs(const std::string& stick, const std::map<std::string, std::string>& outputs) {
    std::map<fs::path, std::string> seen;
    fs::path input = fs::weakly_canonical(stick);
    for (const auto& [option, path] : outputs) {
        check_target("--" + option, path);
        fs::path target = fs::weakly_canonical(path);
        std::error_code error;
        if (target == input || fs::equivalent(path, stick, error))
            throw OptionError("--" + option + " names the input stick: " + path);
        if (seen.count(target)) throw OptionError("--" + option + " and --" + seen[target] + " name the same file: " + path);
        seen[target] = option;
    }
}

// The temporary files of a write in progress, which a signal handler removes. The list is reserved before
// it is filled, so the handler never reads a string that is being moved.
std::vector<std::string> temporary_files;
volatile std::sig_atomic_t temporary_count = 0;

extern "C" void remove_temporary_files(int signal_number) {
    for (std::sig_atomic_t k = 0; k < temporary_count; ++k) ::unlink(temporary_files[k].c_str());
    std::signal(signal_number, SIG_DFL);
    std::raise(signal_number);
}

// Every output goes to a new file of a unique name beside its target, made with O_EXCL so that it can be no
// input and no existing file, and is renamed into place once all are complete. The callers check the targets
// before they start.
void write_all(const std::vector<std::pair<std::string, std::string>>& files) {
    temporary_files.clear();
    temporary_files.reserve(files.size());
    temporary_count = 0;
    auto discard = [&] {
        for (std::sig_atomic_t k = 0; k < temporary_count; ++k) ::unlink(temporary_files[k].c_str());
        temporary_count = 0;
    };
    for (int signal_number : {SIGINT, SIGTERM, SIGHUP, SIGXFSZ}) std::signal(signal_number, remove_temporary_files);

    mode_t mask = ::umask(0);
    ::umask(mask);
    try {
        for (const auto& [path, bytes] : files) {
            fs::path target(path);
            if (target.has_parent_path()) fs::create_directories(target.parent_path());
            fs::path folder = target.has_parent_path() ? target.parent_path() : fs::path(".");
            std::string pattern = (folder / ("." + target.filename().string() + ".XXXXXX")).string();
            std::vector<char> name(pattern.begin(), pattern.end());
            name.push_back('\0');
            int descriptor = ::mkstemp(name.data());
            if (descriptor < 0) throw std::runtime_error("cannot write " + path);
            temporary_files.emplace_back(name.data());
            temporary_count = static_cast<std::sig_atomic_t>(temporary_files.size());
            bool written = ::fchmod(descriptor, 0666 & ~mask) == 0;
            for (std::size_t done = 0; written && done < bytes.size();) {
                ssize_t count = ::write(descriptor, bytes.data() + done, bytes.size() - done);
                if (count <= 0) written = false;
                else done += static_cast<std::size_t>(count);
            }
            if (::close(descriptor) != 0) written = false;
            if (!written) throw std::runtime_error("cannot write " + path);
        }
    } catch (...) {
        discard();
        throw;
    }
    for (std::size_t i = 0; i < files.size(); ++i) {
        if (::rename(temporary_files[i].c_str(), files[i].first.c_str()) == 0) continue;
        discard();
        std::error_code ignored;
        for (std::size_t k = 0; k < i; ++k) fs::remove(files[k].first, ignored);
        throw std::runtime_error("cannot write " + files[i].first);
    }
    temporary_count = 0;
}

int layout(const std::vector<std::string>& args) {
    if (args.empty()) return usage();
    std::string stick_path = args[0];
    std::map<std::string, std::string> options;
    if ((args.size() - 1) % 2 != 0) return usage();
    for (std::size_t i = 1; i + 1 < args.size(); i += 2) {
        if (args[i].rfind("--", 0) != 0) return usage();
        std::string key = args[i].substr(2);
        if (key != "gds" && key != "lef" && key != "report" && key != "shapes" && key != "ripups") return usage();
        if (options.count(key)) return usage();
        options[key] = args[i + 1];
    }
    if (!options.count("gds")) return usage();

    RouteOptions route_options;
    if (options.count("ripups")) route_options.ripup_limit = whole_number("ripups", options["ripups"]);
    std::map<std::string, std::string> outputs;
    for (const char* key : {"gds", "lef", "report", "shapes"})
        if (options.count(key)) outputs[key] = options[key];
    check_outputs(stick_path, outputs);

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw TechError("PDK_ROOT is not set");
    Tech tech = Tech::from_kit(pdk_root);

    Stick stick = read_stick(stick_path, tech);
    Placement placement = place(stick, tech);
    Routing routing = route(placement, tech, route_options);
    CellLayout cell = assemble(stick, placement, routing);

    std::vector<std::pair<std::string, std::string>> files;
    files.push_back({outputs["gds"], gds_stream(cell, tech)});
    if (outputs.count("lef")) files.push_back({outputs["lef"], lef_text(cell)});
    if (outputs.count("report")) files.push_back({outputs["report"], route_report(cell, routing, tech)});
    if (outputs.count("shapes")) files.push_back({outputs["shapes"], shape_list(cell, tech)});
    write_all(files);
    std::cout << cell.name << ": " << placement.slots << " columns, " << microns(cell.width) << " x "
              << microns(cell.height) << " um, " << routing.ripups << " rip-ups\n";
    return 0;
}

// A difference is a measurement, printed for the bench's row to judge, so it exits 0; only a check that cannot
// run exits non-zero.
int symmetry_command(const std::vector<std::string>& args) {
    if ((args.size() != 3 && args.size() != 5) || args[1] != "--geometry") return usage();
    if (args.size() == 5 && args[3] != "--netlist") return usage();
    const std::string& stick_path = args[0];
    const std::string& report_path = args[2];

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw TechError("PDK_ROOT is not set");
    Tech tech = Tech::from_kit(pdk_root);

    Stick stick = read_stick(stick_path, tech);
    if (args.size() == 5) read_pair_nets(stick, args[4]);
    RouteShapes shapes = read_route_report(report_path);
    Coord axis2 = doubled_axis(stick, tech);
    std::vector<PairDifference> pairs = pair_differences(stick, shapes, axis2, report_path);

    for (const PairDifference& pair : pairs) {
        std::cout << "pair " << pair.net << " " << pair.partner << ": " << square_microns(pair.area) << " um2";
        for (const auto& [layer, area] : pair.layers)
            if (area > 0) std::cout << ", " << layer << " " << square_microns(area);
        std::cout << "\n";
    }
    const PairDifference& worst = worst_pair(pairs);
    std::cout << "worst pair " << worst.net << " " << worst.partner << "\n";
    std::cout << "difference_um2 = " << square_microns(worst.area) << "\n";
    return 0;
}

// the cores that this process may run on, as a pinned CI job sees them
int usable_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
    unsigned found = std::thread::hardware_concurrency();
    return found ? static_cast<int>(found) : 1;
}

// the least gap from which every gap of a sweep passes
double least_passing(const std::vector<std::string>& sweeps, const std::string& key) {
    std::vector<std::pair<double, double>> points;
    for (const std::string& line : sweeps) {
        std::istringstream in(line);
        std::string name;
        double gap = 0, pass = 0;
        if (!(in >> name >> gap >> pass)) throw std::runtime_error("cannot read the sweep line " + line);
        if (name == key) points.push_back({gap, pass});
    }
    if (points.empty()) throw std::runtime_error("the sweep holds no point of " + key);
    std::sort(points.begin(), points.end());
    if (points.back().second <= 0) throw std::runtime_error("the sweep of " + key + " never passes");
    if (points.front().second > 0) throw std::runtime_error("the sweep of " + key + " passes at its first gap");
    double least = points.back().first;
    for (auto point = points.rbegin(); point != points.rend() && point->second > 0; ++point) least = point->first;
    return least;
}

int characterise_command(const std::vector<std::string>& args) {
    namespace ch = rasinel::characterise;
    if (args.empty()) return usage();
    std::string description_path = args[0];
    std::vector<std::string> corners, cells;
    std::string out = "build/lib", netlists = "build/extracted", work = "build/char", starts;
    int jobs = usable_cores();
    bool plan = false, sweep = false;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string& option = args[i];
        if (option == "--plan") {
            plan = true;
            continue;
        }
        if (option == "--sweep") {
            sweep = true;
            continue;
        }
        if (i + 1 >= args.size()) return usage();
        const std::string& value = args[++i];
        if (option == "--corner")
            corners.push_back(value);
        else if (option == "--cell")
            cells.push_back(value);
        else if (option == "--out")
            out = value;
        else if (option == "--netlists")
            netlists = value;
        else if (option == "--work")
            work = value;
        else if (option == "--starts")
            starts = value;
        else if (option == "--jobs")
            jobs = std::max(1, whole_number("jobs", value));
        else
            return usage();
    }

    if (!starts.empty() && fs::weakly_canonical(fs::path(starts)) == fs::weakly_canonical(fs::path(out)))
        throw OptionError("--starts and --out name the same folder, so the run would replace the Liberty it starts from");

    ch::Description description = ch::read_description(description_path);
    std::vector<const ch::Corner*> chosen_corners;
    for (const auto& corner : description.corners)
        if (corners.empty() || std::find(corners.begin(), corners.end(), corner.name) != corners.end())
            chosen_corners.push_back(&corner);
    for (const auto& name : corners)
        if (std::none_of(description.corners.begin(), description.corners.end(), [&](const auto& c) { return c.name == name; }))
            throw OptionError(description_path + " has no corner " + name);
    std::vector<const ch::CellDescription*> chosen_cells;
    for (const auto& cell : description.cells)
        if (cells.empty() || std::find(cells.begin(), cells.end(), cell.name) != cells.end()) chosen_cells.push_back(&cell);
    for (const auto& name : cells)
        if (std::none_of(description.cells.begin(), description.cells.end(), [&](const auto& c) { return c.name == name; }))
            throw OptionError(description_path + " has no cell " + name);

    if (plan) {
        bool over = false;
        for (const auto* corner : chosen_corners)
            for (const auto* cell : chosen_cells) {
                int count = ch::planned_transients(description, *cell);
                int cap = ch::transient_cap(cell->kind);
                std::cout << cell->name << " " << corner->name << ": " << count << " transients (cap " << cap << ")\n";
                over = over || count > cap;
            }
        if (over) std::cerr << "rasinel: the plan is above the transient cap\n";
        return over ? 1 : 0;
    }

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw std::runtime_error("PDK_ROOT is not set");

    for (const auto* corner : chosen_corners) {
        for (const auto* cell : chosen_cells)
            check_target("a datasheet", (fs::path(work) / corner->name / (cell->name + ".datasheet")).string());
        check_target("a Liberty file", (fs::path(out) / (description.library + "_" + corner->name + ".lib")).string());
    }

    std::vector<ch::CellResults> prepared;
    for (const auto* cell : chosen_cells) {
        ch::CellResults entry;
        entry.cell = cell;
        entry.netlist = ch::read_netlist(fs::absolute(fs::path(netlists) / (cell->name + ".spice")).string(), cell->name);
        entry.area = cell->lef.empty() ? cell->area : ch::lef_area(cell->lef, cell->name);
        prepared.push_back(entry);
    }
    // the searches of a flop start from its committed Liberty where that has the description's axes
    std::map<std::pair<const ch::Corner*, std::size_t>, ch::DeckOptions> options;
    for (const auto* corner : chosen_corners) {
        ch::LibertyGroup committed;
        std::string path = (fs::path(starts) / (description.library + "_" + corner->name + ".lib")).string();
        if (!starts.empty()) committed = ch::read_liberty(path);
        for (std::size_t k = 0; k < prepared.size(); ++k) {
            ch::DeckOptions& chosen = options[{corner, k}];
            chosen.sweep = sweep;
            if (!starts.empty()) chosen.starts = ch::committed_starts(committed, path, description, *prepared[k].cell);
        }
    }

    // the delay decks first, whose settled CLK-Q the constraint decks take; each phase shares one pool of workers
    std::map<std::pair<const ch::Corner*, std::size_t>, ch::Results> gathered;
    for (int phase = 0; phase < 2; ++phase) {
        std::vector<ch::Deck> decks;
        std::vector<std::pair<const ch::Corner*, std::size_t>> owner;
        for (const auto* corner : chosen_corners)
            for (std::size_t k = 0; k < prepared.size(); ++k) {
                const ch::Results* first = phase ? &gathered[{corner, k}] : nullptr;
                for (ch::Deck deck : ch::make_decks(description, *prepared[k].cell, *corner, prepared[k].netlist, pdk_root,
                                                    options[{corner, k}], first)) {
                    deck.name = corner->name + "/" + prepared[k].cell->name + "/" + deck.name;
                    decks.push_back(deck);
                    owner.push_back({corner, k});
                }
            }
        std::vector<ch::Results> found = ch::run_decks(decks, work, jobs, pdk_root);
        for (std::size_t d = 0; d < decks.size(); ++d) gathered[owner[d]].merge(found[d], decks[d].name);
    }

    std::vector<std::pair<std::string, std::string>> files;
    for (const auto* corner : chosen_corners) {
        std::vector<ch::CellResults> done;
        for (std::size_t k = 0; k < prepared.size(); ++k) {
            ch::CellResults cell_results = prepared[k];
            cell_results.results = gathered[{corner, k}];
            const ch::CellDescription& cell = *cell_results.cell;
            ch::check_results(description, cell, cell_results.results);
            const auto& starts_taken = options[{corner, k}].starts;
            int moved = 0;
            for (const auto& [key, start] : starts_taken) moved += std::abs(cell_results.results.at(key) - start) > 0.5e-12;
            std::cout << cell.name << " " << corner->name << ": " << cell_results.results.transients << " transients";
            if (!starts.empty()) std::cout << ", " << starts_taken.size() << " searches from the committed Liberty, " << moved << " of them moved";
            std::cout << "\n";
            if (sweep && cell.kind == ch::Kind::flop)
                for (const char* kind : {"setup_rise", "setup_fall", "hold_rise", "hold_fall"}) {
                    std::string key = std::string("constraint_0_0_") + kind;
                    double searched = cell_results.results.at(key), swept = least_passing(cell_results.results.sweeps, key);
                    std::cout << "sweep " << kind << ": search " << searched * 1e12 << " ps, least passing gap of the sweep "
                              << swept * 1e12 << " ps\n";
                    if (std::abs(searched - swept) > 0.5e-12)
                        throw std::runtime_error("the search and the sweep of " + std::string(kind) + " disagree");
                }
            files.push_back({(fs::path(work) / corner->name / (cell.name + ".datasheet")).string(),
                             ch::datasheet_text(description, *corner, cell_results)});
            done.push_back(cell_results);
        }
        std::string command = "rasinel char " + description_path + (starts.empty() ? "" : " --starts " + starts) + " (corner " +
                              corner->name + ")";
        files.push_back({(fs::path(out) / (description.library + "_" + corner->name + ".lib")).string(),
                         ch::liberty_text(description, *corner, done, command)});
    }
    write_all(files);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();
    std::string command = args[0];
    args.erase(args.begin());
    try {
        if (command == "layout") return layout(args);
        if (command == "char") return characterise_command(args);
        if (command == "symmetry") return symmetry_command(args);
    } catch (const std::exception& error) {
        std::cerr << "rasinel: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
