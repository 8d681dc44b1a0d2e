#include <cstdlib>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/stat.h>
#include <vector>

#include "cells/library.hpp"
#include "check/guard.hpp"
#include "io/cdl.hpp"
#include "io/shapes.hpp"
#include "io/sizes.hpp"
#include "io/views.hpp"
#include "io/writer.hpp"

namespace {

using namespace optern;

const char* usage =
    "usage:\n"
    "  optern cell NAME --out DIR [--cells DIR] [--sizes FILE]\n"
    "  optern shapes FILE --out DIR\n"
    "  optern list\n";

struct Arguments {
    std::vector<std::string> words;
    std::string out;
    std::string cells = "cells";
    std::string sizes = "build/sizes.tsv";
};

Arguments parse(int argc, char** argv) {
    Arguments args;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        auto value = [&](std::string& target) {
            if (i + 1 >= argc) throw std::invalid_argument(word + " needs a value");
            target = argv[++i];
        };
        if (word == "--out") value(args.out);
        else if (word == "--cells") value(args.cells);
        else if (word == "--sizes") value(args.sizes);
        else if (word.rfind("--", 0) == 0) throw std::invalid_argument("unknown option " + word);
        else args.words.push_back(word);
    }
    return args;
}

bool is_file(const std::string& path) {
    struct stat info {};
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

// The kit must be sky130A under PDK_ROOT, with the models the benches load
void check_kit() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    const std::string kit = std::string(root) + "/sky130A";
    for (const char* part : {"/libs.tech/magic/sky130A.tech", "/libs.tech/combined/sky130.lib.spice"})
        if (!is_file(kit + part)) throw std::runtime_error("PDK_ROOT " + std::string(root) + " has no " + "sky130A" + part);
}

std::vector<io::View> views_of(const layout::Cell& cell) {
    auto violations = check::guard(cell);
    if (!violations.empty()) {
        std::ostringstream message;
        message << cell.name << " breaks " << violations.size() << " rule(s); nothing written";
        for (const auto& v : violations) message << "\n  " << check::describe(v);
        throw std::runtime_error(message.str());
    }
    std::ostringstream gds, lef, mag;
    io::write_gds(cell, gds);
    io::write_lef(cell, lef);
    io::write_mag(cell, mag);
    return {{cell.name + ".gds", gds.str()}, {cell.name + ".lef", lef.str()}, {cell.name + ".mag", mag.str()}};
}

int command_cell(const Arguments& args) {
    if (args.words.size() != 2 || args.out.empty()) throw std::invalid_argument("cell needs NAME and --out DIR");
    const std::string& name = args.words[1];
    const cells::Builder* builder = cells::find(name);
    if (!builder) {
        std::string known;
        for (const auto& b : cells::library()) known += " " + b.name;
        throw std::runtime_error("unknown cell '" + name + "'; the library has:" + known);
    }
    check_kit();
    const std::string schematic_path = args.cells + "/" + name + ".cdl";
    if (!is_file(schematic_path)) throw std::runtime_error("no schematic " + schematic_path);
    io::Subcircuit schematic = io::read_cdl(schematic_path);
    if (schematic.name != name) throw std::runtime_error(schematic_path + " holds " + schematic.name + ", not " + name);
    io::check_sizes(schematic, args.sizes);

    layout::Cell cell = builder->build(schematic);
    auto views = views_of(cell);
    views.push_back({name + ".cdl", schematic.text});
    io::write_views(args.out, views);
    return 0;
}

int command_shapes(const Arguments& args) {
    if (args.words.size() != 2 || args.out.empty()) throw std::invalid_argument("shapes needs FILE and --out DIR");
    layout::Cell cell = io::read_shapes(args.words[1]);
    io::write_views(args.out, views_of(cell));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments args = parse(argc, argv);
        if (args.words.empty()) throw std::invalid_argument("no command");
        const std::string& command = args.words[0];
        if (command == "cell") return command_cell(args);
        if (command == "shapes") return command_shapes(args);
        if (command == "list") {
            for (const auto& b : cells::library()) std::cout << b.name << "\n";
            return 0;
        }
        throw std::invalid_argument("unknown command '" + command + "'");
    } catch (const std::invalid_argument& e) {
        std::cerr << "optern: " << e.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "optern: " << e.what() << "\n";
        return 1;
    }
}
