#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "char/char.hpp"

namespace rasinel::characterise {

namespace {

struct Token {
    std::string text;
    bool quoted = false;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& path) : path_(path) {
        std::ifstream in(path, std::ios::binary);
        if (!in) throw CharError("cannot read the Liberty " + path);
        std::ostringstream text;
        text << in.rdbuf();
        text_ = text.str();
        next();
    }

    [[noreturn]] void fail(const std::string& message) const { fail_at(token_.line, message); }
    [[noreturn]] void fail_at(int line, const std::string& message) const {
        throw CharError(path_ + ":" + std::to_string(line) + ": " + message);
    }

    const Token& peek() const { return token_; }
    bool at_end() const { return end_; }

    Token take() {
        if (end_) fail("the file ends inside a group");
        Token taken = token_;
        next();
        return taken;
    }

    void expect(const std::string& text) {
        if (end_ || token_.quoted || token_.text != text) fail("expected '" + text + "'" + (end_ ? " at the end" : " before '" + token_.text + "'"));
        next();
    }

    bool punctuation(const std::string& text) const { return !end_ && !token_.quoted && token_.text == text; }

private:
    void next() {
        // blanks, line continuations and comments
        for (;;) {
            while (at_ < text_.size() && (std::isspace(static_cast<unsigned char>(text_[at_])) || text_[at_] == '\\')) {
                if (text_[at_] == '\n') ++line_;
                ++at_;
            }
            if (text_.compare(at_, 2, "/*") != 0) break;
            auto close = text_.find("*/", at_ + 2);
            if (close == std::string::npos) {
                token_.line = line_;
                fail("a comment is not closed");
            }
            for (std::size_t k = at_; k < close; ++k) line_ += text_[k] == '\n';
            at_ = close + 2;
        }
        token_ = Token{};
        token_.line = line_;
        if (at_ >= text_.size()) {
            end_ = true;
            return;
        }
        char first = text_[at_];
        if (first == '"') {
            auto close = text_.find('"', at_ + 1);
            if (close == std::string::npos) fail("a string is not closed");
            token_.text = text_.substr(at_ + 1, close - at_ - 1);
            token_.quoted = true;
            for (char c : token_.text) line_ += c == '\n';
            at_ = close + 1;
            return;
        }
        if (std::string("(){}:;,").find(first) != std::string::npos) {
            token_.text = std::string(1, first);
            ++at_;
            return;
        }
        std::size_t begin = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               std::string("(){}:;,\"\\").find(text_[at_]) == std::string::npos)
            ++at_;
        token_.text = text_.substr(begin, at_ - begin);
    }

    std::string path_;
    std::string text_;
    std::size_t at_ = 0;
    int line_ = 1;
    bool end_ = false;
    Token token_;
};

std::string value_of(Lexer& lexer) {
    const Token& token = lexer.peek();
    if (lexer.at_end() || (!token.quoted && std::string("(){}:;,").find(token.text) != std::string::npos))
        lexer.fail("expected a value" + (lexer.at_end() ? std::string(" at the end") : " before '" + token.text + "'"));
    return lexer.take().text;
}

// NAME (ARGUMENTS) { ... }, NAME (ARGUMENTS); or NAME : VALUE;
void statements(Lexer& lexer, LibertyGroup& group, bool top) {
    while (!lexer.at_end()) {
        if (!top && lexer.punctuation("}")) return;
        Token name = lexer.take();
        if (name.quoted || std::string("(){}:;,").find(name.text) != std::string::npos)
            lexer.fail("expected a name before '" + name.text + "'");
        if (lexer.punctuation(":")) {
            lexer.expect(":");
            group.attributes[name.text] = {value_of(lexer)};
            lexer.expect(";");
            continue;
        }
        lexer.expect("(");
        std::vector<std::string> arguments;
        while (!lexer.punctuation(")")) {
            arguments.push_back(value_of(lexer));
            if (!lexer.punctuation(")")) lexer.expect(",");
        }
        lexer.expect(")");
        if (lexer.punctuation("{")) {
            lexer.expect("{");
            LibertyGroup child;
            child.kind = name.text;
            child.names = arguments;
            child.line = name.line;
            statements(lexer, child, false);
            lexer.expect("}");
            group.groups.push_back(std::move(child));
        } else {
            group.attributes[name.text] = arguments;
            lexer.expect(";");
        }
    }
    if (!top) lexer.fail_at(group.line, "group " + group.kind + " is not closed");
}

double number_in(const std::string& text, const std::string& where) {
    std::string trimmed = text;
    while (!trimmed.empty() && std::isspace(static_cast<unsigned char>(trimmed.front()))) trimmed.erase(trimmed.begin());
    while (!trimmed.empty() && std::isspace(static_cast<unsigned char>(trimmed.back()))) trimmed.pop_back();
    double value = 0;
    if (!finite_number(trimmed, value)) throw CharError(where + ": '" + trimmed + "' is not a number");
    return value;
}

std::vector<double> numbers_in(const std::string& text, const std::string& where) {
    std::vector<double> found;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, ',')) found.push_back(number_in(part, where));
    return found;
}

const LibertyGroup* child(const LibertyGroup& group, const std::string& kind, const std::string& name) {
    for (const auto& inner : group.groups)
        if (inner.kind == kind && !inner.names.empty() && inner.names[0] == name) return &inner;
    return nullptr;
}

std::string attribute(const LibertyGroup& group, const std::string& name) {
    auto found = group.attributes.find(name);
    return found == group.attributes.end() || found->second.size() != 1 ? "" : found->second[0];
}

class Tables {
public:
    Tables(const LibertyGroup& library, const std::string& path, const LibertyGroup& cell) : library_(library), path_(path), cell_(cell) {}

    // a table of the pin's timing group as rows of seconds, or none where the group, the table or its axes differ
    std::vector<std::vector<double>> find(const std::string& pin, const std::string& related, const std::string& type,
                                          const std::string& table, const std::vector<double>& rows,
                                          const std::vector<double>& columns) const {
        const LibertyGroup* pin_group = child(cell_, "pin", pin);
        if (!pin_group) return {};
        for (const auto& timing : pin_group->groups) {
            if (timing.kind != "timing" || attribute(timing, "related_pin") != related || attribute(timing, "timing_type") != type)
                continue;
            for (const auto& found : timing.groups) {
                if (found.kind != table) continue;
                std::string where = path_ + ":" + std::to_string(found.line);
                if (found.names.size() != 1) throw CharError(where + ": " + table + " names no template");
                if (!axes_match(found, rows, columns)) return {};
                auto values = found.attributes.find("values");
                if (values == found.attributes.end()) throw CharError(where + ": " + table + " has no values");
                std::vector<std::vector<double>> seconds;
                for (const auto& row : values->second) {
                    seconds.push_back(numbers_in(row, where));
                    for (double& value : seconds.back()) value *= 1e-9;
                }
                std::size_t wanted_rows = columns.empty() ? 1 : rows.size(), wanted_columns = columns.empty() ? rows.size() : columns.size();
                if (seconds.size() != wanted_rows) throw CharError(where + ": " + table + " has " + std::to_string(seconds.size()) + " rows");
                for (const auto& row : seconds)
                    if (row.size() != wanted_columns) throw CharError(where + ": a row of " + table + " has " + std::to_string(row.size()) + " values");
                return seconds;
            }
        }
        return {};
    }

private:
    // the template's index in ns against the description's axes in seconds
    bool axes_match(const LibertyGroup& table, const std::vector<double>& rows, const std::vector<double>& columns) const {
        const LibertyGroup* form = nullptr;
        for (const auto& group : library_.groups)
            if (group.kind == "lu_table_template" && !group.names.empty() && group.names[0] == table.names[0]) form = &group;
        std::string where = path_ + ":" + std::to_string(table.line);
        if (!form) throw CharError(where + ": no template " + table.names[0]);
        auto same = [&](const char* index, const std::vector<double>& axis) {
            auto found = form->attributes.find(index);
            if (found == form->attributes.end()) return axis.empty();
            if (found->second.size() != 1) throw CharError(where + ": " + index + " of " + table.names[0] + " is not one list");
            auto values = numbers_in(found->second[0], where);
            if (values.size() != axis.size()) return false;
            for (std::size_t k = 0; k < axis.size(); ++k)
                if (std::abs(values[k] * 1e-9 - axis[k]) > 1e-6 * axis[k]) return false;
            return true;
        };
        // the writer's constraint templates: the constrained pin's transition across the rows
        bool variables = attribute(*form, "variable_1") == "constrained_pin_transition" &&
                         (columns.empty() ? attribute(*form, "variable_2").empty()
                                          : attribute(*form, "variable_2") == "related_pin_transition");
        return variables && same("index_1", rows) && same("index_2", columns);
    }

    const LibertyGroup& library_;
    std::string path_;
    const LibertyGroup& cell_;
};

}  // namespace

LibertyGroup read_liberty(const std::string& path) {
    Lexer lexer(path);
    LibertyGroup top;
    statements(lexer, top, true);
    if (top.groups.size() != 1 || top.groups[0].kind != "library") throw CharError(path + " holds no single library group");
    return top.groups[0];
}

std::map<std::string, double> committed_starts(const LibertyGroup& library, const std::string& path, const Description& description,
                                               const CellDescription& cell) {
    std::map<std::string, double> starts;
    if (cell.kind != Kind::flop) return starts;
    const LibertyGroup* found = child(library, "cell", cell.name);
    if (!found) return starts;
    if (attribute(library, "time_unit") != "1ns") throw CharError(path + ": the time unit is not 1ns");
    Tables tables(library, path, *found);
    const std::string clock = cell.role("clock"), data = cell.role("data"), clear = cell.role("clear");

    auto constraint = [&](const std::string& pin, const std::string& type, const std::string& table, const std::string& name) {
        auto values = tables.find(pin, clock, type, table, description.constraint_slews, description.clock_constraint_slews);
        for (std::size_t i = 0; i < values.size(); ++i)
            for (std::size_t j = 0; j < values[i].size(); ++j)
                starts["constraint_" + std::to_string(i) + "_" + std::to_string(j) + "_" + name] = values[i][j];
    };
    constraint(data, "setup_rising", "rise_constraint", "setup_rise");
    constraint(data, "setup_rising", "fall_constraint", "setup_fall");
    constraint(data, "hold_rising", "rise_constraint", "hold_rise");
    constraint(data, "hold_rising", "fall_constraint", "hold_fall");
    constraint(clear, "recovery_rising", "rise_constraint", "recovery");
    constraint(clear, "removal_rising", "rise_constraint", "removal");

    auto pulse = [&](const std::string& pin, const std::string& related, const std::string& table, const std::string& name) {
        auto values = tables.find(pin, related, "min_pulse_width", table, description.pulse_slews, {});
        for (std::size_t j = 0; !values.empty() && j < values[0].size(); ++j)
            starts["pulse_" + std::to_string(j) + "_" + name] = values[0][j];
    };
    pulse(clock, clock, "rise_constraint", "clock_high");
    pulse(clock, clock, "fall_constraint", "clock_low");
    pulse(clear, clear, "fall_constraint", "clear_low");
    return starts;
}

}  // namespace rasinel::characterise
