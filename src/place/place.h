// Transistor placement
#pragma once

#include <functional>
#include <memory>
#include <optional>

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

// A placement routed by a probe: its sites, and the extra sites beyond the devices' own extent
struct Probe {
  int sites = 0;
  int option = 0;
};

// Outcome of the placement loop: the placement to route in full and the attempt that proposed it
struct LoopResult {
  std::vector<Finger> fingers;
  int slots = 0;
  int attempt = 0;  // 0 where no probe routed and the first placement is given
  int probed = 0;
};

// Probe placements best first, each returning the sites it routed in or nothing, and keep the one
// routed in the fewest sites. Every placement tried is excluded with its twins before the next. A
// later placement is proposed only while the cell's cap keeps the reserve for routing after it.
LoopResult placementLoop(CellContext &cell, Placer &placer, int attempts, double reserve,
                         const std::function<std::optional<Probe>(int attempt)> &probe);

} // namespace drape
