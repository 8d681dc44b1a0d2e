#include <cmath>
#include <cstdint>
#include <map>
#include <vector>

#include "geom/region.hpp"
#include "io/views.hpp"

namespace optern::io {

namespace {

enum Record : std::uint16_t {
    header = 0x0002,
    bgnlib = 0x0102,
    libname = 0x0206,
    units = 0x0305,
    endlib = 0x0400,
    bgnstr = 0x0502,
    strname = 0x0606,
    endstr = 0x0700,
    boundary = 0x0800,
    text = 0x0C00,
    layer = 0x0D02,
    datatype = 0x0E02,
    xy = 0x1003,
    endel = 0x1100,
    texttype = 0x1602,
    string = 0x1906,
};

class Stream {
public:
    explicit Stream(std::ostream& out) : out_(out) {}

    void record(Record type, const std::vector<std::uint8_t>& body = {}) {
        const std::size_t length = body.size() + 4;
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        out_.write(reinterpret_cast<const char*>(body.data()), static_cast<std::streamsize>(body.size()));
    }

    void int16s(Record type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> body;
        for (auto v : values) append16(body, static_cast<std::uint16_t>(v));
        record(type, body);
    }

    void int32s(Record type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> body;
        for (auto v : values) {
            auto u = static_cast<std::uint32_t>(v);
            append16(body, static_cast<std::uint16_t>(u >> 16));
            append16(body, static_cast<std::uint16_t>(u & 0xFFFF));
        }
        record(type, body);
    }

    void ascii(Record type, const std::string& value) {
        std::vector<std::uint8_t> body(value.begin(), value.end());
        if (body.size() % 2) body.push_back(0);
        record(type, body);
    }

    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> body;
        for (double v : values) {
            std::uint64_t bits = real8(v);
            for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, body);
    }

private:
    // GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa
    static std::uint64_t real8(double value) {
        if (value == 0) return 0;
        std::uint64_t sign = value < 0 ? 1ULL << 63 : 0;
        double magnitude = std::fabs(value);
        int exponent = 64;
        while (magnitude >= 1) { magnitude /= 16; ++exponent; }
        while (magnitude < 1.0 / 16) { magnitude *= 16; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(magnitude * std::pow(2.0, 56)));
        return sign | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }

    static void append16(std::vector<std::uint8_t>& body, std::uint16_t v) {
        body.push_back(static_cast<std::uint8_t>(v >> 8));
        body.push_back(static_cast<std::uint8_t>(v & 0xFF));
    }

    void put16(std::uint16_t v) {
        char bytes[2] = {static_cast<char>(v >> 8), static_cast<char>(v & 0xFF)};
        out_.write(bytes, 2);
    }

    std::ostream& out_;
};

void rectangle(Stream& gds, std::int16_t layer_number, std::int16_t datatype_number, const geom::Rect& r) {
    gds.record(boundary);
    gds.int16s(layer, {layer_number});
    gds.int16s(datatype, {datatype_number});
    auto x0 = static_cast<std::int32_t>(r.x0), y0 = static_cast<std::int32_t>(r.y0);
    auto x1 = static_cast<std::int32_t>(r.x1), y1 = static_cast<std::int32_t>(r.y1);
    gds.int32s(xy, {x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
    gds.record(endel);
}

void label(Stream& gds, std::int16_t layer_number, std::int16_t type_number, const geom::Rect& r,
           const std::string& value) {
    gds.record(text);
    gds.int16s(layer, {layer_number});
    gds.int16s(texttype, {type_number});
    gds.int32s(xy, {static_cast<std::int32_t>(r.center_x()), static_cast<std::int32_t>(r.center_y())});
    gds.ascii(string, value);
    gds.record(endel);
}

}  // namespace

void write_gds(const layout::Cell& cell, std::ostream& out) {
    Stream gds(out);
    // Fixed time stamps keep the stream the same from run to run
    const std::vector<std::int16_t> stamp{1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

    gds.int16s(header, {600});
    gds.int16s(bgnlib, stamp);
    gds.ascii(libname, cell.name);
    gds.reals(units, {1e-3, 1e-9});
    gds.int16s(bgnstr, stamp);
    gds.ascii(strname, cell.name);

    // DRAWN SHAPES
    for (const auto& entry : tech::layers) {
        geom::Region merged(cell.rects(entry.layer));
        for (const auto& r : merged.rectangles()) rectangle(gds, entry.gds_layer, entry.gds_datatype, r);
    }

    // PINS
    for (const auto& pin : cell.pins) {
        for (const auto& place : pin.places) {
            if (place.layer) {
                const auto& entry = tech::info(*place.layer);
                rectangle(gds, entry.gds_layer, entry.pin_datatype, place.rect);
                label(gds, entry.gds_layer, entry.label_datatype, place.rect, pin.name);
            } else {
                rectangle(gds, tech::pwell_pin_layer, tech::pwell_pin_datatype, place.rect);
                label(gds, tech::pwell_label_layer, tech::pwell_label_datatype, place.rect, pin.name);
            }
        }
    }

    // INNER LABELS
    for (const auto& l : cell.labels) {
        const auto& entry = tech::info(l.layer);
        label(gds, entry.gds_layer, entry.label_datatype, l.rect, l.text);
    }

    gds.record(endstr);
    gds.record(endlib);
}

}  // namespace optern::io
