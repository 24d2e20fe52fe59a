// Cell routing
#pragma once

#include "cell.h"

namespace drape {

struct RouteError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Negotiation found no routing for this placement, which proves nothing about it
struct UnroutedError : RouteError {
  using RouteError::RouteError;
};

struct Pin {
  std::string net;
  Rect rect;
};

struct Routed {
  int sites = 0;
  int option = 0;  // extra sites beyond the devices' own extent
  int64_t width = 0;
  std::vector<Shape> shapes;  // device shapes and wiring
  std::vector<Pin> pins;      // signal pins; rails are drawn later
  std::map<std::string, int> usage;  // element counts by kind
};

// Place device shapes, then route every net on the grid: negotiation first, then one CP-SAT
// model started from its routing. A probe stops with UnroutedError where negotiation fails.
// The last stage of the loop also offers vertical Metal2 strips on the block's Metal2 grid.
Routed routeCell(CellContext &cell, int attempt, bool probe, bool metal2 = false);

// GatPoly grid nodes left to a finger's gate after the rule relations, for tests of the routing graph
int gateExits(CellContext &cell, int finger);

} // namespace drape
