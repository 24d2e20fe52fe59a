// Cell drawing
#pragma once

#include "cell.h"
#include "route/route.h"

namespace drape {

struct DrawError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Drawn {
  std::string cell;
  int sites = 0;
  std::string lefClass = "CORE";  // CORE, CORE WELLTAP for the tap, CORE SPACER for fillers
  int64_t width = 0, height = 0;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<Pin> pins;  // signal pins and rails
  std::vector<std::string> ports;  // in the schematic's order
  std::map<std::string, std::string> directions;  // port -> INPUT or OUTPUT
};

// Add rails, ties, wells, implants and outline; check minimum areas
Drawn drawCell(CellContext &cell, const Routed &routed);

} // namespace drape
