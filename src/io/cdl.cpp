#include "io/cdl.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace optern::io {

namespace {

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// A size in um, written as 0.42 or 0.42u, to nm on the manufacturing grid
geom::Coord to_nm(const std::string& value, const std::string& where) {
    std::string number = lower(value);
    if (!number.empty() && number.back() == 'u') number.pop_back();
    char* end = nullptr;
    double um = std::strtod(number.c_str(), &end);
    if (number.empty() || *end != '\0' || !(um > 0))
        throw std::runtime_error(where + ": size '" + value + "' is not a number of um");
    double nm = um * 1000.0;
    geom::Coord rounded = static_cast<geom::Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6 || !geom::on_grid(rounded))
        throw std::runtime_error(where + ": size '" + value + "' is off the 5 nm grid");
    return rounded;
}

}  // namespace

const Device& Subcircuit::device(const std::string& wanted) const {
    for (const auto& d : devices)
        if (d.name == wanted) return d;
    throw std::runtime_error("schematic of " + name + " has no device " + wanted);
}

Subcircuit read_cdl(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read schematic " + path);

    // Join continuation lines, keeping the first line number of each statement
    std::vector<std::pair<int, std::string>> statements;
    std::string raw;
    std::ostringstream text;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        text << raw << '\n';
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        std::size_t start = raw.find_first_not_of(" \t");
        if (start == std::string::npos || raw[start] == '*') continue;
        if (raw[start] == '+') {
            if (statements.empty())
                throw std::runtime_error(path + ":" + std::to_string(number) + ": continuation without a statement");
            statements.back().second += " " + raw.substr(start + 1);
            continue;
        }
        statements.push_back({number, raw.substr(start)});
    }

    Subcircuit subcircuit;
    subcircuit.text = text.str();
    bool open = false;
    bool closed = false;
    for (const auto& [line, statement] : statements) {
        const std::string where = path + ":" + std::to_string(line);
        std::istringstream words(statement);
        std::vector<std::string> tokens;
        for (std::string token; words >> token;) tokens.push_back(token);
        const std::string head = lower(tokens.front());

        if (head == ".subckt") {
            if (open || closed) throw std::runtime_error(where + ": a second .SUBCKT; one cell per schematic");
            if (tokens.size() < 2) throw std::runtime_error(where + ": .SUBCKT without a name");
            subcircuit.name = tokens[1];
            subcircuit.ports.assign(tokens.begin() + 2, tokens.end());
            open = true;
        } else if (head == ".ends") {
            if (!open) throw std::runtime_error(where + ": .ENDS without .SUBCKT");
            open = false;
            closed = true;
        } else if (head[0] == 'x' || head[0] == 'm') {
            if (!open) throw std::runtime_error(where + ": device outside the subcircuit");
            Device device;
            device.name = tokens[0];
            std::size_t i = 1;
            for (; i < tokens.size() && tokens[i].find('=') == std::string::npos; ++i) device.nets.push_back(tokens[i]);
            if (device.nets.size() != 5)
                throw std::runtime_error(where + ": expected drain, gate, source, body and model");
            device.model = device.nets.back();
            device.nets.pop_back();
            for (; i < tokens.size(); ++i) {
                std::size_t eq = tokens[i].find('=');
                if (eq == std::string::npos) throw std::runtime_error(where + ": stray word '" + tokens[i] + "'");
                std::string key = lower(tokens[i].substr(0, eq));
                std::string value = tokens[i].substr(eq + 1);
                if (key == "w") device.w = to_nm(value, where);
                else if (key == "l") device.l = to_nm(value, where);
                else if (key == "m") {
                    char* end = nullptr;
                    long m = std::strtol(value.c_str(), &end, 10);
                    if (value.empty() || *end != '\0' || m < 1)
                        throw std::runtime_error(where + ": m='" + value + "' is not a whole number");
                    device.m = static_cast<int>(m);
                }
            }
            if (device.w == 0 || device.l == 0) throw std::runtime_error(where + ": device without w and l");
            subcircuit.devices.push_back(device);
        } else {
            throw std::runtime_error(where + ": unexpected statement '" + tokens.front() + "'");
        }
    }
    if (open || !closed) throw std::runtime_error(path + ": no complete .SUBCKT ... .ENDS");
    return subcircuit;
}

}  // namespace optern::io
