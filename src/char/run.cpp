#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include "char/char.hpp"

namespace fs = std::filesystem;

namespace rasinel::characterise {

namespace {

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// the kit's start-up file, with one thread for each ngspice
std::string spiceinit(const std::string& pdk_root) {
    std::ostringstream out;
    out << "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n";
    fs::path folder = fs::path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi";
    std::vector<fs::path> found;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.path().extension() == ".osdi") found.push_back(entry.path());
    if (found.empty()) throw CharError("no OSDI models under " + folder.string());
    std::sort(found.begin(), found.end());
    for (const auto& path : found) out << "osdi '" << path.string() << "'\n";
    return out.str();
}

std::string quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

}  // namespace

void Results::merge(const Results& part, const std::string& where) {
    for (const auto& [key, number] : part.values) {
        if (values.count(key)) throw CharError(where + ": result " + key + " comes from two decks");
        values[key] = number;
    }
    sweeps.insert(sweeps.end(), part.sweeps.begin(), part.sweeps.end());
    transients += part.transients;
}

Results parse_log(const std::string& text, const std::string& log_name) {
    static const std::regex value(R"(^(r_\w+) = (\S+)\s*$)");
    static const std::regex sweep(R"(^s_(\w+)_(gap|pass) = (\S+)\s*$)");
    static const std::regex failed_measure(R"(^\s*(Error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!))", std::regex::icase);
    static const std::regex fatal(R"(^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|)"
                                  R"(no such command|is not a valid|^Undefined parameter|Unable to open|no such vector|is not available or has zero length|)"
                                  R"(^Too (few|many) parameters)");
    Results results;
    bool done = false;
    std::string gap;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::smatch match;
        if (line.rfind("@error", 0) == 0) throw CharError(log_name + ": " + line.substr(7));
        if (line == "@done") {
            done = true;
            continue;
        }
        if (std::regex_search(line, failed_measure)) continue;
        if (std::regex_search(line, fatal)) throw CharError(log_name + ": ngspice says: " + line.substr(0, 160));
        if (std::regex_match(line, match, value)) {
            std::string key = match[1].str().substr(2);
            char* end = nullptr;
            double number = std::strtod(match[2].str().c_str(), &end);
            if (*end != '\0' || !std::isfinite(number)) throw CharError(log_name + ": cannot read " + line);
            if (key == "transients")
                results.transients += static_cast<int>(std::lround(number));
            else
                results.values[key] = number;
        } else if (std::regex_match(line, match, sweep)) {
            if (match[2] == "gap") {
                gap = match[3].str();
            } else {
                if (gap.empty()) throw CharError(log_name + ": a sweep result has no gap: " + line);
                results.sweeps.push_back(match[1].str() + " " + gap + " " + match[3].str());
                gap.clear();
            }
        }
    }
    if (!done) throw CharError(log_name + ": ngspice stopped before the end of the deck");
    return results;
}

std::vector<Results> run_decks(const std::vector<Deck>& decks, const std::string& work, int jobs, const std::string& pdk_root) {
    std::string init = spiceinit(pdk_root);
    std::vector<const Deck*> order;
    for (const auto& deck : decks) order.push_back(&deck);
    // the longest searches first
    std::stable_sort(order.begin(), order.end(), [](const Deck* a, const Deck* b) { return a->planned > b->planned; });

    std::vector<std::string> logs(order.size());
    std::vector<std::string> failures(order.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t index; (index = next++) < order.size();) {
            const Deck& deck = *order[index];
            fs::path folder = fs::path(work) / deck.name;
            std::error_code ignored;
            fs::remove_all(folder, ignored);
            fs::create_directories(folder);
            std::ofstream(folder / "deck.sp") << deck.text;
            std::ofstream(folder / ".spiceinit") << init;
            std::string command = "cd " + quote(folder.string()) +
                                  " && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=. ngspice -b deck.sp > deck.log 2>&1";
            int status = std::system(command.c_str());
            logs[index] = read_text(folder / "deck.log");
            if (status != 0) failures[index] = (folder / "deck.log").string() + ": ngspice exited with status " + std::to_string(status);
        }
    };
    std::vector<std::thread> workers;
    for (int k = 0; k < std::max(1, jobs); ++k) workers.emplace_back(worker);
    for (auto& thread : workers) thread.join();

    std::vector<Results> found(decks.size());
    for (std::size_t index = 0; index < order.size(); ++index) {
        std::string log_name = (fs::path(work) / order[index]->name / "deck.log").string();
        if (!failures[index].empty()) {
            // the log's own message says more than the exit status
            parse_log(logs[index], log_name);
            throw CharError(failures[index]);
        }
        found[static_cast<std::size_t>(order[index] - decks.data())] = parse_log(logs[index], log_name);
    }
    return found;
}

}  // namespace rasinel::characterise
