#include "cells/library.hpp"

namespace optern::cells {

const std::vector<Builder>& library() {
    static const std::vector<Builder> cells{
        {"sti", sti},
        {"tmin", tmin},
        {"tha", tha},
        {"tdffrs", tdffrs},
    };
    return cells;
}

const Builder* find(const std::string& name) {
    for (const auto& builder : library())
        if (builder.name == name) return &builder;
    return nullptr;
}

}  // namespace optern::cells
