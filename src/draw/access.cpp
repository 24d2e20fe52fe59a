// Pin access on the block's Metal2 grid
#include "draw/access.h"

#include <algorithm>
#include <map>

namespace drape {

namespace {

bool isSupply(const std::string &net) {
  return net == "VDD" || net == "VSS";
}

// True when every grid square of the pad lies under some shape
bool covered(const Rect &pad, const std::vector<Rect> &shapes, int64_t grid) {
  for (int64_t y = pad.y0; y < pad.y1; y += grid)
    for (int64_t x = pad.x0; x < pad.x1; x += grid) {
      Rect square{x, y, x + grid, y + grid};
      bool under = std::any_of(shapes.begin(), shapes.end(), [&](const Rect &shape) { return shape.contains(square); });
      if (!under)
        return false;
    }
  return true;
}

} // namespace

std::vector<PinAccess> pinAccess(const Drawn &drawn, const Rules &rules, int64_t pitch, int64_t offset) {
  if (pitch <= 0)
    throw DrawError("pin access needs a positive Metal2 pitch");
  int64_t along = rules.length("V1_a") + 2 * rules.length("V1_c1");
  int64_t across = rules.length("V1_a") + 2 * rules.length("V1_c");
  int64_t space = rules.length("M1_b");
  int64_t grid = rules.grid();

  std::map<std::string, std::vector<Rect>> metal;
  for (const auto &shape : drawn.shapes)
    if (shape.lay == Lay::Metal1)
      metal[shape.net].push_back(shape.rect);

  std::vector<PinAccess> result;
  for (const auto &pin : drawn.pins) {
    if (isSupply(pin.net))
      continue;
    if (pin.rect.empty())
      throw DrawError("pin " + pin.net + " has no shape");
    PinAccess access{pin.net, {}};
    int64_t middle = pin.rect.y0 + lowerHalf(pin.rect.height(), grid);
    for (int64_t x = offset; x <= drawn.width; x += pitch) {
      Rect pad = centred(x, middle, along, across, grid);
      if (pad.x0 < space || pad.x1 > drawn.width - space || !pin.rect.contains(Rect{x, middle, x, middle}))
        continue;
      if (!covered(pad, metal[pin.net], grid))
        continue;
      bool clear = true;
      for (const auto &[net, rects] : metal) {
        if (net == pin.net)
          continue;
        for (const auto &rect : rects)
          clear = clear && gapSquared(pad, rect) >= space * space;
      }
      if (clear)
        access.landings.push_back(x);
    }
    result.push_back(access);
  }
  return result;
}

void requireAccess(const Drawn &drawn, const Rules &rules, int64_t pitch, int64_t offset) {
  std::vector<PinAccess> found = pinAccess(drawn, rules, pitch, offset);
  for (const auto &port : drawn.ports) {
    if (isSupply(port))
      continue;
    size_t landings = 0;
    for (const auto &access : found)
      if (access.net == port)
        landings += access.landings.size();
    if (landings < 2)
      throw DrawError("pin " + port + " has " + std::to_string(landings) +
                      " Via1 landings on the Metal2 grid, fewer than two");
  }
}

} // namespace drape
