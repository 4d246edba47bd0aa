#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "cells/flop.h"
#include "cells/library.h"
#include "cells/schmitt_inv.h"
#include "check.h"
#include "describe.h"
#include "gds/gds_writer.h"
#include "lef/lef_writer.h"
#include "magic/mag_writer.h"
#include "tech/sky130/tech.h"

using namespace fostr;

namespace {

// squared edge-to-edge distance, zero where the rectangles touch or overlap
Coord squaredGap(const Rect& a, const Rect& b) {
    Coord dx = std::max<Coord>({0, a.left - b.right, b.left - a.right});
    Coord dy = std::max<Coord>({0, a.bottom - b.top, b.bottom - a.top});
    return dx * dx + dy * dy;
}

}  // namespace

TEST(schmitt_inverter_outline_and_site) {
    auto cell = cells::makeCell("fostr__schmitt_inv_1");
    CHECK_EQ(cell->name(), std::string("fostr__schmitt_inv_1"));
    CHECK_EQ(cell->boundary(), Rect{0, 0, 4140, 2720});
    CHECK_EQ(cell->site(), std::string("unithd"));
}

TEST(schmitt_inverter_ports_in_kit_order) {
    auto cell = cells::makeCell("fostr__schmitt_inv_1");
    std::vector<std::string> names;
    std::vector<int> indices;
    for (const Port& port : cell->sortedPorts()) {
        names.push_back(port.name);
        indices.push_back(port.index);
    }
    CHECK_EQ(names, std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK_EQ(indices, std::vector<int>{1, 2, 3, 4, 5, 6});
}

TEST(schmitt_inverter_on_manufacturing_grid) {
    auto cell = cells::makeCell("fostr__schmitt_inv_1");
    auto requireGrid = [](Point p, const std::string& where) {
        if (!onGrid(p)) check::fail(__FILE__, __LINE__, where + " has a vertex off the 5 nm grid");
    };
    for (const Shape& shape : cell->flatShapes())
        for (const Point& p : shape.polygon.vertices) requireGrid(p, shape.layer + " shape");
    for (const MagicShape& shape : cell->magicShapes())
        for (const Point& p : shape.rect.points()) requireGrid(p, shape.type + " tile");
    for (const Port& port : cell->ports()) {
        for (const Rect& r : port.shapes)
            for (const Point& p : r.points()) requireGrid(p, "port " + port.name);
        requireGrid(port.label, "label of " + port.name);
    }
    for (const Point& p : cell->boundary().points()) requireGrid(p, "boundary");
    CHECK(!cell->shapes().empty());
}

TEST(schmitt_inverter_passes_every_writer) {
    auto cell = cells::makeCell("fostr__schmitt_inv_1");
    CHECK(!gds::encodeLibrary(*cell, sky130::layers(), "fostr__schmitt_inv_1").empty());
    std::string mag = magic::renderMag(*cell, sky130::magicTypes(), sky130::layers(), {});
    CHECK(mag.find("string FIXED_BBOX 0 0 828 544\n") != std::string::npos);
    CHECK(mag.find("string MASKHINTS_HVTP 0 250 828 544\n") != std::string::npos);
    std::string lef = lef::renderMacro(*cell, sky130::layers(), {});
    CHECK(lef.find("  SIZE 4.140 BY 2.720 ;\n") != std::string::npos);
}

// the kit's rows carry hvtp over the whole p half, so the p devices are high-threshold ones under it
TEST(schmitt_inverter_p_devices_under_full_width_hvtp) {
    auto cell = cells::makeCell("fostr__schmitt_inv_1");
    std::vector<Rect> hvtp;
    for (const Shape& shape : cell->shapes())
        if (shape.layer == "hvtp") hvtp.push_back(shape.polygon.bounds());
    CHECK_EQ(hvtp, std::vector<Rect>{{0, 1250, 4140, 2720}});
    CHECK_EQ(cell->maskHints().at("HVTP"), hvtp);

    int channels = 0;
    for (const MagicShape& shape : cell->magicShapes()) {
        if (shape.type == "pmos") check::fail(__FILE__, __LINE__, "standard-threshold pmos drawn");
        if (shape.type != "pmoshvt") continue;
        ++channels;
        if (!hvtp.front().contains(shape.rect)) check::fail(__FILE__, __LINE__, "pmoshvt outside hvtp");
    }
    CHECK_EQ(channels, 4);
}

namespace {

struct Variant {
    Coord feedbackN, feedbackP, mn1Length, mp1Length, mn2Length, mp2Length, mn3Length, mp3Length;
};

std::unique_ptr<Cell> variantCell(const Variant& variant) {
    cells::SchmittInvSizes sizes = cells::schmittInvSizes();
    sizes.mn3.width = variant.feedbackN;
    sizes.mp3.width = variant.feedbackP;
    sizes.mn1.length = variant.mn1Length;
    sizes.mp1.length = variant.mp1Length;
    sizes.mn2.length = variant.mn2Length;
    sizes.mp2.length = variant.mp2Length;
    sizes.mn3.length = variant.mn3Length;
    sizes.mp3.length = variant.mp3Length;
    return cells::makeSchmittInv(sizes);
}

std::string describeVariant(const Variant& v) {
    return ", feedback widths " + std::to_string(v.feedbackN) + "/" + std::to_string(v.feedbackP) + ", lengths " +
           std::to_string(v.mn1Length) + "/" + std::to_string(v.mp1Length) + " " + std::to_string(v.mn2Length) + "/" +
           std::to_string(v.mp2Length) + " " + std::to_string(v.mn3Length) + "/" + std::to_string(v.mp3Length);
}

}  // namespace

// each poly column is as long as the longer of its n and p gates, and the diffusion narrows towards the
// feedback devices only where it has to, in either polarity
TEST(schmitt_inverter_with_unequal_sizes_in_either_order) {
    const std::vector<Variant> variants = {
        {475, 435, 340, 290, 330, 155, 150, 230}, {515, 600, 290, 340, 155, 330, 230, 150},
        {420, 600, 150, 150, 150, 150, 150, 150}, {515, 420, 150, 150, 150, 150, 150, 150},
        {515, 500, 200, 150, 150, 200, 250, 160}, {450, 600, 150, 200, 200, 150, 160, 250},
    };
    const Coord licon11 = sky130::rule::kDiffLiconToGate.value;
    const Coord licon14 = sky130::rule::kPolyLiconToDiff.value;
    const Coord poly4 = sky130::rule::kPolyToDiff.value;
    for (const Variant& variant : variants) {
        auto cell = variantCell(variant);
        const std::string where = describeVariant(variant);
        std::vector<Rect> channels;
        for (const MagicShape& shape : cell->magicShapes())
            if (shape.type == "nmos" || shape.type == "pmoshvt") channels.push_back(shape.rect);
        CHECK_EQ(channels.size(), std::size_t{8});

        for (const MagicShape& contact : cell->magicShapes()) {
            bool polyContact = contact.type == "polycont";
            bool diffContact = contact.type == "ndiffc" || contact.type == "pdiffc";
            for (const MagicShape& other : cell->magicShapes()) {
                bool diffusion = other.type == "ndiff" || other.type == "pdiff";
                bool gate = other.type == "nmos" || other.type == "pmoshvt";
                Coord gap = squaredGap(contact.rect, other.rect);
                if (polyContact && diffusion && gap < licon14 * licon14)
                    check::fail(__FILE__, __LINE__, "polycont within licon.14 of " + other.type + where);
                if (diffContact && gate && gap < licon11 * licon11)
                    check::fail(__FILE__, __LINE__, contact.type + " within licon.11 of " + other.type + where);
            }
        }

        // field poly keeps poly.4 from diffusion it does not gate; a narrowed island starts at the edge of
        // the channel it continues, which touches the gate and is not a spacing
        std::vector<Rect> diffusion;
        for (const Shape& shape : cell->shapes())
            if (shape.layer == "diff") diffusion.push_back(shape.polygon.bounds());
        for (const Shape& shape : cell->shapes()) {
            if (shape.layer != "poly") continue;
            const Rect poly = shape.polygon.bounds();
            for (const Rect& island : diffusion) {
                Coord gap = squaredGap(poly, island);
                if (gap > 0 && gap < poly4 * poly4)
                    check::fail(__FILE__, __LINE__, "field poly within poly.4 of diffusion" + where);
            }
        }
        CHECK(!magic::renderMag(*cell, sky130::magicTypes(), sky130::layers(), {}).empty());
    }
}

TEST(schmitt_inverter_sizes_by_name) {
    cells::SchmittInvSizes sizes = cells::schmittInvSizes();
    cells::setSize(sizes, "mp3.length", 260);
    cells::setSize(sizes, "mn1.width", 500);
    CHECK_EQ(sizes.mp3.length, Coord{260});
    CHECK_EQ(sizes.mn1.width, Coord{500});
    CHECK_EQ(sizes.mp3.width, cells::schmittInvSizes().mp3.width);
    CHECK_THROWS(std::invalid_argument, cells::setSize(sizes, "mp4.length", 200), "mp4.length");
    CHECK_THROWS(std::invalid_argument, cells::setSize(sizes, "mp3.depth", 200), "mp3.depth");
    CHECK_THROWS(std::invalid_argument, cells::setSize(sizes, "mp3", 200), "mp3");
    CHECK_THROWS(std::invalid_argument, cells::makeCell("fostr__schmitt_inv_1", {{"mn9.width", 500}}), "mn9.width");
}

TEST(schmitt_inverter_refuses_sizes_it_cannot_draw) {
    auto refused = [](const std::string& name, Coord value, const std::string& message) {
        CHECK_THROWS(std::invalid_argument, cells::makeCell("fostr__schmitt_inv_1", {{name, value}}), message.c_str());
    };
    refused("mn1.width", 655, "MN1");
    refused("mp2.width", 1005, "MP2");
    refused("mn3.width", 415, "MN3");
    refused("mp3.length", 145, "MP3");
    refused("mp1.length", 292, "MP1");
    refused("mn2.width", 505, "share one diffusion width");
    refused("mp3.width", 995, "wider than the input devices");
    refused("mp3.width", 640, "MP3 too wide for the Y contact");
    refused("mp3.width", 955, "psdm runs into the Y contact");
}

TEST(schmitt_buffer_outline_and_ports) {
    auto cell = cells::makeCell("fostr__schmitt_buf_1");
    CHECK_EQ(cell->boundary(), Rect{0, 0, 5060, 2720});
    CHECK_EQ(cell->site(), std::string("unithd"));
    std::vector<std::string> names;
    for (const Port& port : cell->sortedPorts()) names.push_back(port.name);
    CHECK_EQ(names, std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "X"});
    for (const Shape& shape : cell->flatShapes())
        for (const Point& p : shape.polygon.vertices)
            if (!onGrid(p)) check::fail(__FILE__, __LINE__, shape.layer + " shape off the 5 nm grid");
}

// the output inverter's gate is the stage's output, so the stage's own output net must not be the pin
TEST(schmitt_buffer_output_inverter_joins_the_stage) {
    auto cell = cells::makeCell("fostr__schmitt_buf_1");
    int internal = 0;
    int pin = 0;
    int channels = 0;
    for (const Shape& shape : cell->shapes()) {
        if (shape.net == "y" && shape.layer == "poly") ++internal;
        if (shape.net == "X") ++pin;
        if (shape.net == "Y") check::fail(__FILE__, __LINE__, "the inverter's output name is drawn in the buffer");
    }
    for (const MagicShape& shape : cell->magicShapes())
        if (shape.type == "nmos" || shape.type == "pmoshvt") ++channels;
    CHECK(internal > 0);
    CHECK(pin > 0);
    CHECK_EQ(channels, 10);
}

// every output p width of one finger, narrow to wide, keeps the contacts clear of diffusion and gates
TEST(schmitt_buffer_output_widths) {
    const Coord licon11 = sky130::rule::kDiffLiconToGate.value;
    const Coord licon14 = sky130::rule::kPolyLiconToDiff.value;
    for (Coord width : {420, 650, 790, 1000}) {
        for (Coord nWidth : {420, 650}) {
            auto cell = cells::makeCell("fostr__schmitt_buf_1", {{"mp4.width", width}, {"mn4.width", nWidth}});
            const std::string where = " at MP4 " + std::to_string(width) + ", MN4 " + std::to_string(nWidth);
            CHECK_EQ(cell->boundary().width(), Coord{5060});
            for (const MagicShape& contact : cell->magicShapes()) {
                for (const MagicShape& other : cell->magicShapes()) {
                    Coord gap = squaredGap(contact.rect, other.rect);
                    bool diffusion = other.type == "ndiff" || other.type == "pdiff";
                    bool gate = other.type == "nmos" || other.type == "pmoshvt";
                    if (contact.type == "polycont" && diffusion && gap < licon14 * licon14)
                        check::fail(__FILE__, __LINE__, "polycont within licon.14 of " + other.type + where);
                    if ((contact.type == "ndiffc" || contact.type == "pdiffc") && gate && gap < licon11 * licon11)
                        check::fail(__FILE__, __LINE__, contact.type + " within licon.11 of " + other.type + where);
                }
            }
        }
    }
}

TEST(schmitt_buffer_sizes_by_name) {
    cells::SchmittBufSizes sizes = cells::schmittBufSizes();
    cells::setSize(sizes, "mp4.width", 900);
    cells::setSize(sizes, "mn4.length", 180);
    cells::setSize(sizes, "mp3.length", 1500);
    CHECK_EQ(sizes.mp4.width, Coord{900});
    CHECK_EQ(sizes.mn4.length, Coord{180});
    CHECK_EQ(sizes.stage.mp3.length, Coord{1500});
    CHECK_EQ(sizes.mn4.width, cells::schmittBufSizes().mn4.width);
    CHECK_THROWS(std::invalid_argument, cells::setSize(sizes, "mp5.width", 900), "mp5.width");
    CHECK_THROWS(std::invalid_argument, cells::setSize(sizes, "mp4", 900), "mp4");
}

TEST(schmitt_buffer_refuses_sizes_it_cannot_draw) {
    auto refused = [](const std::string& name, Coord value, const std::string& message) {
        CHECK_THROWS(std::invalid_argument, cells::makeCell("fostr__schmitt_buf_1", {{name, value}}), message.c_str());
    };
    refused("mp4.width", 1005, "MP4");
    refused("mn4.width", 655, "MN4");
    refused("mn4.width", 415, "MN4");
    refused("mp4.length", 147, "MP4");
    refused("mn2.width", 505, "share one diffusion width");
}

TEST(unknown_cell_refused) {
    CHECK_THROWS(std::invalid_argument, cells::makeCell("nokit_cell"), "nokit_cell");
}

TEST_MAIN()

TEST(synchroniser_outline_site_and_ports) {
    auto cell = cells::makeCell("fostr__schmitt_sync2_1");
    CHECK_EQ(cell->boundary(), Rect{0, 0, 15640, 5440});
    CHECK_EQ(cell->site(), std::string("fostr_dbl"));
    std::vector<std::string> names;
    for (const Port& port : cell->sortedPorts()) names.push_back(port.name);
    CHECK_EQ(names, std::vector<std::string>{"A", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q"});
    const Port* ground = cell->findPort("VGND");
    CHECK(ground != nullptr);
    CHECK_EQ(cell->portLabels(*ground), (std::vector<Point>{{230, 0}, {230, 5440}}));
}

TEST(synchroniser_lvtn_keeps_clear_of_hvtp_and_covers_the_upper_n_devices) {
    auto cell = cells::makeCell("fostr__schmitt_sync2_1");
    std::vector<Rect> lvtn, hvtp;
    for (const Shape& shape : cell->shapes()) {
        if (shape.layer == "lvtn") lvtn.push_back(shape.polygon.bounds());
        if (shape.layer == "hvtp") hvtp.push_back(shape.polygon.bounds());
    }
    CHECK_EQ(lvtn.size(), std::size_t{1});
    CHECK_EQ(hvtp.size(), std::size_t{1});
    CHECK_EQ(hvtp[0], (Rect{0, 1250, 15640, 4190}));
    CHECK(lvtn[0].bottom - hvtp[0].top >= 380);
    int low = 0, standard = 0;
    for (const MagicShape& shape : cell->magicShapes()) {
        if (shape.type == "nmoslvt") {
            ++low;
            CHECK(shape.rect.bottom - lvtn[0].bottom >= 180);
            CHECK(lvtn[0].top - shape.rect.top >= 180);
        }
        if (shape.type == "nmos") {
            ++standard;
            CHECK(shape.rect.top < 2720);
        }
    }
    CHECK_EQ(low, 14);
    CHECK(standard > 0);
}

TEST(synchroniser_labels_its_inner_nets) {
    auto cell = cells::makeCell("fostr__schmitt_sync2_1");
    std::vector<std::string> nets;
    for (const NetLabel& label : cell->netLabels()) nets.push_back(label.net);
    CHECK_EQ(nets, (std::vector<std::string>{"x", "y", "m1", "mb1", "s1", "sb1", "q1"}));
    std::string mag = magic::renderMag(*cell, sky130::magicTypes(), sky130::layers(), {});
    CHECK(mag.find(" 0 FreeSans 200 0 0 0 q1\n") != std::string::npos);
    CHECK(mag.find("string MASKHINTS_LVTN 0 921 3128 1088\n") != std::string::npos);
}

TEST(net_label_off_its_net_refused) {
    Cell cell("labels");
    cell.addShape("li1", Rect{0, 0, 170, 500}, "x");
    CHECK_THROWS(std::invalid_argument, cell.addNetLabel({"li1", {85, 600}, "x"}), "off its net");
    CHECK_THROWS(std::invalid_argument, cell.addNetLabel({"li1", {85, 100}, "q1"}), "off its net");
    CHECK_THROWS(std::invalid_argument, cell.addNetLabel({"met1", {85, 100}, "x"}), "off its net");
    cell.addNetLabel({"li1", {85, 100}, "x"});
    CHECK_EQ(cell.netLabels().size(), std::size_t{1});
}

TEST(strip_refuses_what_it_cannot_draw) {
    using Kind = cells::StripColumn::Kind;
    const cells::StripSizes sizes;
    const cells::StripColumn rail{Kind::Rail, "", "", cells::Track::None, 0};
    const cells::StripColumn gate{Kind::Gate, "a", "", cells::Track::Low, 0};
    const cells::StripColumn out{Kind::Signal, "y", "", cells::Track::High, 0};
    Cell cell("strip");
    CHECK_THROWS(std::invalid_argument, cells::drawStrip(cell, 0, {gate, out}, sizes), "starts and ends on a contact");
    CHECK_THROWS(std::invalid_argument, cells::drawStrip(cell, 0, {rail, out}, sizes), "without a break");
    cells::StripSizes wide = sizes;
    wide.pWidth = 645;
    CHECK_THROWS(std::invalid_argument, cells::drawStrip(cell, 0, {rail, gate, out}, wide), "no room for the pads");
    cells::StripSizes narrow = sizes;
    narrow.nWidth = 415;
    CHECK_THROWS(std::invalid_argument, cells::drawStrip(cell, 0, {rail, gate, out}, narrow), "0.42 um");
    const cells::StripColumn sameTrack{Kind::Gate, "b", "", cells::Track::High, 0};
    CHECK_THROWS(std::invalid_argument, cells::drawStrip(cell, 0, {rail, sameTrack, out}, sizes), "share a track");
}

TEST(strip_places_an_inverter_on_its_pitch) {
    using Kind = cells::StripColumn::Kind;
    Cell cell("strip");
    const cells::StripLayout layout =
        cells::drawStrip(cell, 1000,
                         {{Kind::Rail, "", "", cells::Track::None, 0},
                          {Kind::Gate, "a", "", cells::Track::Low, 0},
                          {Kind::Signal, "y", "", cells::Track::High, 0}},
                         {});
    CHECK_EQ(layout.left, Coord{875});
    CHECK_EQ(layout.right, Coord{1805});
    CHECK_EQ(layout.netX.at("a"), Coord{1340});
    CHECK_EQ(layout.netX.at("y"), Coord{1680});
    CHECK_EQ(layout.columns.at("y"), (Rect{1595, 255, 1765, 2465}));
}

TEST(synchroniser_gds_carries_both_vgnd_labels_and_the_net_labels) {
    auto cell = cells::makeCell("fostr__schmitt_sync2_1");
    const std::vector<std::uint8_t> bytes = gds::encodeLibrary(*cell, sky130::layers(), cell->name());
    const std::string text(bytes.begin(), bytes.end());
    auto count = [&](const std::string& word) {
        int found = 0;
        for (auto at = text.find(word); at != std::string::npos; at = text.find(word, at + 1)) ++found;
        return found;
    };
    CHECK_EQ(count(std::string("VGND")), 2);
    CHECK_EQ(count(std::string("q1")), 1);
}
