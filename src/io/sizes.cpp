#include "io/sizes.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>
#include <vector>

namespace optern::io {

namespace {

std::vector<std::string> split_tabs(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, '\t')) fields.push_back(field);
    return fields;
}

geom::Coord microns_to_nm(const std::string& text, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !(value > 0)) throw std::runtime_error(where + ": '" + text + "' is not a size in um");
    return static_cast<geom::Coord>(std::llround(value * 1000.0));
}

}  // namespace

void check_sizes(const Subcircuit& schematic, const std::string& table_path) {
    std::ifstream in(table_path);
    if (!in)
        throw std::runtime_error("no size table " + table_path + "; tools/check_sizes.py writes it");

    using Key = std::tuple<std::string, geom::Coord, geom::Coord>;
    std::map<Key, std::string> verdicts;
    std::vector<std::string> corners;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = table_path + ":" + std::to_string(number);
        if (line.empty() || line[0] == '#') continue;
        auto fields = split_tabs(line);
        if (corners.empty()) {
            if (fields.size() < 4 || fields[0] != "model" || fields[1] != "w_um" || fields[2] != "l_um")
                throw std::runtime_error(where + ": header is not 'model, w_um, l_um, corners'");
            corners.assign(fields.begin() + 3, fields.end());
            continue;
        }
        if (fields.size() != corners.size() + 3) throw std::runtime_error(where + ": wrong number of fields");
        std::string verdict = "ok";
        for (std::size_t i = 0; i < corners.size(); ++i)
            if (fields[3 + i] != "ok") verdict = corners[i] + ": " + fields[3 + i];
        verdicts[{fields[0], microns_to_nm(fields[1], where), microns_to_nm(fields[2], where)}] = verdict;
    }
    if (corners.empty()) throw std::runtime_error(table_path + ": no header line");

    for (const auto& device : schematic.devices) {
        auto found = verdicts.find({device.model, device.w, device.l});
        const std::string size = device.model + " w=" + geom::to_um(device.w) + " l=" + geom::to_um(device.l);
        if (found == verdicts.end())
            throw std::runtime_error("size " + size + " of " + device.name + " was not simulated at every corner");
        if (found->second != "ok")
            throw std::runtime_error("size " + size + " of " + device.name + " has no valid model (" + found->second + ")");
    }
}

}  // namespace optern::io
