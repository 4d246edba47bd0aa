#include "magic/mag_writer.h"

#include <algorithm>
#include <array>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fostr::magic {

namespace {

constexpr Coord kMagUnit = 5;

Coord magCoord(Coord nanometres) {
    if (nanometres % kMagUnit != 0)
        throw std::invalid_argument("coordinate " + std::to_string(nanometres) + " nm is off Magic's 5 nm unit");
    return nanometres / kMagUnit;
}

std::string magRect(const Rect& r) {
    std::ostringstream text;
    text << magCoord(r.left) << ' ' << magCoord(r.bottom) << ' ' << magCoord(r.right) << ' ' << magCoord(r.top);
    return text.str();
}

std::string directionWord(PinDirection direction) {
    switch (direction) {
        case PinDirection::Input: return "input";
        case PinDirection::Output: return "output";
        case PinDirection::Inout: return "bidirectional";
    }
    throw std::logic_error("unknown pin direction");
}

std::string useWord(PinUse use) {
    switch (use) {
        case PinUse::Signal: return "signal";
        case PinUse::Power: return "power";
        case PinUse::Ground: return "ground";
        case PinUse::NWellBias: return "power";
        case PinUse::PWellBias: return "ground";
    }
    throw std::logic_error("unknown pin use");
}

// grid of one plane: the winning type of every elementary cell between the shapes' edges
std::vector<Tile> resolvePlane(const std::vector<const MagicShape*>& shapes, const TypeTable& types,
                               const std::string& plane) {
    std::vector<Coord> xs, ys;
    for (const MagicShape* shape : shapes) {
        xs.push_back(shape->rect.left);
        xs.push_back(shape->rect.right);
        ys.push_back(shape->rect.bottom);
        ys.push_back(shape->rect.top);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());
    if (xs.size() < 2 || ys.size() < 2) return {};

    std::size_t columns = xs.size() - 1;
    std::size_t rows = ys.size() - 1;
    std::vector<const MagicShape*> winner(columns * rows, nullptr);
    std::vector<int> best(columns * rows, -1);
    auto span = [&](const MagicShape* shape) {
        auto x0 = static_cast<std::size_t>(std::lower_bound(xs.begin(), xs.end(), shape->rect.left) - xs.begin());
        auto x1 = static_cast<std::size_t>(std::lower_bound(xs.begin(), xs.end(), shape->rect.right) - xs.begin());
        auto y0 = static_cast<std::size_t>(std::lower_bound(ys.begin(), ys.end(), shape->rect.bottom) - ys.begin());
        auto y1 = static_cast<std::size_t>(std::lower_bound(ys.begin(), ys.end(), shape->rect.top) - ys.begin());
        return std::array<std::size_t, 4>{x0, x1, y0, y1};
    };
    for (const MagicShape* shape : shapes) {
        auto [x0, x1, y0, y1] = span(shape);
        int priority = types.at(shape->type).priority;
        for (std::size_t j = y0; j < y1; ++j)
            for (std::size_t i = x0; i < x1; ++i) best[j * columns + i] = std::max(best[j * columns + i], priority);
    }
    for (const MagicShape* shape : shapes) {
        auto [x0, x1, y0, y1] = span(shape);
        int priority = types.at(shape->type).priority;
        for (std::size_t j = y0; j < y1; ++j) {
            for (std::size_t i = x0; i < x1; ++i) {
                if (best[j * columns + i] != priority) continue;
                const MagicShape*& held = winner[j * columns + i];
                if (held != nullptr && held->type != shape->type)
                    throw std::invalid_argument("Magic types " + held->type + " and " + shape->type +
                                                " overlap on plane " + plane + " at (" + std::to_string(xs[i]) +
                                                ", " + std::to_string(ys[j]) + ")");
                held = shape;
            }
        }
    }

    // merge runs along x, then stack equal runs along y
    struct Run {
        std::string type;
        std::size_t first, last, bottom, top;
    };
    std::vector<Run> open, done;
    for (std::size_t j = 0; j < rows; ++j) {
        std::vector<Run> row;
        for (std::size_t i = 0; i < columns; ++i) {
            const MagicShape* held = winner[j * columns + i];
            if (!held) continue;
            if (!row.empty() && row.back().type == held->type && row.back().last + 1 == i)
                row.back().last = i;
            else
                row.push_back({held->type, i, i, j, j + 1});
        }
        std::vector<Run> next;
        for (Run& run : row) {
            auto match = std::find_if(open.begin(), open.end(), [&](const Run& o) {
                return o.type == run.type && o.first == run.first && o.last == run.last && o.top == j;
            });
            if (match != open.end()) {
                run.bottom = match->bottom;
                open.erase(match);
            }
            next.push_back(run);
        }
        for (Run& o : open) done.push_back(o);
        open = next;
    }
    for (Run& o : open) done.push_back(o);

    std::vector<Tile> tiles;
    for (const Run& run : done)
        tiles.push_back({run.type, {xs[run.first], ys[run.bottom], xs[run.last + 1], ys[run.top]}});
    return tiles;
}

}  // namespace

void TypeTable::add(const std::string& type, std::vector<std::string> planes, int priority) {
    if (planes.empty()) throw std::invalid_argument("Magic type " + type + " without a plane");
    types_[type] = {std::move(planes), priority};
}

const TypeInfo& TypeTable::at(const std::string& type) const {
    auto found = types_.find(type);
    if (found == types_.end()) throw std::out_of_range("unknown Magic type " + type);
    return found->second;
}

std::vector<Tile> resolveTiles(const std::vector<MagicShape>& shapes, const TypeTable& types) {
    std::map<std::string, std::vector<const MagicShape*>> byPlane;
    for (const MagicShape& shape : shapes)
        for (const std::string& plane : types.at(shape.type).planes) byPlane[plane].push_back(&shape);

    // a contact spans two planes: it is kept where it wins on every plane it lives on
    std::map<std::string, std::vector<Tile>> planeTiles;
    for (const auto& entry : byPlane) planeTiles[entry.first] = resolvePlane(entry.second, types, entry.first);

    std::vector<Tile> result;
    std::set<std::string> written;
    for (const auto& entry : planeTiles) {
        for (const Tile& tile : entry.second) {
            const TypeInfo& info = types.at(tile.type);
            if (info.planes.front() != entry.first) continue;
            result.push_back(tile);
        }
    }
    // a multi-plane type must have won on its other planes as well
    for (const Tile& tile : result) {
        const TypeInfo& info = types.at(tile.type);
        for (std::size_t k = 1; k < info.planes.size(); ++k) {
            Coord covered = 0;
            for (const Tile& other : planeTiles[info.planes[k]]) {
                if (other.type != tile.type || !other.rect.overlaps(tile.rect)) continue;
                Rect common{std::max(other.rect.left, tile.rect.left), std::max(other.rect.bottom, tile.rect.bottom),
                            std::min(other.rect.right, tile.rect.right), std::min(other.rect.top, tile.rect.top)};
                covered += common.width() * common.height();
            }
            if (covered != tile.rect.width() * tile.rect.height())
                throw std::invalid_argument("Magic type " + tile.type + " is covered on plane " + info.planes[k]);
        }
    }
    std::stable_sort(result.begin(), result.end(), [](const Tile& a, const Tile& b) {
        if (a.type != b.type) return a.type < b.type;
        if (a.rect.bottom != b.rect.bottom) return a.rect.bottom < b.rect.bottom;
        return a.rect.left < b.rect.left;
    });
    return result;
}

std::string renderMag(const Cell& cell, const TypeTable& types, const LayerTable& layers, const MagOptions& options) {
    if (cell.name().empty()) throw std::invalid_argument("Magic cell without a name");
    if (cell.boundary().empty()) throw std::invalid_argument(cell.name() + ": no cell boundary for FIXED_BBOX");
    std::ostringstream text;
    text << "magic\ntech " << options.tech << "\nmagscale 1 2\ntimestamp 0\n";

    std::vector<Tile> tiles = resolveTiles(cell.magicShapes(), types);
    std::string current;
    for (const Tile& tile : tiles) {
        if (tile.type != current) {
            text << "<< " << tile.type << " >>\n";
            current = tile.type;
        }
        text << "rect " << magRect(tile.rect) << "\n";
    }

    for (const Instance& instance : cell.instances()) {
        Transform t = instance.transform;
        Point ex = Transform{t.orientation, {0, 0}}.apply(Point{1, 0});
        Point ey = Transform{t.orientation, {0, 0}}.apply(Point{0, 1});
        text << "use " << instance.cell->name() << " " << instance.name << "\ntimestamp 0\n";
        text << "transform " << ex.x << ' ' << ey.x << ' ' << magCoord(t.offset.x) << ' ' << ex.y << ' ' << ey.y << ' '
             << magCoord(t.offset.y) << "\n";
        text << "box " << magRect(instance.cell->boundary()) << "\n";
    }

    if (!cell.ports().empty() || !cell.netLabels().empty()) text << "<< labels >>\n";
    for (const Port& port : cell.sortedPorts()) {
        const LayerInfo& info = layers.at(port.layer);
        if (info.magicType.empty()) throw std::invalid_argument("layer " + port.layer + " has no Magic type for labels");
        for (const Point& place : cell.portLabels(port)) {
            const Rect* under = nullptr;
            for (const Rect& r : port.shapes)
                if (r.contains(place)) under = &r;
            text << "flabel " << info.magicType << " s " << magRect(*under) << " 0 FreeSans 200 0 0 0 " << port.name
                 << "\n";
            text << "port " << port.index << " nsew " << useWord(port.use) << ' ' << directionWord(port.direction);
            if (port.use == PinUse::Power || port.use == PinUse::Ground) text << " abutment";
            text << "\n";
        }
    }
    for (const NetLabel& label : cell.netLabels()) {
        const LayerInfo& info = layers.at(label.layer);
        if (info.magicType.empty()) throw std::invalid_argument("layer " + label.layer + " has no Magic type for labels");
        text << "flabel " << info.magicType << " s " << magCoord(label.at.x) << ' ' << magCoord(label.at.y) << ' '
             << magCoord(label.at.x) << ' ' << magCoord(label.at.y) << " 0 FreeSans 200 0 0 0 " << label.net << "\n";
    }

    text << "<< properties >>\n";
    text << "string FIXED_BBOX " << magRect(cell.boundary()) << "\n";
    for (const auto& [layer, rects] : cell.maskHints()) {
        text << "string MASKHINTS_" << layer;
        for (const Rect& rect : rects) text << ' ' << magRect(rect);
        text << "\n";
    }
    if (!cell.site().empty()) {
        text << "string LEFclass " << options.leafClass << "\n";
        text << "string LEFsite " << cell.site() << "\n";
        text << "string LEFsymmetry " << cell.symmetry() << "\n";
    }
    text << "<< end >>\n";
    return text.str();
}

void writeMag(const std::string& path, const Cell& cell, const TypeTable& types, const LayerTable& layers,
              const MagOptions& options) {
    std::string text = renderMag(cell, types, layers, options);
    std::ofstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path + " for writing");
    file << text;
    if (!file) throw std::runtime_error("cannot write " + path);
}

}  // namespace fostr::magic
