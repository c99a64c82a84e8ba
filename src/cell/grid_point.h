#pragma once

#include <utility>

namespace orvts::cell {

// one index point of a table: input slew (ns) and output load (pF)
using GridPoint = std::pair<double, double>;

}
