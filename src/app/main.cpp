#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "place/place.hpp"
#include "route/route.hpp"
#include "stick/stick.hpp"
#include "tech/tech.hpp"
#include "write/layout.hpp"

using namespace rasinel;

namespace {

int usage() {
    std::cerr << "usage: rasinel layout STICK --gds FILE [--lef FILE] [--report FILE] [--shapes FILE] [--ripups N]\n";
    return 2;
}

void write_file(const std::string& path, const std::string& bytes) {
    std::filesystem::path target(path);
    if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
        if (!out) throw std::runtime_error("cannot write " + path);
    }
    std::filesystem::rename(partial, target);
}

int layout(const std::vector<std::string>& args) {
    if (args.empty()) return usage();
    std::string stick_path = args[0];
    std::map<std::string, std::string> options;
    for (std::size_t i = 1; i + 1 < args.size(); i += 2) {
        if (args[i].rfind("--", 0) != 0) return usage();
        options[args[i].substr(2)] = args[i + 1];
    }
    if ((args.size() - 1) % 2 != 0 || !options.count("gds")) return usage();
    for (const auto& [key, value] : options)
        if (key != "gds" && key != "lef" && key != "report" && key != "shapes" && key != "ripups") return usage();

    // a failed run leaves no layout behind
    for (const char* key : {"gds", "lef", "report", "shapes"})
        if (options.count(key)) std::filesystem::remove(options[key]);

    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root) throw TechError("PDK_ROOT is not set");
    Tech tech = Tech::from_kit(pdk_root);

    Stick stick = read_stick(stick_path, tech.grid());
    Placement placement = place(stick, tech);
    RouteOptions route_options;
    if (options.count("ripups")) route_options.ripup_limit = std::stoi(options["ripups"]);
    Routing routing = route(placement, tech, route_options);
    CellLayout cell = assemble(stick, placement, routing);

    write_file(options["gds"], gds_stream(cell, tech));
    if (options.count("lef")) write_file(options["lef"], lef_text(cell));
    if (options.count("report")) write_file(options["report"], route_report(cell, routing, tech));
    if (options.count("shapes")) write_file(options["shapes"], shape_list(cell, tech));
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
