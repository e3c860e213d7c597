#pragma once

#include <cstdlib>
#include <string>

#include "tech/tech.hpp"

inline const rasinel::Tech& kit_tech() {
    static rasinel::Tech tech = [] {
        const char* root = std::getenv("PDK_ROOT");
        if (!root) throw std::runtime_error("PDK_ROOT is not set");
        return rasinel::Tech::from_kit(root);
    }();
    return tech;
}

inline std::string case_path(const std::string& name) { return std::string(CASES_DIR) + "/" + name; }
