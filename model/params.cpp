#include "params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <dirent.h>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace timba::model {

namespace {

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_key(const std::string& key) {
    if (key.empty())
        return false;
    return std::all_of(key.begin(), key.end(), [](char c) {
        return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
    });
}

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

}  // namespace

std::string temperature_tag(double temp_c) {
    long rounded = std::lround(temp_c);
    if (std::abs(temp_c - rounded) > 1e-9)
        throw std::runtime_error("temperature " + std::to_string(temp_c) + " C is not a whole degree");
    return rounded < 0 ? "tm" + std::to_string(-rounded) : "t" + std::to_string(rounded);
}

// READING

void Parameters::read_file(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot be read");

    std::string line;
    int number = 0;
    bool versioned = false;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        auto hash = line.find('#');
        std::string text = trim(hash == std::string::npos ? line : line.substr(0, hash));
        if (!versioned) {
            if (text != "timba-params 1")
                throw std::runtime_error(where + ": first line must be 'timba-params 1', found '" + line + "'");
            versioned = true;
            continue;
        }
        if (text.empty())
            continue;

        auto equals = text.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": no '=' in '" + line + "'");
        std::string key = trim(text.substr(0, equals));
        if (!valid_key(key))
            throw std::runtime_error(where + ": bad key '" + key + "'");

        std::istringstream tokens(text.substr(equals + 1));
        std::vector<double> values;
        std::string token;
        while (tokens >> token) {
            double value;
            if (!parse_number(token, value))
                throw std::runtime_error(where + ": '" + token + "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            throw std::runtime_error(where + ": " + key + " has no value");

        auto found = entries_.find(key);
        if (found != entries_.end())
            throw std::runtime_error(where + ": " + key + " is already set at " + found->second.origin);
        entries_[key] = {values, where};
    }
    if (!versioned)
        throw std::runtime_error(path + ": empty, the first line must be 'timba-params 1'");
}

Parameters Parameters::read_files(const std::vector<std::string>& paths) {
    if (paths.empty())
        throw std::runtime_error("no parameter files given");
    Parameters parameters;
    for (const auto& path : paths)
        parameters.read_file(path);
    return parameters;
}

Parameters Parameters::read_folder(const std::string& dir) {
    DIR* folder = opendir(dir.c_str());
    if (!folder)
        throw std::runtime_error(dir + ": parameter folder cannot be opened");
    std::vector<std::string> paths;
    while (dirent* item = readdir(folder)) {
        std::string name = item->d_name;
        if (name.size() > 4 && name.compare(name.size() - 4, 4, ".txt") == 0)
            paths.push_back(dir + "/" + name);
    }
    closedir(folder);
    if (paths.empty())
        throw std::runtime_error(dir + ": no parameter files (*.txt)");
    std::sort(paths.begin(), paths.end());
    return read_files(paths);
}

// LOOKUP

const std::vector<double>& Parameters::values(const std::string& key) const {
    auto found = entries_.find(key);
    if (found == entries_.end())
        throw std::runtime_error("model parameter " + key + " is missing");
    return found->second.values;
}

double Parameters::number(const std::string& key) const {
    const auto& list = values(key);
    if (list.size() != 1)
        throw std::runtime_error(where(key) + ": " + key + " must have exactly one value, has " +
                                 std::to_string(list.size()));
    return list.front();
}

bool Parameters::has(const std::string& key) const {
    return entries_.count(key) != 0;
}

std::vector<std::string> Parameters::keys() const {
    std::vector<std::string> names;
    for (const auto& entry : entries_)
        names.push_back(entry.first);
    return names;
}

std::string Parameters::where(const std::string& key) const {
    auto found = entries_.find(key);
    if (found == entries_.end())
        throw std::runtime_error("model parameter " + key + " is missing");
    return found->second.origin;
}

void Parameters::set(const std::string& key, const std::vector<double>& values, const std::string& origin) {
    if (!valid_key(key) || values.empty())
        throw std::runtime_error(origin + ": bad parameter " + key);
    if (entries_.count(key))
        throw std::runtime_error(origin + ": " + key + " is already set at " + entries_[key].origin);
    entries_[key] = {values, origin};
}

}  // namespace timba::model
