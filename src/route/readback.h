// Routing read back as shapes
#pragma once

#include "route/graph.h"
#include "route/route.h"

namespace drape::grid {

// Shapes of the elements that carry a net, less wiring that reaches no terminal and less the rails
Routed readBack(const Grid &grid, const std::vector<int> &chosen, int option, int64_t railWidth);

} // namespace drape::grid
