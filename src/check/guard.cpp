#include "check/guard.hpp"

#include "geom/region.hpp"
#include "tech/rules.hpp"

namespace optern::check {

using geom::Coord;
using geom::Rect;
using geom::Region;
using tech::Layer;
using tech::Rule;
namespace rule = tech::rule;

namespace {

class Guard {
public:
    explicit Guard(const layout::Cell& cell) : cell_(cell) {}

    Region layer(Layer layer) const { return Region(cell_.rects(layer)); }

    // Parts narrower than the rule, found by opening the region
    void width(const Region& region, const Rule& limit, const std::string& what) {
        const Coord half = limit.value / 2 - 1;
        Region opened = region.shrunk(half).grown(half);
        report(region - opened, limit, what + " width");
    }

    // Gaps and notches narrower than the rule, found by closing the region
    void spacing(const Region& region, const Rule& limit, const std::string& what) {
        const Coord half = limit.value / 2 - 1;
        Region closed = region.grown(half).shrunk(half);
        report(closed - region, limit, what + " spacing");
    }

    // Each piece of one region kept at least the rule from the other
    void separation(const Region& first, const Region& second, const Rule& limit, const std::string& what) {
        report(first.grown(limit.value - 1) & second, limit, what);
    }

    void enclosure(const Region& inner, const Region& outer, const Rule& limit, const std::string& what) {
        report(inner.grown(limit.value) - outer, limit, what + " enclosure");
    }

    void area(const Region& region, const Rule& limit, const std::string& what) {
        for (const auto& piece : region.pieces()) {
            Region one(piece);
            if (one.area() < limit.value) report(one, limit, what + " area");
        }
    }

    std::vector<Violation> violations;

private:
    void report(const Region& bad, const Rule& limit, const std::string& what) {
        for (const auto& piece : bad.pieces()) {
            Rect where = Region(piece).extent();
            violations.push_back({std::string(limit.name), limit.value, what, where});
        }
    }

    const layout::Cell& cell_;
};

}  // namespace

std::vector<Violation> guard(const layout::Cell& cell) {
    Guard g(cell);

    Region diff = g.layer(Layer::diff);
    Region poly = g.layer(Layer::poly);
    Region licon = g.layer(Layer::licon);
    Region li1 = g.layer(Layer::li1);
    Region mcon = g.layer(Layer::mcon);
    Region met1 = g.layer(Layer::met1);
    Region via = g.layer(Layer::via);
    Region met2 = g.layer(Layer::met2);
    Region nwell = g.layer(Layer::nwell);
    Region ndiff = diff & g.layer(Layer::nsdm);
    Region pdiff = diff & g.layer(Layer::psdm);

    // WIDTH
    g.width(diff, rule::difftap_1, "diff");
    g.width(poly, rule::poly_1a, "poly");
    g.width(li1, rule::li_1, "li1");
    g.width(met1, rule::met1_1, "met1");
    g.width(met2, rule::met2_1, "met2");
    g.width(nwell, rule::nwell_1, "nwell");
    g.width(g.layer(Layer::lvtn), rule::cif_lvtn_bridge, "lvtn");
    g.width(g.layer(Layer::hvtp), rule::cif_hvtp_bridge, "hvtp");

    // SPACING
    g.spacing(diff, rule::difftap_3, "diff");
    g.spacing(poly, rule::poly_2, "poly");
    g.spacing(licon, rule::licon_2, "licon");
    g.spacing(li1, rule::li_3, "li1");
    g.spacing(mcon, rule::mcon_2, "mcon");
    g.spacing(met1, rule::met1_2, "met1");
    g.spacing(via, rule::via_2, "via");
    g.spacing(met2, rule::met2_2, "met2");
    g.spacing(g.layer(Layer::lvtn), rule::cif_lvtn_bridge, "lvtn");
    g.spacing(g.layer(Layer::hvtp), rule::cif_hvtp_bridge, "hvtp");
    g.separation(ndiff, nwell, rule::difftap_9, "n diffusion to nwell");
    // Gates and their end caps are the transistor itself; the rest of the poly keeps poly.4
    Region caps;
    for (const auto& gate : (poly & diff).rectangles()) caps.add(gate.grown(0, rule::poly_8));
    g.separation(poly - diff - caps, diff, rule::poly_4, "poly to diffusion");

    // ENCLOSURE
    Region diff_contacts = licon & diff;
    Region poly_contacts = licon - diff;
    g.enclosure(diff_contacts, diff, rule::licon_5a, "diffusion of licon");
    g.enclosure(poly_contacts, poly, rule::licon_8, "poly of licon");
    g.enclosure(licon, li1, Rule{"licon inside li1", 0}, "li1 of licon");
    g.enclosure(mcon, met1, rule::met1_4, "met1 of mcon");
    g.enclosure(via, met1, rule::via_4a, "met1 of via");
    g.enclosure(via, met2, rule::met2_4, "met2 of via");
    g.enclosure(pdiff, nwell, rule::difftap_8, "nwell of p diffusion");

    // AREA
    g.area(li1, rule::li_6, "li1");
    g.area(met1, rule::met1_6, "met1");
    g.area(met2, rule::met2_6, "met2");

    return g.violations;
}

std::string describe(const Violation& violation) {
    const bool is_area = violation.what.size() > 5 && violation.what.compare(violation.what.size() - 5, 5, " area") == 0;
    std::string limit = is_area ? std::to_string(violation.limit) + " nm2" : geom::to_um(violation.limit) + " um";
    return violation.rule + " (" + limit + "): " + violation.what + " at " + geom::to_string(violation.where);
}

}  // namespace optern::check
