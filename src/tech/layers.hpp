#pragma once

#include <array>
#include <cstdint>
#include <optional>
#include <string_view>

namespace optern::tech {

enum class Layer {
    nwell,
    diff,
    poly,
    licon,
    npc,
    li1,
    mcon,
    met1,
    via,
    met2,
    nsdm,
    psdm,
    lvtn,
    hvtp,
    areaid_sc,
    pr_boundary,
};

inline constexpr std::size_t layer_count = 16;

struct LayerInfo {
    Layer layer;
    std::string_view name;
    std::int16_t gds_layer;
    std::int16_t gds_datatype;
    // Text and pin purposes; -1 where the layer carries no labels
    std::int16_t label_datatype;
    std::int16_t pin_datatype;
};

// Layer numbers of the sky130A layer map (libs.tech/klayout/tech/sky130A.lyp)
inline constexpr std::array<LayerInfo, layer_count> layers{{
    {Layer::nwell, "nwell", 64, 20, 5, 16},
    {Layer::diff, "diff", 65, 20, 6, 16},
    {Layer::poly, "poly", 66, 20, 5, 16},
    {Layer::licon, "licon1", 66, 44, -1, -1},
    {Layer::npc, "npc", 95, 20, -1, -1},
    {Layer::li1, "li1", 67, 20, 5, 16},
    {Layer::mcon, "mcon", 67, 44, -1, -1},
    {Layer::met1, "met1", 68, 20, 5, 16},
    {Layer::via, "via", 68, 44, -1, -1},
    {Layer::met2, "met2", 69, 20, 5, 16},
    {Layer::nsdm, "nsdm", 93, 44, -1, -1},
    {Layer::psdm, "psdm", 94, 20, -1, -1},
    {Layer::lvtn, "lvtn", 125, 44, -1, -1},
    {Layer::hvtp, "hvtp", 78, 44, -1, -1},
    {Layer::areaid_sc, "areaid.sc", 81, 4, -1, -1},
    {Layer::pr_boundary, "prBoundary", 235, 4, -1, -1},
}};

// The substrate label and pin of a cell's VNB port, which has no drawn layer of its own
inline constexpr std::int16_t pwell_label_layer = 64;
inline constexpr std::int16_t pwell_label_datatype = 59;
inline constexpr std::int16_t pwell_pin_layer = 122;
inline constexpr std::int16_t pwell_pin_datatype = 16;

inline const LayerInfo& info(Layer layer) { return layers[static_cast<std::size_t>(layer)]; }

std::optional<Layer> layer_by_name(std::string_view name);

}  // namespace optern::tech
