#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "layout/cell.hpp"
#include "layout/devices.hpp"

namespace optern::layout {

// A strip whose gates sit in numbered columns. Gates of one column line up on one centre line, in
// the n row, the p row or both; the two rows of one column carry the same gate net.
struct PlacedStrip {
    StripSpec spec;
    std::vector<int> columns;
};

// Places every column left to right as close as the rules allow: the diffusion between gates, the
// spacing of strips in a row, the pitch of gate contacts where neighbouring columns differ in net,
// and the spacing of threshold flavours (lvtn.3a, lvtn.9, hvtp.4) within and across the rows.
// Returns the strips as drawn; the cell's width is the next whole site past the last strip.
class ColumnPlan {
public:
    void add(const StripSpec& spec, const std::vector<int>& columns);
    // Space added before a column, beyond what the rules ask
    void gap_before(int column, geom::Coord space);
    // A strip drawn apart, left of the columns, whose gates the columns keep their flavour spacing from
    void beside(const Strip& strip);

    std::vector<Strip> draw(Cell& cell, geom::Coord left);
    int sites() const { return sites_; }
    // Strips added so far, in the order draw returns them
    std::size_t size() const { return strips_.size(); }
    // Centre of a column as last drawn
    geom::Coord centre(int column) const { return centres_.at(static_cast<std::size_t>(column)); }

private:
    std::vector<PlacedStrip> strips_;
    std::vector<std::pair<int, geom::Coord>> gaps_;
    std::vector<const Strip*> beside_;
    int sites_ = 0;
    std::vector<geom::Coord> centres_;
};

}  // namespace optern::layout
