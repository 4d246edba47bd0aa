#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/geometry.h"

namespace fostr {

// a drawn shape on a named layer (GDS view)
struct Shape {
    std::string layer;
    Polygon polygon;
    std::string net;
};

// a rectangle of one Magic tile type (.mag view)
struct MagicShape {
    std::string type;
    Rect rect;
};

enum class PinDirection { Input, Output, Inout };
// the wells' bias ports have no rail
enum class PinUse { Signal, Power, Ground, NWellBias, PWellBias };

// a port: labelled shapes on one layer, with the text placed on them
struct Port {
    std::string name;
    int index = 0;
    PinDirection direction = PinDirection::Inout;
    PinUse use = PinUse::Signal;
    std::string layer;
    std::vector<Rect> shapes;
    Point label;
};

// a text on drawn metal that names an inner net, for probes
struct NetLabel {
    std::string layer;
    Point at;
    std::string net;
};

class Cell;

struct Instance {
    const Cell* cell = nullptr;
    std::string name;
    Transform transform;
};

class Cell {
public:
    explicit Cell(std::string name) : name_(std::move(name)) {}

    const std::string& name() const { return name_; }

    void setBoundary(const Rect& box) { boundary_ = box; }
    const Rect& boundary() const { return boundary_; }
    void setSite(std::string site) { site_ = std::move(site); }
    const std::string& site() const { return site_; }
    void setSymmetry(std::string symmetry) { symmetry_ = std::move(symmetry); }
    const std::string& symmetry() const { return symmetry_; }

    void addShape(const std::string& layer, const Rect& rect, const std::string& net = "");
    void addShape(const std::string& layer, const Polygon& polygon, const std::string& net = "");
    void addMagic(const std::string& type, const Rect& rect);
    // a mask layer that Magic has no drawing type for, such as hvtp, written as MASKHINTS_<LAYER>
    void addMaskHint(const std::string& layer, const Rect& rect);
    void addPort(const Port& port);
    void addNetLabel(const NetLabel& label);
    // a port in separate pieces, such as the outer rails of a double-height cell, labels each piece
    void addPortLabel(const std::string& port, Point at);
    void addInstance(const Cell& cell, const std::string& name, const Transform& transform);

    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<MagicShape>& magicShapes() const { return magic_; }
    const std::map<std::string, std::vector<Rect>>& maskHints() const { return maskHints_; }
    const std::vector<Port>& ports() const { return ports_; }
    const std::vector<NetLabel>& netLabels() const { return netLabels_; }
    // the port's own label first, then any further ones
    std::vector<Point> portLabels(const Port& port) const;
    const std::vector<Instance>& instances() const { return instances_; }

    // every shape of the cell and its instances, in this cell's coordinates
    std::vector<Shape> flatShapes() const;
    // the ports of this cell only, ordered by index
    std::vector<Port> sortedPorts() const;
    const Port* findPort(const std::string& name) const;

private:
    std::string name_;
    Rect boundary_;
    std::string site_;
    std::string symmetry_ = "X Y";
    std::vector<Shape> shapes_;
    std::vector<MagicShape> magic_;
    std::map<std::string, std::vector<Rect>> maskHints_;
    std::vector<Port> ports_;
    std::vector<NetLabel> netLabels_;
    std::map<std::string, std::vector<Point>> moreLabels_;
    std::vector<Instance> instances_;
};

// GDS layer and datatype numbers behind each layer name, and the Magic type of plain drawing
struct LayerInfo {
    std::string name;
    int gdsLayer = 0;
    int gdsDatatype = 0;
    std::string magicType;
    int pinDatatype = -1;
    int labelDatatype = -1;
    int labelLayer = -1;  // where the kit keeps a layer's text elsewhere (pwell: 64/59, pin 122/16)
    int pinLayer = -1;
};

class LayerTable {
public:
    void add(const LayerInfo& info);
    const LayerInfo& at(const std::string& name) const;
    bool has(const std::string& name) const { return layers_.count(name) != 0; }
    std::vector<std::string> names() const;

private:
    std::map<std::string, LayerInfo> layers_;
};

}  // namespace fostr
