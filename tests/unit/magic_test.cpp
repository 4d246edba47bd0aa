#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.h"
#include "describe.h"
#include "magic/mag_writer.h"
#include "tech/sky130/tech.h"

using namespace fostr;

namespace {

// one nmos across an ndiff island, a contact with its li1, and a viali under metal1 off to the side
std::vector<MagicShape> transistorShapes() {
    return {
        {"ndiff", {0, 0, 1000, 500}},     {"nmos", {400, 0, 550, 500}},  {"poly", {400, -150, 550, 650}},
        {"ndiffc", {100, 165, 270, 335}}, {"locali", {70, 85, 300, 415}}, {"viali", {1315, 165, 1485, 335}},
        {"metal1", {1200, 0, 1600, 500}},
    };
}

Cell transistorCell(const std::vector<MagicShape>& shapes) {
    Cell cell("probe");
    cell.setBoundary({0, 0, 1840, 2720});
    cell.setSite("unithd");
    for (const MagicShape& shape : shapes) cell.addMagic(shape.type, shape.rect);
    cell.addPort({"A", 1, PinDirection::Input, PinUse::Signal, "li1", {{70, 85, 300, 415}}, {185, 250}});
    return cell;
}

std::string render(const Cell& cell) {
    return magic::renderMag(cell, sky130::magicTypes(), sky130::layers(), {});
}

}  // namespace

TEST(mag_text_of_small_cell) {
    // coordinates are in 5 nm units. ndiff is cut around the channel and the contact, locali around the contact
    const std::string expected =
        "magic\n"
        "tech sky130A\n"
        "magscale 1 2\n"
        "timestamp 0\n"
        "<< locali >>\n"
        "rect 14 17 60 33\n"
        "rect 14 33 20 67\n"
        "rect 54 33 60 67\n"
        "rect 14 67 60 83\n"
        "<< metal1 >>\n"
        "rect 240 0 320 33\n"
        "rect 240 33 263 67\n"
        "rect 297 33 320 67\n"
        "rect 240 67 320 100\n"
        "<< ndiff >>\n"
        "rect 0 0 80 33\n"
        "rect 110 0 200 100\n"
        "rect 0 33 20 67\n"
        "rect 54 33 80 67\n"
        "rect 0 67 80 100\n"
        "<< ndiffc >>\n"
        "rect 20 33 54 67\n"
        "<< nmos >>\n"
        "rect 80 0 110 100\n"
        "<< poly >>\n"
        "rect 80 -30 110 0\n"
        "rect 80 100 110 130\n"
        "<< viali >>\n"
        "rect 263 33 297 67\n"
        "<< labels >>\n"
        "flabel locali s 14 17 60 83 0 FreeSans 200 0 0 0 A\n"
        "port 1 nsew signal input\n"
        "<< properties >>\n"
        "string FIXED_BBOX 0 0 368 544\n"
        "string LEFclass CORE\n"
        "string LEFsite unithd\n"
        "string LEFsymmetry X Y\n"
        "<< end >>\n";

    std::vector<MagicShape> shapes = transistorShapes();
    CHECK_LINES(render(transistorCell(shapes)), expected);

    // the winner of an overlap must not depend on which shape came first
    std::reverse(shapes.begin(), shapes.end());
    CHECK_LINES(render(transistorCell(shapes)), expected);
}

TEST(resolved_tiles_never_overlap_on_a_plane) {
    std::vector<MagicShape> shapes = transistorShapes();
    for (int pass = 0; pass < 2; ++pass) {
        std::vector<magic::Tile> tiles = magic::resolveTiles(shapes, sky130::magicTypes());
        CHECK(!tiles.empty());
        for (std::size_t i = 0; i < tiles.size(); ++i) {
            const auto& planesOfI = sky130::magicTypes().at(tiles[i].type).planes;
            for (std::size_t k = i + 1; k < tiles.size(); ++k) {
                const auto& planesOfK = sky130::magicTypes().at(tiles[k].type).planes;
                bool samePlane = std::any_of(planesOfI.begin(), planesOfI.end(), [&](const std::string& plane) {
                    return std::find(planesOfK.begin(), planesOfK.end(), plane) != planesOfK.end();
                });
                if (samePlane && tiles[i].rect.overlaps(tiles[k].rect))
                    check::fail(__FILE__, __LINE__, tiles[i].type + " and " + tiles[k].type + " overlap");
            }
        }
        std::reverse(shapes.begin(), shapes.end());
    }
}

TEST(ndiff_and_pdiff_overlap_refused_in_either_order) {
    const MagicShape ndiff{"ndiff", {0, 0, 500, 500}};
    const MagicShape pdiff{"pdiff", {250, 250, 750, 750}};
    CHECK_THROWS(std::invalid_argument, magic::resolveTiles({ndiff, pdiff}, sky130::magicTypes()), "ndiff", "pdiff",
                 "active");
    CHECK_THROWS(std::invalid_argument, magic::resolveTiles({pdiff, ndiff}, sky130::magicTypes()), "ndiff", "pdiff",
                 "active");

    // abutting is not overlapping
    const MagicShape beside{"pdiff", {500, 0, 1000, 500}};
    CHECK_EQ(magic::resolveTiles({ndiff, beside}, sky130::magicTypes()).size(), std::size_t{2});
}

TEST(coordinate_off_magic_unit_refused) {
    Cell cell = transistorCell(transistorShapes());
    cell.setBoundary({0, 0, 1843, 2720});
    CHECK_THROWS(std::invalid_argument, render(cell), "1843");

    Cell leaf("leaf");
    leaf.setBoundary({0, 0, 460, 2720});
    Cell top = transistorCell(transistorShapes());
    top.addInstance(leaf, "leaf0", {Orientation::R0, {2762, 0}});
    CHECK_THROWS(std::invalid_argument, render(top), "2762");
}

TEST(cell_without_boundary_refused) {
    Cell cell("probe");
    cell.addMagic("metal1", {0, 0, 460, 340});
    CHECK_THROWS(std::invalid_argument, render(cell), "probe", "boundary");
}

// without a site the LEF properties are left out
TEST(port_lines_for_rails_and_wells) {
    Cell cell("probe");
    cell.setBoundary({0, 0, 460, 2720});
    cell.addPort({"VPB", 4, PinDirection::Inout, PinUse::NWellBias, "nwell", {{-190, 1305, 650, 2910}}, {230, 2720}});
    cell.addPort({"VGND", 2, PinDirection::Inout, PinUse::Ground, "met1", {{0, -240, 460, 240}}, {230, 0}});
    cell.addPort({"Y", 6, PinDirection::Output, PinUse::Signal, "li1", {{145, 365, 345, 2460}}, {230, 1360}});
    cell.addPort({"VNB", 3, PinDirection::Inout, PinUse::PWellBias, "pwell", {{0, 0, 460, 1015}}, {230, 0}});
    cell.addPort({"VPWR", 5, PinDirection::Inout, PinUse::Power, "met1", {{0, 2480, 460, 2960}}, {230, 2720}});

    const std::string expected =
        "magic\n"
        "tech sky130A\n"
        "magscale 1 2\n"
        "timestamp 0\n"
        "<< labels >>\n"
        "flabel metal1 s 0 -48 92 48 0 FreeSans 200 0 0 0 VGND\n"
        "port 2 nsew ground bidirectional abutment\n"
        "flabel pwell s 0 0 92 203 0 FreeSans 200 0 0 0 VNB\n"
        "port 3 nsew ground bidirectional\n"
        "flabel nwell s -38 261 130 582 0 FreeSans 200 0 0 0 VPB\n"
        "port 4 nsew power bidirectional\n"
        "flabel metal1 s 0 496 92 592 0 FreeSans 200 0 0 0 VPWR\n"
        "port 5 nsew power bidirectional abutment\n"
        "flabel locali s 29 73 69 492 0 FreeSans 200 0 0 0 Y\n"
        "port 6 nsew signal output\n"
        "<< properties >>\n"
        "string FIXED_BBOX 0 0 92 544\n"
        "<< end >>\n";
    CHECK_LINES(render(cell), expected);
}

// hvtp has no Magic drawing type, so it goes into the properties for Magic's GDS output
TEST(mask_hints_written_as_properties) {
    Cell cell("probe");
    cell.setBoundary({0, 0, 920, 2720});
    cell.addMaskHint("HVTP", {0, 1250, 920, 2720});
    cell.addMaskHint("HVTP", {460, 0, 920, 340});
    std::string text = render(cell);
    CHECK(text.find("<< properties >>\nstring FIXED_BBOX 0 0 184 544\nstring MASKHINTS_HVTP 0 250 184 544 92 0 184 68\n") !=
          std::string::npos);
}

TEST(instance_use_lines) {
    Cell leaf("leaf");
    leaf.setBoundary({0, 0, 460, 2720});
    Cell top("top");
    top.setBoundary({0, 0, 920, 2720});
    top.addInstance(leaf, "mirrored", {Orientation::MY, {920, 0}});

    // x' = -x + 184, y' = y in 5 nm units
    std::string text = render(top);
    CHECK(text.find("use leaf mirrored\ntimestamp 0\ntransform -1 0 184 0 1 0\nbox 0 0 92 544\n") !=
          std::string::npos);
    CHECK(text.find("<< labels >>") == std::string::npos);
}

TEST_MAIN()
