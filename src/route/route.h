// Cell routing
#pragma once

#include "cell.h"

namespace drape {

struct RouteError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Pin {
  std::string net;
  Rect rect;
};

struct Routed {
  int sites = 0;
  int64_t width = 0;
  std::vector<Shape> shapes;  // device shapes and wiring
  std::vector<Pin> pins;      // signal pins; rails are drawn later
  std::map<std::string, int> usage;  // element counts by kind
};

// Place device shapes, then route every net on the grid as one CP-SAT model
Routed routeCell(CellContext &cell);

} // namespace drape
