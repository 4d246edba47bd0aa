#include "geometry/cell.h"

#include <algorithm>
#include <stdexcept>

namespace fostr {

namespace {

void requireOnGrid(const Polygon& polygon, const std::string& where) {
    for (const Point& p : polygon.vertices)
        if (!onGrid(p))
            throw std::invalid_argument(where + ": vertex (" + std::to_string(p.x) + ", " + std::to_string(p.y) +
                                        ") is off the 5 nm grid");
}

}  // namespace

void Cell::addShape(const std::string& layer, const Rect& rect, const std::string& net) {
    if (rect.empty()) throw std::invalid_argument(name_ + ": empty rectangle on " + layer);
    addShape(layer, Polygon{rect.points()}, net);
}

void Cell::addShape(const std::string& layer, const Polygon& polygon, const std::string& net) {
    if (polygon.vertices.size() < 3) throw std::invalid_argument(name_ + ": polygon with fewer than 3 vertices");
    requireOnGrid(polygon, name_ + " on " + layer);
    shapes_.push_back({layer, polygon, net});
}

void Cell::addMagic(const std::string& type, const Rect& rect) {
    if (rect.empty()) throw std::invalid_argument(name_ + ": empty Magic rectangle of " + type);
    requireOnGrid(Polygon{rect.points()}, name_ + " Magic " + type);
    magic_.push_back({type, rect});
}

void Cell::addMaskHint(const std::string& layer, const Rect& rect) {
    if (layer.empty()) throw std::invalid_argument(name_ + ": mask hint without a layer");
    if (rect.empty()) throw std::invalid_argument(name_ + ": empty mask hint on " + layer);
    requireOnGrid(Polygon{rect.points()}, name_ + " mask hint " + layer);
    maskHints_[layer].push_back(rect);
}

void Cell::addPort(const Port& port) {
    if (port.name.empty()) throw std::invalid_argument(name_ + ": port without a name");
    if (port.shapes.empty()) throw std::invalid_argument(name_ + ": port " + port.name + " has no shape");
    bool labelInside = false;
    for (const Rect& r : port.shapes) {
        requireOnGrid(Polygon{r.points()}, name_ + " port " + port.name);
        labelInside = labelInside || r.contains(port.label);
    }
    if (!labelInside) throw std::invalid_argument(name_ + ": label of port " + port.name + " is off its shapes");

    for (const Port& other : ports_)
        if (other.name == port.name) throw std::invalid_argument(name_ + ": port " + port.name + " added twice");
    ports_.push_back(port);
}

void Cell::addPortLabel(const std::string& port, Point at) {
    const Port* found = findPort(port);
    if (found == nullptr) throw std::invalid_argument(name_ + ": no port " + port + " to label");
    bool inside = false;
    for (const Rect& r : found->shapes) inside = inside || r.contains(at);
    if (!inside) throw std::invalid_argument(name_ + ": a label of port " + port + " is off its shapes");
    moreLabels_[port].push_back(at);
}

std::vector<Point> Cell::portLabels(const Port& port) const {
    std::vector<Point> places = {port.label};
    auto found = moreLabels_.find(port.name);
    if (found != moreLabels_.end()) places.insert(places.end(), found->second.begin(), found->second.end());
    return places;
}

void Cell::addNetLabel(const NetLabel& label) {
    if (label.net.empty()) throw std::invalid_argument(name_ + ": net label without a name");
    if (!onGrid(label.at)) throw std::invalid_argument(name_ + ": net label " + label.net + " is off the 5 nm grid");
    bool onShape = false;
    for (const Shape& shape : shapes_)
        onShape = onShape || (shape.layer == label.layer && shape.net == label.net &&
                              shape.polygon.isRectangle() && shape.polygon.bounds().contains(label.at));
    if (!onShape) throw std::invalid_argument(name_ + ": net label " + label.net + " is off its net's " + label.layer);
    netLabels_.push_back(label);
}

void Cell::addInstance(const Cell& cell, const std::string& name, const Transform& transform) {
    instances_.push_back({&cell, name, transform});
}

std::vector<Shape> Cell::flatShapes() const {
    std::vector<Shape> all = shapes_;
    for (const Instance& instance : instances_) {
        for (const Shape& shape : instance.cell->flatShapes())
            all.push_back({shape.layer, instance.transform.apply(shape.polygon), shape.net});
    }
    return all;
}

std::vector<Port> Cell::sortedPorts() const {
    std::vector<Port> sorted = ports_;
    std::stable_sort(sorted.begin(), sorted.end(),
                     [](const Port& a, const Port& b) { return a.index < b.index; });
    return sorted;
}

const Port* Cell::findPort(const std::string& name) const {
    for (const Port& port : ports_)
        if (port.name == name) return &port;
    return nullptr;
}

void LayerTable::add(const LayerInfo& info) {
    if (layers_.count(info.name)) throw std::invalid_argument("layer " + info.name + " defined twice");
    layers_[info.name] = info;
}

const LayerInfo& LayerTable::at(const std::string& name) const {
    auto found = layers_.find(name);
    if (found == layers_.end()) throw std::out_of_range("unknown layer " + name);
    return found->second;
}

std::vector<std::string> LayerTable::names() const {
    std::vector<std::string> all;
    for (const auto& entry : layers_) all.push_back(entry.first);
    return all;
}

}  // namespace fostr
