#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.h"
#include "lef/lef_writer.h"
#include "tech/sky130/tech.h"

using namespace fostr;

namespace {

const Rect kPinA{145, 995, 315, 1325};
const Rect kPinY{605, 255, 775, 2465};
const Rect kGroundRail{0, -240, 920, 240};
const Rect kPowerRail{0, 2480, 920, 2960};
const Rect kNwell{-190, 1305, 1110, 2910};
const Rect kPwell{0, 0, 920, 1015};

std::vector<Port> probePorts() {
    return {
        {"A", 1, PinDirection::Input, PinUse::Signal, "li1", {kPinA}, {230, 1160}},
        {"VGND", 2, PinDirection::Inout, PinUse::Ground, "met1", {kGroundRail}, {230, 0}},
        {"VNB", 3, PinDirection::Inout, PinUse::PWellBias, "pwell", {kPwell}, {230, 0}},
        {"VPB", 4, PinDirection::Inout, PinUse::NWellBias, "nwell", {kNwell}, {230, 2720}},
        {"VPWR", 5, PinDirection::Inout, PinUse::Power, "met1", {kPowerRail}, {230, 2720}},
        {"Y", 6, PinDirection::Output, PinUse::Signal, "li1", {kPinY}, {690, 1360}},
    };
}

// shapes on li1 and met1 that are not pins, an L on met1, and layers LEF leaves out
void drawProbe(Cell& cell, const Cell& leaf, const std::vector<Port>& ports) {
    cell.setBoundary({0, 0, 920, 2720});
    cell.setSite("unithd");
    cell.addShape("diff", Rect{100, 235, 800, 785});
    cell.addShape("poly", Rect{400, 105, 550, 2615}, "A");
    cell.addShape("licon1", Rect{145, 1075, 315, 1245}, "A");
    cell.addShape("li1", kPinA, "A");
    cell.addShape("li1", kPinY, "Y");
    cell.addShape("li1", Rect{0, -85, 920, 85}, "VGND");
    cell.addShape("mcon", Rect{375, 515, 545, 685});
    cell.addShape("met1", kGroundRail, "VGND");
    cell.addShape("met1", kPowerRail, "VPWR");
    cell.addShape("met1", Rect{345, 485, 575, 715});
    cell.addShape("met1", Polygon{{{345, 1000}, {805, 1000}, {805, 1230}, {575, 1230}, {575, 1690}, {345, 1690}}});
    cell.addShape("nwell", kNwell);
    cell.addInstance(leaf, "leaf0", {Orientation::MX, {0, 1900}});
    for (const Port& port : ports) cell.addPort(port);
}

Cell makeLeaf() {
    Cell leaf("leaf");
    leaf.addShape("met1", Rect{0, 0, 230, 170});
    leaf.addShape("poly", Rect{0, 0, 150, 170});
    return leaf;
}

std::string render(const Cell& cell) { return lef::renderMacro(cell, sky130::layers(), {}); }

const char* const kProbeMacro =
    "MACRO probe\n"
    "  CLASS CORE ;\n"
    "  FOREIGN probe ;\n"
    "  ORIGIN 0.000 0.000 ;\n"
    "  SIZE 0.920 BY 2.720 ;\n"
    "  SYMMETRY X Y ;\n"
    "  SITE unithd ;\n"
    "  PIN A\n"
    "    DIRECTION INPUT ;\n"
    "    USE SIGNAL ;\n"
    "    PORT\n"
    "      LAYER li1 ;\n"
    "        RECT 0.145 0.995 0.315 1.325 ;\n"
    "    END\n"
    "  END A\n"
    "  PIN VGND\n"
    "    DIRECTION INOUT ;\n"
    "    USE GROUND ;\n"
    "    SHAPE ABUTMENT ;\n"
    "    PORT\n"
    "      LAYER met1 ;\n"
    "        RECT 0.000 -0.240 0.920 0.240 ;\n"
    "    END\n"
    "  END VGND\n"
    "  PIN VNB\n"
    "    DIRECTION INOUT ;\n"
    "    USE GROUND ;\n"
    "    PORT\n"
    "      LAYER pwell ;\n"
    "        RECT 0.000 0.000 0.920 1.015 ;\n"
    "    END\n"
    "  END VNB\n"
    "  PIN VPB\n"
    "    DIRECTION INOUT ;\n"
    "    USE POWER ;\n"
    "    PORT\n"
    "      LAYER nwell ;\n"
    "        RECT -0.190 1.305 1.110 2.910 ;\n"
    "    END\n"
    "  END VPB\n"
    "  PIN VPWR\n"
    "    DIRECTION INOUT ;\n"
    "    USE POWER ;\n"
    "    SHAPE ABUTMENT ;\n"
    "    PORT\n"
    "      LAYER met1 ;\n"
    "        RECT 0.000 2.480 0.920 2.960 ;\n"
    "    END\n"
    "  END VPWR\n"
    "  PIN Y\n"
    "    DIRECTION OUTPUT ;\n"
    "    USE SIGNAL ;\n"
    "    PORT\n"
    "      LAYER li1 ;\n"
    "        RECT 0.605 0.255 0.775 2.465 ;\n"
    "    END\n"
    "  END Y\n"
    "  OBS\n"
    "      LAYER li1 ;\n"
    "        RECT 0.000 -0.085 0.920 0.085 ;\n"
    "      LAYER met1 ;\n"
    "        RECT 0.345 0.485 0.575 0.715 ;\n"
    "        POLYGON 0.345 1.000 0.805 1.000 0.805 1.230 0.575 1.230 0.575 1.690 0.345 1.690 ;\n"
    "        RECT 0.000 1.730 0.230 1.900 ;\n"
    "  END\n"
    "END probe\n";

}  // namespace

TEST(macro_of_small_cell) {
    Cell leaf = makeLeaf();
    std::vector<Port> ports = probePorts();
    Cell cell("probe");
    drawProbe(cell, leaf, ports);
    CHECK_LINES(render(cell), kProbeMacro);

    // pins come out by name whatever the order they were added in
    std::reverse(ports.begin(), ports.end());
    Cell reversed("probe");
    drawProbe(reversed, leaf, ports);
    CHECK_LINES(render(reversed), kProbeMacro);
}

TEST(macro_without_site_refused) {
    Cell leaf = makeLeaf();
    Cell cell("probe");
    drawProbe(cell, leaf, probePorts());
    cell.setSite("");
    CHECK_THROWS(std::invalid_argument, render(cell), "probe", "SITE");
}

TEST(macro_without_boundary_refused) {
    Cell leaf = makeLeaf();
    Cell cell("probe");
    drawProbe(cell, leaf, probePorts());
    cell.setBoundary({});
    CHECK_THROWS(std::invalid_argument, render(cell), "probe", "boundary");
}

TEST(macro_with_boundary_off_origin_refused) {
    Cell leaf = makeLeaf();
    for (Rect box : {Rect{460, 0, 1380, 2720}, Rect{0, -170, 920, 2550}}) {
        Cell cell("probe");
        drawProbe(cell, leaf, probePorts());
        cell.setBoundary(box);
        CHECK_THROWS(std::invalid_argument, render(cell), "probe", "origin");
    }
}

TEST(macro_without_pins_refused) {
    Cell leaf = makeLeaf();
    Cell cell("probe");
    drawProbe(cell, leaf, {});
    CHECK_THROWS(std::invalid_argument, render(cell), "probe", "pins");
}

TEST(library_with_site) {
    const lef::Site site{"unithd", "CORE", "Y", 460, 2720};
    const std::string expected =
        "# generated by fostr-layout from src/cells; rebuild with make layout, do not edit\n"
        "VERSION 5.7 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "SITE unithd\n"
        "  SYMMETRY Y ;\n"
        "  CLASS CORE ;\n"
        "  SIZE 0.460 BY 2.720 ;\n"
        "END unithd\n"
        "\n"
        "MACRO probe\n"
        "END probe\n"
        "\n"
        "END LIBRARY\n";
    CHECK_LINES(lef::renderLibrary({"MACRO probe\nEND probe\n"}, {site}), expected);

    const lef::Site flat{"unithd", "CORE", "Y", 460, 0};
    CHECK_THROWS(std::invalid_argument, lef::renderLibrary({}, {flat}), "site");
}

TEST_MAIN()
