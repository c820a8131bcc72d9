#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "svdpi.h"
#include "verilated.h"

namespace {

std::map<std::string, std::vector<double>> parameters;
std::set<std::string> coefficients_used;
const auto started = std::chrono::steady_clock::now();

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "model: %s\n", message.c_str());
    std::fflush(stdout);
    std::exit(2);
}

bool valid_name(const std::string& name) {
    if (name.empty()) return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '.' || c == '_')) return false;
    return true;
}

double coefficient(const std::string& name) {
    auto found = parameters.find(name);
    if (found == parameters.end()) return 0.0;
    if (found->second.size() != 1) fail(name + " must hold one value");
    coefficients_used.insert(name);
    return found->second[0];
}

}  // namespace

extern "C" int model_load(const char* path) {
    std::ifstream file(path);
    if (!file) fail(std::string("cannot read parameter file ") + path);
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string name, word;
        if (!(words >> name)) continue;
        if (!valid_name(name)) fail(std::string(path) + ":" + std::to_string(number) + ": bad name " + name);
        if (parameters.count(name)) fail(std::string(path) + ":" + std::to_string(number) + ": " + name + " given twice");
        std::vector<double> values;
        while (words >> word) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                fail(std::string(path) + ":" + std::to_string(number) + ": " + name + ": bad value " + word);
            values.push_back(value);
        }
        if (values.empty()) fail(std::string(path) + ":" + std::to_string(number) + ": " + name + " has no value");
        parameters[name] = values;
    }
    if (parameters.empty()) fail(std::string(path) + " holds no parameter");
    return static_cast<int>(parameters.size());
}

extern "C" int model_count(const char* name) {
    auto found = parameters.find(name);
    return found == parameters.end() ? 0 : static_cast<int>(found->second.size());
}

extern "C" double model_value(const char* name, int index) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail(std::string("parameter ") + name + " is missing");
    if (index < 0 || index >= static_cast<int>(found->second.size()))
        fail(std::string("parameter ") + name + " has no value " + std::to_string(index));
    return found->second[index];
}

// A scalar at temperature offset delta_kelvin and relative rail step, from its optional
// NAME.temp and NAME.supply coefficients.
extern "C" double model_scalar(const char* name, double delta_kelvin, double supply_step) {
    auto found = parameters.find(name);
    if (found == parameters.end()) fail(std::string("parameter ") + name + " is missing");
    if (found->second.size() != 1) fail(std::string("parameter ") + name + " must hold one value");
    std::string base(name);
    return found->second[0] + coefficient(base + ".temp") * delta_kelvin + coefficient(base + ".supply") * supply_step;
}

extern "C" void model_print_coefficients() {
    for (const auto& name : coefficients_used)
        std::printf("coefficient %s = %.6g\n", name.c_str(), parameters[name][0]);
    for (const auto& entry : parameters) {
        const std::string& name = entry.first;
        bool is_coefficient = name.size() > 5 && (name.rfind(".temp") == name.size() - 5 ||
                                                  (name.size() > 7 && name.rfind(".supply") == name.size() - 7));
        if (is_coefficient && !coefficients_used.count(name))
            std::printf("coefficient %s unused\n", name.c_str());
    }
}

extern "C" double model_plusarg(const char* name, double fallback) {
    std::string prefix = std::string(name) + "=";
    const char* match = Verilated::commandArgsPlusMatch(prefix.c_str());
    if (!match || !*match) return fallback;
    const char* text = match + 1 + prefix.size();
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0') fail(std::string("bad value in +") + name + "=");
    return value;
}

extern "C" double model_seconds() {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
}
