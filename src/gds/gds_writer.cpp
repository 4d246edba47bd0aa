#include "gds/gds_writer.h"

#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <stdexcept>

namespace fostr::gds {

namespace {

constexpr std::uint16_t kHeader = 0x0002;
constexpr std::uint16_t kBgnLib = 0x0102;
constexpr std::uint16_t kLibName = 0x0206;
constexpr std::uint16_t kUnits = 0x0305;
constexpr std::uint16_t kEndLib = 0x0400;
constexpr std::uint16_t kBgnStr = 0x0502;
constexpr std::uint16_t kStrName = 0x0606;
constexpr std::uint16_t kEndStr = 0x0700;
constexpr std::uint16_t kBoundary = 0x0800;
constexpr std::uint16_t kSref = 0x0A00;
constexpr std::uint16_t kText = 0x0C00;
constexpr std::uint16_t kLayer = 0x0D02;
constexpr std::uint16_t kDatatype = 0x0E02;
constexpr std::uint16_t kXy = 0x1003;
constexpr std::uint16_t kEndEl = 0x1100;
constexpr std::uint16_t kSname = 0x1206;
constexpr std::uint16_t kTextType = 0x1602;
constexpr std::uint16_t kString = 0x1906;
constexpr std::uint16_t kStrans = 0x1A01;
constexpr std::uint16_t kAngle = 0x1C05;

void append(std::vector<std::uint8_t>& out, const std::vector<std::uint8_t>& more) {
    out.insert(out.end(), more.begin(), more.end());
}

std::int32_t toInt32(Coord value) {
    if (value > std::numeric_limits<std::int32_t>::max() || value < std::numeric_limits<std::int32_t>::min())
        throw std::out_of_range("coordinate does not fit a GDS XY record");
    return static_cast<std::int32_t>(value);
}

std::vector<std::int32_t> closedXy(const Polygon& polygon) {
    std::vector<std::int32_t> xy;
    for (const Point& p : polygon.vertices) {
        xy.push_back(toInt32(p.x));
        xy.push_back(toInt32(p.y));
    }
    xy.push_back(toInt32(polygon.vertices.front().x));
    xy.push_back(toInt32(polygon.vertices.front().y));
    return xy;
}

void boundary(std::vector<std::uint8_t>& out, int layer, int datatype, const Polygon& polygon) {
    if (polygon.vertices.size() > 8190) throw std::invalid_argument("polygon has too many vertices for GDS");
    append(out, record(kBoundary, {}));
    append(out, int16Record(kLayer, {static_cast<std::int16_t>(layer)}));
    append(out, int16Record(kDatatype, {static_cast<std::int16_t>(datatype)}));
    append(out, int32Record(kXy, closedXy(polygon)));
    append(out, record(kEndEl, {}));
}

void text(std::vector<std::uint8_t>& out, int layer, int texttype, Point at, const std::string& value) {
    append(out, record(kText, {}));
    append(out, int16Record(kLayer, {static_cast<std::int16_t>(layer)}));
    append(out, int16Record(kTextType, {static_cast<std::int16_t>(texttype)}));
    append(out, int32Record(kXy, {toInt32(at.x), toInt32(at.y)}));
    append(out, stringRecord(kString, value));
    append(out, record(kEndEl, {}));
}

void collect(const Cell& cell, std::vector<const Cell*>& order, std::set<const Cell*>& seen) {
    if (seen.count(&cell)) return;
    seen.insert(&cell);
    for (const Instance& instance : cell.instances()) collect(*instance.cell, order, seen);
    order.push_back(&cell);
}

void structure(std::vector<std::uint8_t>& out, const Cell& cell, const LayerTable& layers) {
    if (cell.name().empty()) throw std::invalid_argument("GDS structure without a name");
    append(out, int16Record(kBgnStr, std::vector<std::int16_t>(12, 0)));
    append(out, stringRecord(kStrName, cell.name()));

    for (const Shape& shape : cell.shapes()) {
        const LayerInfo& info = layers.at(shape.layer);
        boundary(out, info.gdsLayer, info.gdsDatatype, shape.polygon);
    }

    for (const Port& port : cell.sortedPorts()) {
        const LayerInfo& info = layers.at(port.layer);
        if (info.pinDatatype < 0 || info.labelDatatype < 0)
            throw std::invalid_argument("layer " + port.layer + " carries no pins (port " + port.name + ")");
        int pinLayer = info.pinLayer >= 0 ? info.pinLayer : info.gdsLayer;
        int labelLayer = info.labelLayer >= 0 ? info.labelLayer : info.gdsLayer;
        for (const Rect& r : port.shapes) boundary(out, pinLayer, info.pinDatatype, Polygon{r.points()});
        for (const Point& place : cell.portLabels(port)) text(out, labelLayer, info.labelDatatype, place, port.name);
    }

    for (const NetLabel& label : cell.netLabels()) {
        const LayerInfo& info = layers.at(label.layer);
        if (info.labelDatatype < 0) throw std::invalid_argument("layer " + label.layer + " carries no labels");
        int labelLayer = info.labelLayer >= 0 ? info.labelLayer : info.gdsLayer;
        text(out, labelLayer, info.labelDatatype, label.at, label.net);
    }

    for (const Instance& instance : cell.instances()) {
        append(out, record(kSref, {}));
        append(out, stringRecord(kSname, instance.cell->name()));
        Orientation orientation = instance.transform.orientation;
        if (orientation != Orientation::R0) {
            std::uint16_t flags = orientationReflects(orientation) ? 0x8000 : 0;
            append(out, record(kStrans, {static_cast<std::uint8_t>(flags >> 8), static_cast<std::uint8_t>(flags)}));
            int angle = orientationAngle(orientation);
            if (angle != 0) append(out, record(kAngle, encodeReal8(angle)));
        }
        append(out, int32Record(kXy, {toInt32(instance.transform.offset.x), toInt32(instance.transform.offset.y)}));
        append(out, record(kEndEl, {}));
    }

    append(out, record(kEndStr, {}));
}

}  // namespace

std::vector<std::uint8_t> encodeReal8(double value) {
    std::vector<std::uint8_t> bytes(8, 0);
    if (value == 0.0) return bytes;
    if (!std::isfinite(value)) throw std::invalid_argument("GDS real must be finite");

    std::uint8_t sign = value < 0 ? 0x80 : 0x00;
    double magnitude = std::fabs(value);
    int exponent = 64;
    while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
    }
    while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
    }
    if (exponent < 0 || exponent > 127) throw std::out_of_range("GDS real exponent out of range");

    // 56-bit mantissa, rounded to nearest
    std::uint64_t mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }
    bytes[0] = static_cast<std::uint8_t>(sign | exponent);
    for (int i = 1; i < 8; ++i) bytes[i] = static_cast<std::uint8_t>(mantissa >> (8 * (7 - i)));
    return bytes;
}

std::vector<std::uint8_t> record(std::uint16_t type, const std::vector<std::uint8_t>& payload) {
    std::size_t length = payload.size() + 4;
    if (length > 0xFFFF) throw std::length_error("GDS record longer than 65535 bytes");
    if (length % 2 != 0) throw std::logic_error("GDS record of odd length");
    std::vector<std::uint8_t> out{static_cast<std::uint8_t>(length >> 8), static_cast<std::uint8_t>(length),
                                  static_cast<std::uint8_t>(type >> 8), static_cast<std::uint8_t>(type)};
    append(out, payload);
    return out;
}

std::vector<std::uint8_t> int16Record(std::uint16_t type, const std::vector<std::int16_t>& values) {
    std::vector<std::uint8_t> payload;
    for (std::int16_t value : values) {
        auto bits = static_cast<std::uint16_t>(value);
        payload.push_back(static_cast<std::uint8_t>(bits >> 8));
        payload.push_back(static_cast<std::uint8_t>(bits));
    }
    return record(type, payload);
}

std::vector<std::uint8_t> int32Record(std::uint16_t type, const std::vector<std::int32_t>& values) {
    std::vector<std::uint8_t> payload;
    for (std::int32_t value : values) {
        auto bits = static_cast<std::uint32_t>(value);
        for (int shift = 24; shift >= 0; shift -= 8) payload.push_back(static_cast<std::uint8_t>(bits >> shift));
    }
    return record(type, payload);
}

std::vector<std::uint8_t> stringRecord(std::uint16_t type, const std::string& text) {
    std::vector<std::uint8_t> payload(text.begin(), text.end());
    if (payload.size() % 2 != 0) payload.push_back(0);
    return record(type, payload);
}

std::vector<std::uint8_t> encodeLibrary(const Cell& top, const LayerTable& layers, const std::string& library) {
    if (library.empty()) throw std::invalid_argument("GDS library without a name");
    std::vector<const Cell*> order;
    std::set<const Cell*> seen;
    collect(top, order, seen);

    std::vector<std::uint8_t> out;
    append(out, int16Record(kHeader, {600}));
    append(out, int16Record(kBgnLib, std::vector<std::int16_t>(12, 0)));
    append(out, stringRecord(kLibName, library));
    std::vector<std::uint8_t> units = encodeReal8(1e-3);
    append(units, encodeReal8(1e-9));
    append(out, record(kUnits, units));
    for (const Cell* cell : order) structure(out, *cell, layers);
    append(out, record(kEndLib, {}));
    return out;
}

void writeLibrary(const std::string& path, const Cell& top, const LayerTable& layers, const std::string& library) {
    std::vector<std::uint8_t> bytes = encodeLibrary(top, layers, library);
    std::ofstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot open " + path + " for writing");
    file.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
    if (!file) throw std::runtime_error("cannot write " + path);
}

}  // namespace fostr::gds
