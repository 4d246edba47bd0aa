#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "cells/library.h"
#include "gds/gds_writer.h"
#include "lef/lef_writer.h"
#include "magic/mag_writer.h"
#include "tech/sky130/tech.h"

namespace {

int usage() {
    std::cerr << "usage: fostr-layout [--out DIR] [--size DEVICE.FIGURE=NM ...] [CELL ...]\n"
                 "       fostr-layout --rules\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::filesystem::path out = "build";
    std::vector<std::string> names;
    fostr::cells::SizeOverrides sizes;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--rules") {
            for (const auto& rule : fostr::sky130::allRules()) std::cout << rule.name << '\t' << rule.value << '\n';
            return 0;
        }
        if (argument == "--out") {
            if (++i >= argc) return usage();
            out = argv[i];
        } else if (argument == "--size") {
            if (++i >= argc) return usage();
            const std::string setting = argv[i];
            const auto equals = setting.find('=');
            if (equals == std::string::npos) return usage();
            try {
                std::size_t used = 0;
                const std::string number = setting.substr(equals + 1);
                const long long value = std::stoll(number, &used);
                if (used != number.size()) return usage();
                sizes.emplace_back(setting.substr(0, equals), value);
            } catch (const std::exception&) {
                return usage();
            }
        } else if (!argument.empty() && argument[0] == '-') {
            return usage();
        } else {
            names.push_back(argument);
        }
    }
    if (names.empty()) names = fostr::cells::cellNames();

    try {
        for (const char* folder : {"gds", "mag", "lef"}) std::filesystem::create_directories(out / folder);
        // the double-height site: two unithd rows whose outer rails are VGND
        const fostr::lef::Site doubleSite{"fostr_dbl", "CORE", "Y", fostr::sky130::kSiteWidth,
                                          2 * fostr::sky130::kRowHeight};
        fostr::lef::writeText((out / "lef" / "fostr_sites.lef").string(), fostr::lef::renderLibrary({}, {doubleSite}));
        for (const std::string& name : names) {
            auto cell = fostr::cells::makeCell(name, sizes);
            fostr::gds::writeLibrary((out / "gds" / (name + ".gds")).string(), *cell, fostr::sky130::layers(), name);
            fostr::magic::writeMag((out / "mag" / (name + ".mag")).string(), *cell, fostr::sky130::magicTypes(),
                                   fostr::sky130::layers(), {});
            std::string macro = fostr::lef::renderMacro(*cell, fostr::sky130::layers(), {});
            fostr::lef::writeText((out / "lef" / (name + ".lef")).string(), fostr::lef::renderLibrary({macro}, {}));
            std::cout << "wrote " << name << "\n";
        }
    } catch (const std::exception& error) {
        std::cerr << "fostr-layout: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
