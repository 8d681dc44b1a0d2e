#include "io/shapes.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace optern::io {

namespace {

geom::Coord number(const std::string& word, const std::string& where) {
    std::size_t used = 0;
    long long value = 0;
    try {
        value = std::stoll(word, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != word.size() || word.empty()) throw std::runtime_error(where + ": '" + word + "' is not a whole number of nm");
    return value;
}

tech::Layer layer_named(const std::string& word, const std::string& where) {
    auto layer = tech::layer_by_name(word);
    if (!layer) throw std::runtime_error(where + ": unknown layer '" + word + "'");
    return *layer;
}

geom::Rect rect_from(const std::vector<std::string>& words, std::size_t first, const std::string& where) {
    if (words.size() < first + 4) throw std::runtime_error(where + ": a rectangle needs four numbers");
    geom::Rect r{number(words[first], where), number(words[first + 1], where), number(words[first + 2], where),
                 number(words[first + 3], where)};
    if (r.empty()) throw std::runtime_error(where + ": empty rectangle");
    return r;
}

}  // namespace

layout::Cell read_shapes(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    layout::Cell cell;
    bool named = false;
    std::string line;
    int count = 0;
    while (std::getline(in, line)) {
        ++count;
        const std::string where = path + ":" + std::to_string(count);
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;

        if (words[0] == "cell" && words.size() == 4) {
            cell.name = words[1];
            cell.width = number(words[2], where);
            cell.height = number(words[3], where);
            named = true;
        } else if (words[0] == "shape" && (words.size() == 6 || words.size() == 7)) {
            cell.add(layer_named(words[1], where), rect_from(words, 2, where), words.size() == 7 ? words[6] : "");
        } else if (words[0] == "pin" && words.size() == 9) {
            layout::Pin pin;
            pin.name = words[1];
            if (words[2] == "input") pin.direction = layout::PinDirection::input;
            else if (words[2] == "output") pin.direction = layout::PinDirection::output;
            else if (words[2] == "inout") pin.direction = layout::PinDirection::inout;
            else throw std::runtime_error(where + ": direction is input, output or inout");
            if (words[3] == "signal") pin.use = layout::PinUse::signal;
            else if (words[3] == "power") pin.use = layout::PinUse::power;
            else if (words[3] == "ground") pin.use = layout::PinUse::ground;
            else throw std::runtime_error(where + ": use is signal, power or ground");
            layout::PinPlace place;
            if (words[4] != "pwell") place.layer = layer_named(words[4], where);
            place.rect = rect_from(words, 5, where);
            pin.places.push_back(place);
            cell.pins.push_back(pin);
        } else if (words[0] == "label" && words.size() == 7) {
            cell.labels.push_back({layer_named(words[1], where), rect_from(words, 2, where), words[6]});
        } else {
            throw std::runtime_error(where + ": cannot read '" + line + "'");
        }
    }
    if (!named) throw std::runtime_error(path + ": no 'cell NAME WIDTH HEIGHT' line");
    return cell;
}

}  // namespace optern::io
