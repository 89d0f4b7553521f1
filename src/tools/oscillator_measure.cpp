#include "measure.hpp"
#include "oscillator.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace timba;

namespace {

const char* usage =
    "usage:\n"
    "  oscillator_measure largest|smallest NAME VALUE...\n"
    "  oscillator_measure margin --fmax GHZ --highest GHZ\n"
    "  oscillator_measure tuning TABLE --temp C --bands all|K,K,... --grid yes|no\n"
    "  oscillator_measure fill TABLE\n"
    "  oscillator_measure capacitance WAVE --vctrl COL --current COL --osc COL --at V,V,... --span V --passes N --add-pf PF,PF,... --print params|figures\n";

double number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(what + " is not a number: '" + text + "'");
    return value;
}

// "--name value" pairs after the first FIRST arguments; every name listed is required and no other is allowed
std::map<std::string, std::string> options(int argc, char** argv, int first, const std::vector<std::string>& names) {
    std::map<std::string, std::string> values;
    for (int k = first; k < argc; k += 2) {
        std::string option = argv[k];
        if (option.rfind("--", 0) != 0 || k + 1 >= argc)
            throw std::runtime_error("expected --option value, found " + option);
        bool known = false;
        for (const std::string& name : names)
            known = known || option.substr(2) == name;
        if (!known)
            throw std::runtime_error("unknown option " + option);
        values[option.substr(2)] = argv[k + 1];
    }
    for (const std::string& name : names)
        if (values.count(name) == 0)
            throw std::runtime_error("missing option --" + name);
    return values;
}

std::vector<double> number_list(const std::string& text, const std::string& what) {
    std::vector<double> values;
    std::stringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ','))
        values.push_back(number(field, what));
    if (values.empty())
        throw std::runtime_error(what + " lists nothing");
    return values;
}

void print(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void run_extreme(int argc, char** argv) {
    if (argc < 4)
        throw std::runtime_error(std::string(argv[1]) + " needs a name and at least one value");
    std::vector<double> values;
    for (int k = 3; k < argc; ++k)
        values.push_back(number(argv[k], "a value"));
    print(argv[2], std::string(argv[1]) == "largest" ? largest(values) : smallest(values));
}

void run_margin(int argc, char** argv) {
    auto values = options(argc, argv, 2, {"fmax", "highest"});
    print("divider_margin_pct",
          divider_margin_pct(number(values["fmax"], "--fmax") * 1e9, number(values["highest"], "--highest") * 1e9));
}

void run_tuning(int argc, char** argv) {
    if (argc < 3)
        throw std::runtime_error("tuning needs a table");
    auto values = options(argc, argv, 3, {"temp", "bands", "grid"});
    TuningTable table = read_tuning(argv[2]);
    std::vector<int> bands = band_list(values["bands"]);
    std::vector<int> filled = fill_from_ends(table);
    if (values["grid"] != "yes" && values["grid"] != "no")
        throw std::runtime_error("--grid is yes or no");
    std::vector<double> grid = shared_grid(table, bands);
    std::vector<std::string> lines = tuning_lines(table, bands, number(values["temp"], "--temp"));

    if (!filled.empty()) {
        std::printf("# inner points of bands");
        for (int band : filled)
            std::printf(" %d", band);
        std::printf(" from their simulated ends and the capacitance relation\n");
    }
    if (values["grid"] == "yes") {
        std::printf("tuning_vctrl_v =");
        for (double vctrl : grid)
            std::printf(" %.6g", vctrl);
        std::printf("\n");
    }
    for (const std::string& line : lines)
        std::printf("%s\n", line.c_str());
}

// The table with every band on the whole grid, in the format that read_tuning takes
void run_fill(int argc, char** argv) {
    if (argc != 3)
        throw std::runtime_error("fill takes a table and no options");
    TuningTable table = read_tuning(argv[2]);
    std::vector<int> filled = fill_from_ends(table);
    std::printf("# band vctrl_v freq_ghz");
    if (!filled.empty()) {
        std::printf(", inner points of bands");
        for (int band : filled)
            std::printf(" %d", band);
        std::printf(" from their simulated ends and the capacitance relation");
    }
    std::printf("\n");
    for (const auto& [band, entry] : table.bands)
        for (std::size_t k = 0; k < entry.vctrl.size(); ++k)
            std::printf("%d %.6g %.9g\n", band, entry.vctrl[k], entry.freq_ghz[k]);
}

void run_capacitance(int argc, char** argv) {
    if (argc < 3)
        throw std::runtime_error("capacitance needs a waveform");
    auto values = options(argc, argv, 3, {"vctrl", "current", "osc", "at", "span", "passes", "add-pf", "print"});
    if (values["print"] != "params" && values["print"] != "figures")
        throw std::runtime_error("--print is params or figures");
    Waveform wave = read_waveform(argv[2]);
    std::vector<double> points = number_list(values["at"], "--at");
    double span = number(values["span"], "--span");
    double passes = number(values["passes"], "--passes");
    if (passes != std::floor(passes) || passes < 1 || passes > 10)
        throw std::runtime_error("--passes is a count from 1 to 10");
    std::vector<double> added = number_list(values["add-pf"], "--add-pf");
    if (added.size() != points.size())
        throw std::runtime_error("--add-pf must give one capacitance for each point of --at");
    std::vector<double> capacitances;
    for (double at : points)
        capacitances.push_back(ramp_capacitance(wave.time(), wave.column(values["vctrl"]),
                                                wave.column(values["current"]), wave.column(values["osc"]), at, span,
                                                static_cast<int>(passes)));
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!(added[k] >= 0.0))
            throw std::runtime_error("--add-pf holds a negative capacitance");
        capacitances[k] += added[k] * 1e-12;
    }
    if (values["print"] == "figures") {
        for (std::size_t k = 0; k < points.size(); ++k)
            print("vctrl_cap_pf_" + std::to_string(k + 1), capacitances[k] * 1e12);
        return;
    }
    std::printf("vctrl_cap_vctrl_v =");
    for (double at : points)
        std::printf(" %.6g", at);
    std::printf("\nvctrl_cap_f =");
    for (double capacitance : capacitances)
        std::printf(" %.6g", capacitance);
    std::printf("\n");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1];
    try {
        if (command == "largest" || command == "smallest")
            run_extreme(argc, argv);
        else if (command == "margin")
            run_margin(argc, argv);
        else if (command == "tuning")
            run_tuning(argc, argv);
        else if (command == "fill")
            run_fill(argc, argv);
        else if (command == "capacitance")
            run_capacitance(argc, argv);
        else {
            std::fputs(usage, stderr);
            return 2;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "oscillator_measure %s: %s\n", command.c_str(), error.what());
        return 1;
    }
    return 0;
}
