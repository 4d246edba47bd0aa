#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.h"
#include "tech/sky130/tech.h"

using namespace fostr;

namespace {

struct KitLayer {
    std::string name;
    int layer;
    int datatype;
};

// "met1 68/20", so that a failure names the layer
std::string numbers(const std::string& what, int layer, int datatype) {
    return what + " " + std::to_string(layer) + "/" + std::to_string(datatype);
}

}  // namespace

TEST(drawing_layers_match_kit_numbers) {
    const std::vector<KitLayer> kit = {
        {"nwell", 64, 20}, {"pwell", 64, 44}, {"diff", 65, 20},      {"tap", 65, 44},
        {"poly", 66, 20},  {"licon1", 66, 44}, {"li1", 67, 20},      {"mcon", 67, 44},
        {"met1", 68, 20},  {"nsdm", 93, 44},  {"psdm", 94, 20},      {"npc", 95, 20},
        {"hvtp", 78, 44},  {"lvtn", 125, 44},  {"areaid_sc", 81, 4}, {"boundary", 235, 4}};
    for (const KitLayer& expected : kit) {
        const LayerInfo& info = sky130::layers().at(expected.name);
        CHECK_EQ(numbers(info.name, info.gdsLayer, info.gdsDatatype),
                 numbers(expected.name, expected.layer, expected.datatype));
    }
    CHECK_EQ(sky130::layers().names().size(), kit.size());
}

TEST(pin_and_label_layers_match_kit_numbers) {
    // pin layer/datatype, then label layer/texttype
    struct KitPin {
        std::string name;
        int pinLayer, pinDatatype, labelLayer, labelDatatype;
    };
    const std::vector<KitPin> kit = {
        {"li1", 67, 16, 67, 5}, {"met1", 68, 16, 68, 5}, {"nwell", 64, 16, 64, 5}, {"pwell", 122, 16, 64, 59}};
    for (const KitPin& expected : kit) {
        const LayerInfo& info = sky130::layers().at(expected.name);
        int pinLayer = info.pinLayer >= 0 ? info.pinLayer : info.gdsLayer;
        int labelLayer = info.labelLayer >= 0 ? info.labelLayer : info.gdsLayer;
        CHECK_EQ(numbers(expected.name + " pin", pinLayer, info.pinDatatype),
                 numbers(expected.name + " pin", expected.pinLayer, expected.pinDatatype));
        CHECK_EQ(numbers(expected.name + " label", labelLayer, info.labelDatatype),
                 numbers(expected.name + " label", expected.labelLayer, expected.labelDatatype));
    }

    // layers that carry no pins say so
    for (const char* name : {"diff", "poly", "licon1", "mcon"}) CHECK_EQ(sky130::layers().at(name).pinDatatype, -1);
}

TEST(unknown_layer_throws_out_of_range) {
    CHECK_THROWS(std::out_of_range, sky130::layers().at("met9"), "met9");
    CHECK_THROWS(std::out_of_range, sky130::layers().at("nokit_layer"), "nokit_layer");
    CHECK_THROWS(std::out_of_range, sky130::magicTypes().at("metal9"), "metal9");
    CHECK(!sky130::layers().has("met9"));
}

TEST(rules_are_unique_and_on_grid) {
    std::vector<sky130::Rule> rules = sky130::allRules();
    CHECK(rules.size() > 30);
    std::set<std::string> names;
    for (const sky130::Rule& rule : rules) {
        if (!names.insert(rule.name).second)
            check::fail(__FILE__, __LINE__, std::string("rule listed twice: ") + rule.name);
        if (rule.value <= 0 || rule.value % 5 != 0)
            check::fail(__FILE__, __LINE__, std::string(rule.name) + " = " + std::to_string(rule.value) +
                                                " is not a positive multiple of 5 nm");
    }
}

// the kit numbers the npc to diffusion licon spacing (0.090) as licon.13. Its licon.4 has no value.
TEST(npc_to_diff_licon_rule_is_licon_13) {
    CHECK_EQ(std::string(sky130::rule::kLiconToNpc.name), "licon.13");
    CHECK_EQ(sky130::rule::kLiconToNpc.value, Coord{90});
}

TEST(row_template_is_unithd) {
    CHECK_EQ(sky130::kSiteWidth, Coord{460});
    CHECK_EQ(sky130::kRowHeight, Coord{2720});
    CHECK_EQ(sky130::kRowHeight % sky130::kTrackPitchY, Coord{0});
}

TEST_MAIN()
