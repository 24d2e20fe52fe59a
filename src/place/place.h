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

// Nets that cross an inner diffusion column of a placement, their terminals lying on both sides of it
struct Boundary {
  int column = 0;
  std::vector<std::string> nets;
};

// Metal1 lanes that a diffusion column leaves to nets along the cell: the tracks from the NMOS row's
// gate-contact track to the PMOS row's, since the diffusion contacts take the tracks beyond them
int boundaryLanes(const CellContext &cell);

// Every inner diffusion column of the current placement with the nets that cross it, left to right
std::vector<Boundary> crossings(const CellContext &cell);

// The column that the most nets cross, the leftmost of equals; column -1 where no net crosses one
Boundary busiestBoundary(const CellContext &cell);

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
  std::vector<std::pair<std::vector<Finger>, int>> tried;  // fingers and slots of each placement probed
};

// Probe placements best first, each returning the sites it routed in or nothing, and keep the one
// routed in the fewest sites. Every placement tried is excluded with its twins before the next. A
// later placement is proposed only while the cell's cap keeps the reserve for routing after it.
LoopResult placementLoop(CellContext &cell, Placer &placer, int attempts, double reserve,
                         const std::function<std::optional<Probe>(int attempt)> &probe);

} // namespace drape
