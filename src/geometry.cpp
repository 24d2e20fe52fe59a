// Rectangle union checks
#include "geometry.h"

namespace drape {

bool unionIsClean(const std::vector<Rect> &rects, int64_t space, int64_t grid) {
  if (rects.empty())
    return true;
  Rect box = rects.front();
  for (const auto &rect : rects)
    box = spanning(box, rect);
  int64_t columns = box.width() / grid, rows = box.height() / grid;
  std::vector<char> filled(size_t(columns * rows), 0);

  // raster the union on the rule grid
  for (const auto &rect : rects)
    for (int64_t row = (rect.y0 - box.y0) / grid; row < (rect.y1 - box.y0) / grid; ++row)
      for (int64_t column = (rect.x0 - box.x0) / grid; column < (rect.x1 - box.x0) / grid; ++column)
        filled[size_t(row * columns + column)] = 1;

  // look for short empty runs closed on both sides, across and along
  int64_t shortest = space / grid;
  auto scan = [&](int64_t lines, int64_t length, auto at) {
    for (int64_t line = 0; line < lines; ++line) {
      int64_t lastFilled = -1;
      for (int64_t step = 0; step < length; ++step) {
        if (!at(line, step))
          continue;
        if (lastFilled >= 0 && step - lastFilled - 1 > 0 && step - lastFilled - 1 < shortest)
          return false;
        lastFilled = step;
      }
    }
    return true;
  };
  bool across = scan(rows, columns, [&](int64_t row, int64_t column) { return filled[size_t(row * columns + column)]; });
  bool along = scan(columns, rows, [&](int64_t column, int64_t row) { return filled[size_t(row * columns + column)]; });
  return across && along;
}

} // namespace drape
