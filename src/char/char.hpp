#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace rasinel::characterise {

class CharError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string process;
    std::string res = "typ";
    std::string cap = "typ";
    double vdd = 0;
    double temp = 0;
};

enum class Kind { flop, buffer };

struct CellDescription {
    std::string name;
    Kind kind = Kind::flop;
    // clock, data, clear, output, inverted_output for a flop, and the inner nodes latch (at Q's level),
    // inverted_latch and precharged (high while the clock rests); input and output for a buffer
    std::map<std::string, std::string> roles;
    std::string lef;
    double area = -1;
    std::string clear_state = "00";  // CLK and D while the delay decks clear, the slowest state
    std::string where;

    const std::string& role(const std::string& key) const;
    bool has(const std::string& key) const { return roles.count(key) != 0; }
};

// times in seconds and capacitances in farads; the file gives ns and pF as Liberty does
struct Description {
    std::string path;
    std::string library;
    std::vector<Corner> corners;
    std::vector<double> slews;                   // every input but the clock, and the buffer's
    std::vector<double> clock_slews;             // the clock's delay tables, as many as slews
    std::vector<double> loads;
    std::vector<double> constraint_slews;        // the constrained pin
    std::vector<double> clock_constraint_slews;  // the clock in constraints, among clock_slews
    std::vector<double> pulse_slews;             // among clock_slews
    double max_capacitance = 0;
    std::vector<CellDescription> cells;
};

Description read_description(const std::string& path);

// the whole text as a finite number, or false
bool finite_number(const std::string& text, double& value);

struct Netlist {
    std::string path;
    std::vector<std::string> ports;
    std::vector<std::string> nodes;  // inner nets, lower case
};

Netlist read_netlist(const std::string& path, const std::string& cell);
double lef_area(const std::string& path, const std::string& cell);

// a Liberty file as nested groups; a simple attribute has one value, a complex one its arguments
struct LibertyGroup {
    std::string kind;
    std::vector<std::string> names;
    std::map<std::string, std::vector<std::string>> attributes;
    std::vector<LibertyGroup> groups;
    int line = 0;
};

LibertyGroup read_liberty(const std::string& path);

// the constraint and pulse tables of a flop in a Liberty whose axes are the description's, by search key
std::map<std::string, double> committed_starts(const LibertyGroup& library, const std::string& path, const Description& description,
                                               const CellDescription& cell);

// transients allowed for one cell at one corner (design review R6)
int transient_cap(Kind kind);

struct Results;

struct Deck {
    std::string name;
    std::string text;
    int planned = 0;
};

struct DeckOptions {
    bool sweep = false;  // a 1 ps sweep around the first setup and hold point after its search
    std::map<std::string, double> starts;  // committed results by search key, in seconds
};

// the delay, pin and cycle decks, or with their results the constraint decks
std::vector<Deck> make_decks(const Description& description, const CellDescription& cell, const Corner& corner,
                             const Netlist& netlist, const std::string& pdk_root, const DeckOptions& options,
                             const Results* first);
int planned_transients(const Description& description, const CellDescription& cell);

struct Results {
    std::map<std::string, double> values;
    std::vector<std::string> sweeps;  // "KEY GAP PASS" lines of a sweep
    int transients = 0;

    double at(const std::string& key) const;
    void merge(const Results& part, const std::string& where);
};

// runs every deck in a folder of its own under work, jobs at a time; the results are in the decks' order
std::vector<Results> run_decks(const std::vector<Deck>& decks, const std::string& work, int jobs, const std::string& pdk_root);
Results parse_log(const std::string& text, const std::string& log_name);
void check_results(const Description& description, const CellDescription& cell, const Results& results);

struct CellResults {
    const CellDescription* cell = nullptr;
    Netlist netlist;
    double area = 0;
    Results results;
};

std::string liberty_text(const Description& description, const Corner& corner, const std::vector<CellResults>& cells,
                         const std::string& command);
std::string datasheet_text(const Description& description, const Corner& corner, const CellResults& cell);

}  // namespace rasinel::characterise
