#include "tech/layers.hpp"

namespace optern::tech {

std::optional<Layer> layer_by_name(std::string_view name) {
    for (const auto& entry : layers)
        if (entry.name == name) return entry.layer;
    return std::nullopt;
}

}  // namespace optern::tech
