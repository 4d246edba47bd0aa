#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.h"
#include "describe.h"
#include "geometry/cell.h"

using namespace fostr;

namespace {

Port signalPort(const std::string& name, int index, const Rect& shape, Point label) {
    return {name, index, PinDirection::Input, PinUse::Signal, "li1", {shape}, label};
}

}  // namespace

TEST(off_grid_vertex_refused_naming_layer) {
    Cell cell("probe");
    CHECK_THROWS(std::invalid_argument, cell.addShape("met1", Rect{0, 0, 463, 340}), "met1", "463");
    CHECK_THROWS(std::invalid_argument, cell.addShape("li1", Rect{-3, 0, 460, 340}), "li1", "-3");

    const Polygon lShape{{{0, 0}, {460, 0}, {460, 170}, {172, 170}, {172, 340}, {0, 340}}};
    CHECK_THROWS(std::invalid_argument, cell.addShape("poly", lShape), "poly", "172");
    CHECK_THROWS(std::invalid_argument, cell.addMagic("metal1", Rect{0, 0, 461, 340}), "metal1", "461");

    CHECK(cell.shapes().empty());
    CHECK(cell.magicShapes().empty());
}

TEST(empty_rectangle_refused_naming_layer) {
    Cell cell("probe");
    CHECK_THROWS(std::invalid_argument, cell.addShape("met1", Rect{100, 0, 100, 340}), "met1", "empty");
    CHECK_THROWS(std::invalid_argument, cell.addShape("li1", Rect{460, 0, 0, 340}), "li1", "empty");
    CHECK_THROWS(std::invalid_argument, cell.addMagic("locali", Rect{0, 340, 460, 340}), "locali", "empty");
    CHECK(cell.shapes().empty());
}

TEST(mask_hint_empty_or_off_grid_refused) {
    Cell cell("probe");
    CHECK_THROWS(std::invalid_argument, cell.addMaskHint("HVTP", {0, 1250, 0, 2720}), "HVTP");
    CHECK_THROWS(std::invalid_argument, cell.addMaskHint("HVTP", {0, 1252, 460, 2720}), "HVTP");
    CHECK_THROWS(std::invalid_argument, cell.addMaskHint("", {0, 1250, 460, 2720}), "layer");
    CHECK(cell.maskHints().empty());
}

TEST(port_label_off_its_shapes_refused) {
    Cell cell("probe");
    CHECK_THROWS(std::invalid_argument, cell.addPort(signalPort("A", 1, {0, 0, 170, 340}, {200, 100})), "A",
                 "label");
    CHECK_THROWS(std::invalid_argument, cell.addPort(signalPort("B", 1, {0, 0, 170, 340}, {85, -5})), "B", "label");
    CHECK(cell.ports().empty());

    // a label on the edge is still on the shape
    cell.addPort(signalPort("A", 1, {0, 0, 170, 340}, {170, 340}));
    CHECK_EQ(cell.ports().size(), std::size_t{1});
}

TEST(port_without_shape_or_off_grid_refused) {
    Cell cell("probe");
    Port bare = signalPort("A", 1, {0, 0, 170, 340}, {85, 170});
    bare.shapes.clear();
    CHECK_THROWS(std::invalid_argument, cell.addPort(bare), "A", "no shape");
    CHECK_THROWS(std::invalid_argument, cell.addPort(signalPort("Y", 2, {0, 0, 172, 340}, {85, 170})), "Y", "172");
}

TEST(port_added_twice_refused) {
    Cell cell("probe");
    cell.addPort(signalPort("A", 1, {0, 0, 170, 340}, {85, 170}));
    CHECK_THROWS(std::invalid_argument, cell.addPort(signalPort("A", 2, {460, 0, 630, 340}, {545, 170})), "A",
                 "twice");
    CHECK_EQ(cell.ports().size(), std::size_t{1});
    CHECK_EQ(cell.ports().front().index, 1);
}

TEST(sorted_ports_follow_index_whatever_the_drawing_order) {
    for (bool ascending : {false, true}) {
        Cell cell("probe");
        std::vector<Port> ports = {signalPort("Y", 3, {0, 0, 170, 340}, {85, 170}),
                                   signalPort("A", 1, {460, 0, 630, 340}, {545, 170}),
                                   signalPort("B", 2, {920, 0, 1090, 340}, {1005, 170})};
        if (ascending) ports = {ports[1], ports[2], ports[0]};
        for (const Port& port : ports) cell.addPort(port);

        std::vector<std::string> names;
        for (const Port& port : cell.sortedPorts()) names.push_back(port.name);
        CHECK_EQ(names, std::vector<std::string>{"A", "B", "Y"});
        CHECK(cell.findPort("B") != nullptr && cell.findPort("B")->index == 2);
        CHECK(cell.findPort("nokit_port") == nullptr);
    }
}

TEST(flat_shapes_of_instance_under_mx) {
    Cell leaf("leaf");
    leaf.addShape("met1", Rect{0, 0, 460, 340}, "Y");
    leaf.addShape("li1", Polygon{{{0, 0}, {300, 0}, {300, 100}, {100, 100}, {100, 400}, {0, 400}}}, "A");

    Cell top("top");
    top.addShape("li1", Rect{0, 0, 100, 100}, "VGND");
    top.addInstance(leaf, "leaf0", {Orientation::MX, {0, 2720}});

    std::vector<Shape> flat = top.flatShapes();
    CHECK_EQ(flat.size(), std::size_t{3});
    if (flat.size() != 3) return;

    CHECK_EQ(flat[0].polygon.bounds(), Rect{0, 0, 100, 100});
    CHECK_EQ(flat[1].layer, std::string("met1"));
    CHECK_EQ(flat[1].net, std::string("Y"));
    CHECK_EQ(flat[1].polygon.bounds(), Rect{0, 2380, 460, 2720});
    CHECK(flat[1].polygon.isRectangle());
    CHECK(twiceSignedArea(flat[1].polygon) > 0);

    // the L is mirrored about y = 0 and lifted by a row, so its foot now hangs from the top
    CHECK_EQ(flat[2].layer, std::string("li1"));
    CHECK_EQ(flat[2].polygon.bounds(), Rect{0, 2320, 300, 2720});
    CHECK_EQ(flat[2].polygon.toRects().size(), std::size_t{2});
    CHECK(twiceSignedArea(flat[2].polygon) > 0);
    for (Point p : {Point{300, 2720}, Point{300, 2620}, Point{100, 2620}, Point{100, 2320}})
        CHECK(std::find(flat[2].polygon.vertices.begin(), flat[2].polygon.vertices.end(), p) !=
              flat[2].polygon.vertices.end());

    CHECK_EQ(leaf.flatShapes().size(), std::size_t{2});
}

TEST_MAIN()
