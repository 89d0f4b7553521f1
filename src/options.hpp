#pragma once

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace timba {

class CommandLine {
public:
    CommandLine(int argc, char** argv, const std::vector<std::string>& names) {
        for (int k = 3; k < argc; k += 2) {
            std::string option = argv[k];
            if (option.rfind("--", 0) != 0 || k + 1 >= argc)
                throw std::runtime_error("expected --option value, found " + option);
            values_[option.substr(2)] = argv[k + 1];
        }
        for (const auto& entry : values_)
            if (std::find(names.begin(), names.end(), entry.first) == names.end())
                throw std::runtime_error("unknown option --" + entry.first);
        for (const std::string& name : names)
            if (values_.count(name) == 0)
                throw std::runtime_error("missing option --" + name);
    }

    const std::string& text(const std::string& name) const { return values_.at(name); }

    double number(const std::string& name) const {
        const std::string& value = text(name);
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(result))
            throw std::runtime_error("--" + name + " is not a number: " + value);
        return result;
    }

    // Throws "--name is <what>: value" outside [low, high]
    int integer(const std::string& name, long low, long high, const std::string& what) const {
        const std::string& value = text(name);
        char* end = nullptr;
        long result = std::strtol(value.c_str(), &end, 10);
        if (end == value.c_str() || *end != '\0' || result < low || result > high)
            throw std::runtime_error("--" + name + " is " + what + ": " + value);
        return static_cast<int>(result);
    }

private:
    std::map<std::string, std::string> values_;
};

}  // namespace timba
