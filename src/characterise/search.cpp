#include "characterise/search.h"

#include <cstdio>

namespace fostr::characterise {

namespace {

std::string ns(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", value);
    return text;
}

}  // namespace

SearchResult searchBoundary(const std::function<bool(double)>& passes, Bracket start, const SearchSetting& setting,
                            const std::string& where) {
    if (!(start.high > start.low)) throw SearchError(where + ": the starting bracket is empty");
    if (!(setting.resolution > 0) || setting.probes < 2) throw SearchError(where + ": no room to search");

    SearchResult result;
    auto probe = [&](double offset) {
        if (result.probes >= setting.probes)
            throw SearchError(where + ": no boundary within " + std::to_string(setting.probes) +
                              " probes, last bracket " + ns(start.low) + " to " + ns(start.high));
        ++result.probes;
        return passes(offset);
    };

    // the high end must pass
    bool lowKnownToFail = false;
    while (!probe(start.high)) {
        double width = start.high - start.low;
        start.low = start.high;
        start.high += 2 * width;
        lowKnownToFail = true;
    }

    // and the low end must fail
    if (!lowKnownToFail) {
        while (probe(start.low)) {
            double width = start.high - start.low;
            start.high = start.low;
            start.low -= 2 * width;
        }
    }

    while (start.high - start.low > setting.resolution) {
        double middle = (start.low + start.high) / 2;
        (probe(middle) ? start.high : start.low) = middle;
    }
    result.value = start.high;
    return result;
}

}  // namespace fostr::characterise
