// Transistor placement
#pragma once

#include <memory>

#include "cell.h"

namespace drape {

// Fold devices into fingers, then propose placements one after another, best first
class Placer {
public:
  explicit Placer(CellContext &cell);
  ~Placer();

  // Place every finger by the next best placement not yet tried; false when no later one is found
  bool next();

  // Record the current placement as tried, with its mirror and dual-rail twins
  void exclude();

  // Twins of a placement given as (slot, flipped) per finger, itself first
  std::vector<std::vector<std::pair<int, bool>>> twins(const std::vector<std::pair<int, bool>> &placement) const;

private:
  struct Model;
  CellContext &cell_;
  std::unique_ptr<Model> model_;
};

} // namespace drape
