#include <map>

#include "geom/region.hpp"
#include "io/views.hpp"
#include "layout/row.hpp"
#include "tech/rules.hpp"

namespace optern::io {

namespace {

using geom::Region;
using tech::Layer;

// Magic's internal unit at magscale 1 2 is 5 nm
std::string mag(geom::Coord nm) { return std::to_string(nm / geom::grid); }

std::string mag(const geom::Rect& r) { return mag(r.x0) + " " + mag(r.y0) + " " + mag(r.x1) + " " + mag(r.y1); }

const char* label_type(const std::optional<Layer>& layer) {
    if (!layer) return "pwell";
    switch (*layer) {
    case Layer::nwell: return "nwell";
    case Layer::li1: return "locali";
    case Layer::met1: return "metal1";
    case Layer::met2: return "metal2";
    case Layer::poly: return "poly";
    default: return "space";
    }
}

std::string port_class(const layout::Pin& pin) {
    std::string use = pin.use == layout::PinUse::power ? "power" : pin.use == layout::PinUse::ground ? "ground" : "signal";
    std::string direction = pin.direction == layout::PinDirection::input    ? "input"
                            : pin.direction == layout::PinDirection::output ? "output"
                                                                            : "bidirectional";
    return use + " " + direction;
}

}  // namespace

// Magic keeps devices, contacts and implants as tile types of their own, so the drawn layers are
// turned into those types here. Threshold and implant markers become the device's type.
void write_mag(const layout::Cell& cell, std::ostream& out) {
    auto layer = [&](Layer l) { return Region(cell.rects(l)); };
    Region diff = layer(Layer::diff), poly = layer(Layer::poly), licon = layer(Layer::licon);
    Region li1 = layer(Layer::li1), mcon = layer(Layer::mcon), met1 = layer(Layer::met1);
    Region via = layer(Layer::via), met2 = layer(Layer::met2), nwell = layer(Layer::nwell);
    Region nsdm = layer(Layer::nsdm), psdm = layer(Layer::psdm);
    Region lvtn = layer(Layer::lvtn), hvtp = layer(Layer::hvtp);

    Region gate = diff & poly;
    Region via_tiles = via.grown(tech::rule::via_4a);
    Region pwell;
    for (const auto& pin : cell.pins)
        for (const auto& place : pin.places)
            if (!place.layer) pwell.add(place.rect);

    const std::vector<std::pair<std::string, Region>> types{
        {"nwell", nwell},
        {"pwell", pwell},
        {"scnmos", (gate & nsdm) - lvtn},
        {"nmoslvt", gate & nsdm & lvtn},
        {"pmoslvt", gate & psdm & lvtn},
        {"scpmoshvt", ((gate & psdm) & hvtp) - lvtn},
        {"scpmos", (gate & psdm) - hvtp - lvtn},
        {"ndiff", (diff & nsdm) - poly - licon},
        {"pdiff", (diff & psdm) - poly - licon},
        {"ndiffc", licon & diff & nsdm},
        {"pdiffc", licon & diff & psdm},
        {"poly", poly - diff - licon},
        {"polycont", (licon & poly) - diff},
        {"locali", li1 - licon - mcon},
        {"viali", mcon},
        {"metal1", met1 - mcon - via_tiles},
        {"via1", via_tiles},
        {"metal2", met2 - via_tiles},
    };

    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const auto& [name, region] : types) {
        auto list = region.rectangles();
        if (list.empty()) continue;
        out << "<< " << name << " >>\n";
        for (const auto& r : list) out << "rect " << mag(r) << "\n";
    }

    out << "<< labels >>\n";
    int index = 0;
    for (const auto& pin : cell.pins) {
        ++index;
        for (const auto& place : pin.places) {
            out << "flabel " << label_type(place.layer) << " s " << mag(place.rect) << " 0 FreeSans 200 0 0 0 " << pin.name
                << "\n";
            out << "port " << index << " nsew " << port_class(pin) << "\n";
        }
    }
    for (const auto& l : cell.labels)
        out << "rlabel " << label_type(l.layer) << " s " << mag(l.rect) << " 0 " << l.text << "\n";

    out << "<< properties >>\n";
    out << "string FIXED_BBOX 0 0 " << mag(cell.width) << " " << mag(cell.height) << "\n";
    out << "string LEFclass CORE\n";
    out << "string LEFsite " << (cell.height == layout::row::double_height ? "unithddbl" : "unithd") << "\n";
    out << "string LEFsymmetry X Y\n";
    out << "<< end >>\n";
}

}  // namespace optern::io
