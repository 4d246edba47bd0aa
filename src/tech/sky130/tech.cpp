#include "tech/sky130/tech.h"

namespace fostr::sky130 {

const LayerTable& layers() {
    static const LayerTable table = [] {
        LayerTable t;
        t.add({"nwell", 64, 20, "nwell", 16, 5});
        t.add({"pwell", 64, 44, "pwell", 16, 59, 64, 122});
        t.add({"diff", 65, 20, ""});
        t.add({"tap", 65, 44, ""});
        t.add({"poly", 66, 20, "poly"});
        t.add({"licon1", 66, 44, ""});
        t.add({"li1", 67, 20, "locali", 16, 5});
        t.add({"mcon", 67, 44, ""});
        t.add({"met1", 68, 20, "metal1", 16, 5});
        t.add({"nsdm", 93, 44, ""});
        t.add({"psdm", 94, 20, ""});
        t.add({"npc", 95, 20, ""});
        t.add({"hvtp", 78, 44, ""});
        t.add({"lvtn", 125, 44, ""});
        t.add({"areaid_sc", 81, 4, ""});
        t.add({"boundary", 235, 4, ""});
        return t;
    }();
    return table;
}

const magic::TypeTable& magicTypes() {
    static const magic::TypeTable table = [] {
        magic::TypeTable t;
        t.add("nwell", {"well"}, 1);
        t.add("pwell", {"well"}, 1);
        t.add("ndiff", {"active"}, 1);
        t.add("pdiff", {"active"}, 1);
        t.add("poly", {"active"}, 1);
        t.add("nmos", {"active"}, 2);
        t.add("pmos", {"active"}, 2);
        t.add("pmoshvt", {"active"}, 2);
        t.add("nmoslvt", {"active"}, 2);
        t.add("ndiffc", {"active", "locali"}, 3);
        t.add("pdiffc", {"active", "locali"}, 3);
        t.add("polycont", {"active", "locali"}, 3);
        t.add("locali", {"locali"}, 1);
        t.add("viali", {"locali", "metal1"}, 3);
        t.add("metal1", {"metal1"}, 1);
        return t;
    }();
    return table;
}

std::vector<Rule> allRules() {
    using namespace rule;
    return {kDiffWidth,        kDiffSpacing,      kNwellEnclosePdiff,     kNdiffToNwell,      kNwellWidth,
            kPolyWidth,        kPolySpacing,      kPolyToDiff,            kDiffOverhang,      kPolyEndcap,
            kLiconSize,        kLiconSpacing,     kDiffEncloseLicon,      kDiffEncloseLiconOneWay,
            kPolyEncloseLicon, kPolyEncloseLiconOneWay, kPolyLiconToPdiff, kDiffLiconToGate,   kPolyLiconToDiff,
            kNpcEncloseLicon,  kLiconToNpc,       kNpcWidth,              kNpcSpacing,        kImplantWidth,
            kImplantSpacing,   kImplantEncloseDiff, kLiWidth,             kLiSpacing,         kLiEncloseLicon,
            kLiArea,           kMconSize,         kMconSpacing,           kMet1Width,         kMet1Spacing,
            kMet1EncloseMcon,  kMet1EncloseMconOneWay, kMet1Area};
}

}  // namespace fostr::sky130
