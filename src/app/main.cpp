#include <charconv>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <system_error>
#include <vector>

#include "place/place.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"
#include "tech/tech.hpp"
#include "write/layout.hpp"

using namespace rasinel;
namespace fs = std::filesystem;

namespace {

int usage() {
    std::cerr << "usage: rasinel layout STICK --gds FILE [--lef FILE] [--report FILE] [--shapes FILE] [--ripups N]\n";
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

// an output may not be the stick, a folder or another output
void check_outputs(const std::string& stick, const std::map<std::string, std::string>& outputs) {
    std::map<fs::path, std::string> seen;
    fs::path input = fs::weakly_canonical(stick);
    for (const auto& [option, path] : outputs) {
        fs::path target = fs::weakly_canonical(path);
        if (path.empty() || path.back() == '/' || fs::is_directory(target))
            throw OptionError("--" + option + " names a folder: " + path);
        if (target == input) throw OptionError("--" + option + " names the input stick: " + path);
        if (seen.count(target)) throw OptionError("--" + option + " and --" + seen[target] + " name the same file: " + path);
        seen[target] = option;
    }
}

// every output goes to a file beside its target and is renamed into place once all are complete
void write_all(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<fs::path> partials;
    auto discard = [&] {
        std::error_code ignored;
        for (const fs::path& partial : partials) fs::remove(partial, ignored);
    };
    try {
        for (const auto& [path, bytes] : files) {
            fs::path target(path);
            if (target.has_parent_path()) fs::create_directories(target.parent_path());
            fs::path partial = target;
            partial += ".partial";
            partials.push_back(partial);
            std::ofstream out(partial, std::ios::binary);
            out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
            out.close();
            if (!out) throw std::runtime_error("cannot write " + path);
        }
    } catch (...) {
        discard();
        throw;
    }
    for (std::size_t i = 0; i < files.size(); ++i) {
        std::error_code error;
        fs::rename(partials[i], files[i].first, error);
        if (!error) continue;
        discard();
        for (std::size_t k = 0; k < i; ++k) fs::remove(files[k].first, error);
        throw std::runtime_error("cannot write " + files[i].first);
    }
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

    // a failed run leaves no layout behind, not even an old one
    for (const auto& [key, path] : outputs) fs::remove(path);

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw TechError("PDK_ROOT is not set");
    Tech tech = Tech::from_kit(pdk_root);

    Stick stick = read_stick(stick_path, tech.grid());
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

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) return usage();
    std::string command = args[0];
    args.erase(args.begin());
    try {
        if (command == "layout") return layout(args);
    } catch (const std::exception& error) {
        std::cerr << "rasinel: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
