#pragma once

#include <string>
#include <vector>

namespace optern::io {

struct View {
    std::string file_name;
    std::string content;
};

// Writes every view under a temporary name first and renames them only once all are complete
void write_views(const std::string& folder, const std::vector<View>& views);

}  // namespace optern::io
