#pragma once

#include <string>
#include <vector>

#include "geometry/cell.h"
#include "magic/mag_writer.h"

namespace fostr::sky130 {

const LayerTable& layers();
const magic::TypeTable& magicTypes();

struct Rule {
    const char* name;
    Coord value;  // nm
    const char* meaning;
};

// periphery rules the generators use, values as in the kit's Magic and KLayout decks
namespace rule {
constexpr Rule kDiffWidth{"difftap.1", 150, "diffusion width"};
constexpr Rule kDiffSpacing{"difftap.3", 270, "diffusion to diffusion spacing"};
constexpr Rule kNwellEnclosePdiff{"difftap.8", 180, "n-well enclosure of p-diffusion"};
constexpr Rule kNdiffToNwell{"difftap.9", 340, "n-diffusion to n-well spacing"};
constexpr Rule kNwellWidth{"nwell.1", 840, "n-well width"};
constexpr Rule kPolyWidth{"poly.1a", 150, "poly width"};
constexpr Rule kPolySpacing{"poly.2", 210, "poly to poly spacing"};
constexpr Rule kPolyToDiff{"poly.4", 75, "field poly to diffusion spacing"};
constexpr Rule kDiffOverhang{"poly.7", 250, "diffusion extension past a gate"};
constexpr Rule kPolyEndcap{"poly.8", 130, "poly extension past diffusion"};
constexpr Rule kLiconSize{"licon.1", 170, "licon width and length"};
constexpr Rule kLiconSpacing{"licon.2", 170, "licon to licon spacing"};
constexpr Rule kDiffEncloseLicon{"licon.5a", 40, "diffusion enclosure of licon"};
constexpr Rule kDiffEncloseLiconOneWay{"licon.5c", 60, "diffusion enclosure of licon on two opposite sides"};
constexpr Rule kPolyEncloseLicon{"licon.8", 50, "poly enclosure of licon"};
constexpr Rule kPolyEncloseLiconOneWay{"licon.8a", 80, "poly enclosure of licon on two opposite sides"};
constexpr Rule kPolyLiconToPdiff{"licon.9 + psdm.5a", 235, "poly licon to p-diffusion spacing"};
constexpr Rule kDiffLiconToGate{"licon.11", 55, "diffusion licon to gate spacing"};
constexpr Rule kPolyLiconToDiff{"licon.14", 190, "poly licon to diffusion spacing"};
constexpr Rule kNpcEncloseLicon{"licon.15", 100, "npc enclosure of poly licon"};
constexpr Rule kLiconToNpc{"licon.13", 90, "diffusion licon to npc spacing"};
constexpr Rule kNpcWidth{"npc.1", 270, "npc width"};
constexpr Rule kNpcSpacing{"npc.2", 270, "npc spacing"};
constexpr Rule kImplantWidth{"nsdm.2", 380, "nsdm and psdm width"};
constexpr Rule kImplantSpacing{"nsdm.1", 380, "nsdm and psdm spacing"};
constexpr Rule kImplantEncloseDiff{"nsd.5a", 125, "implant enclosure of diffusion"};
constexpr Rule kLiWidth{"li.1", 170, "li1 width"};
constexpr Rule kLiSpacing{"li.3", 170, "li1 spacing"};
constexpr Rule kLiEncloseLicon{"li.5", 80, "li1 enclosure of licon on two opposite sides"};
constexpr Rule kLiArea{"li.6", 56100, "li1 area, nm2"};
constexpr Rule kMconSize{"ct.1", 170, "mcon width and length"};
constexpr Rule kMconSpacing{"ct.2", 190, "mcon spacing"};
constexpr Rule kMet1Width{"m1.1", 140, "met1 width"};
constexpr Rule kMet1Spacing{"m1.2", 140, "met1 spacing"};
constexpr Rule kMet1EncloseMcon{"m1.4", 30, "met1 enclosure of mcon"};
constexpr Rule kMet1EncloseMconOneWay{"m1.5", 60, "met1 enclosure of mcon on two opposite sides"};
constexpr Rule kMet1Area{"m1.6", 83000, "met1 area, nm2"};
}  // namespace rule

std::vector<Rule> allRules();

// sky130_fd_sc_hd row template
constexpr Coord kSiteWidth = 460;
constexpr Coord kRowHeight = 2720;
constexpr Coord kRailLiHalf = 85;
constexpr Coord kRailMet1Half = 240;
constexpr Coord kTrackPitchX = 460;
constexpr Coord kTrackOffsetX = 230;
constexpr Coord kTrackPitchY = 340;
constexpr Coord kTrackOffsetY = 170;
constexpr Coord kNwellBottom = 1305;
constexpr Coord kNsdmTop = 1015;
constexpr Coord kPsdmBottom = 1355;
constexpr Coord kHvtpBottom = 1250;

}  // namespace fostr::sky130
