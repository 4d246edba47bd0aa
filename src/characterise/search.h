#pragma once

#include <functional>
#include <stdexcept>
#include <string>

namespace fostr::characterise {

class SearchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ns
struct Bracket {
    double low;
    double high;
};

struct SearchSetting {
    double resolution = 0.001;  // ns
    int probes = 24;            // most probes one search may run
};

struct SearchResult {
    double value = 0;  // ns, the least offset found to pass
    int probes = 0;
};

// The least offset at which passes() holds, for a predicate that fails below a boundary and holds above it.
// Both ends of the starting bracket are probed first; an end on the wrong side moves out by twice the bracket's
// width, and the search fails when the boundary is not found within the setting's count of probes.
SearchResult searchBoundary(const std::function<bool(double)>& passes, Bracket start, const SearchSetting& setting,
                            const std::string& where);

}  // namespace fostr::characterise
