#include "io/writer.hpp"

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <stdexcept>
#include <sys/stat.h>
#include <unistd.h>

namespace optern::io {

namespace {

void make_folder(const std::string& folder) {
    struct stat info {};
    if (stat(folder.c_str(), &info) == 0) {
        if (!S_ISDIR(info.st_mode)) throw std::runtime_error("output " + folder + " is not a folder");
        return;
    }
    std::string partial;
    for (std::size_t i = 0; i <= folder.size(); ++i) {
        if (i == folder.size() || folder[i] == '/') {
            if (!partial.empty() && stat(partial.c_str(), &info) != 0 && mkdir(partial.c_str(), 0777) != 0)
                throw std::runtime_error("cannot make output folder " + partial + ": " + std::strerror(errno));
        }
        if (i < folder.size()) partial += folder[i];
    }
}

}  // namespace

void write_views(const std::string& folder, const std::vector<View>& views) {
    make_folder(folder);
    const std::string suffix = ".tmp" + std::to_string(getpid());

    std::vector<std::string> written;
    auto discard = [&] {
        for (const auto& path : written) std::remove(path.c_str());
    };

    for (const auto& view : views) {
        const std::string temporary = folder + "/." + view.file_name + suffix;
        std::ofstream out(temporary, std::ios::binary);
        if (!out) {
            discard();
            throw std::runtime_error("cannot write in " + folder + ": " + std::strerror(errno));
        }
        written.push_back(temporary);
        out.write(view.content.data(), static_cast<std::streamsize>(view.content.size()));
        out.close();
        if (!out) {
            discard();
            throw std::runtime_error("cannot finish " + temporary);
        }
    }

    for (std::size_t i = 0; i < views.size(); ++i) {
        const std::string final_path = folder + "/" + views[i].file_name;
        if (std::rename(written[i].c_str(), final_path.c_str()) != 0) {
            discard();
            throw std::runtime_error("cannot rename " + written[i] + " to " + final_path);
        }
    }
}

}  // namespace optern::io
