// Pin access on the block's Metal2 grid
#pragma once

#include <string>
#include <vector>

#include "draw/draw.h"

namespace drape {

struct PinAccess {
  std::string net;
  std::vector<int64_t> landings;  // x of each Via1 that lands on the pin and keeps M1_b from other nets
};

// Landings of every signal pin at x = offset + k * pitch, on the pin's track, with the Via1's
// Metal1 enclosure (V1_c across the bar, V1_c1 along it) inside the net's own Metal1
std::vector<PinAccess> pinAccess(const Drawn &drawn, const Rules &rules, int64_t pitch, int64_t offset);

// Throw DrawError unless every signal pin has at least two landings
void requireAccess(const Drawn &drawn, const Rules &rules, int64_t pitch, int64_t offset);

} // namespace drape
