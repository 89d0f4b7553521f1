#pragma once

#include <map>
#include <string>
#include <vector>

namespace timba::model {

// Model parameters as the block benches write them: "timba-params 1", then "key = v1 [v2 ...]" in SI units.
// Every error (missing key, duplicate key, wrong version, garbled line) throws std::runtime_error naming the
// file and line.
class Parameters {
public:
    static Parameters read_folder(const std::string& dir);  // every *.txt in dir, in name order
    static Parameters read_files(const std::vector<std::string>& paths);

    double number(const std::string& key) const;  // exactly one value
    const std::vector<double>& values(const std::string& key) const;
    bool has(const std::string& key) const;
    std::vector<std::string> keys() const;
    std::string where(const std::string& key) const;  // "file:line" of its definition

    // For tests and tools that build a set in memory
    void set(const std::string& key, const std::vector<double>& values, const std::string& origin = "set");

private:
    struct Entry {
        std::vector<double> values;
        std::string origin;
    };
    std::map<std::string, Entry> entries_;

    void read_file(const std::string& path);
};

// Temperature as written in keys: 27 -> "t27", -40 -> "tm40"
std::string temperature_tag(double temp_c);

}  // namespace timba::model
