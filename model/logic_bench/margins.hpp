// Margin shortfall of the boost codes visited in LOCKED
#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>

#include "params.hpp"

namespace quillane {

struct Shortfall {
    double value = 0.0;  // best margin of all codes less the least margin of a visited code
    int best = 0;        // code with the best margin
    int worst = 0;       // visited code with the least margin
};

inline Shortfall margin_shortfall(const std::array<double, boost_codes>& margins,
                                  const std::array<std::uint64_t, boost_codes>& held) {
    Shortfall result;
    result.worst = -1;
    for (int code = 0; code < boost_codes; ++code) {
        if (margins[code] > margins[result.best]) result.best = code;
        if (held[code] && (result.worst < 0 || margins[code] < margins[result.worst])) result.worst = code;
    }
    if (result.worst < 0) throw std::runtime_error("no boost code was visited");
    result.value = margins[result.best] - margins[result.worst];
    return result;
}

}  // namespace quillane
