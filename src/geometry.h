// Rectangles in nanometres
#pragma once

#include <algorithm>
#include <cstdint>
#include <string>
#include <vector>

namespace drape {

struct Rect {
  int64_t x0 = 0, y0 = 0, x1 = 0, y1 = 0;

  int64_t width() const { return x1 - x0; }
  int64_t height() const { return y1 - y0; }
  int64_t area() const { return width() * height(); }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Rect grown(int64_t by) const { return {x0 - by, y0 - by, x1 + by, y1 + by}; }
  bool contains(const Rect &other) const {
    return other.x0 >= x0 && other.y0 >= y0 && other.x1 <= x1 && other.y1 <= y1;
  }
  bool operator==(const Rect &other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
  }
};

// Halves of a length on the grid. A length of an odd number of steps keeps its size and puts
// the extra step above or right of the centre, so that every edge stays on the grid.
inline int64_t lowerHalf(int64_t length, int64_t grid) { return length / grid / 2 * grid; }
inline int64_t upperHalf(int64_t length, int64_t grid) { return length - lowerHalf(length, grid); }

inline Rect centred(int64_t x, int64_t y, int64_t width, int64_t height, int64_t grid) {
  int64_t left = x - lowerHalf(width, grid), bottom = y - lowerHalf(height, grid);
  return {left, bottom, left + width, bottom + height};
}

inline Rect spanning(const Rect &a, const Rect &b) {
  return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// Overlap or shared edge of positive length
inline bool touches(const Rect &a, const Rect &b) {
  int64_t dx = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
  int64_t dy = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
  return dx >= 0 && dy >= 0 && (dx > 0 || dy > 0);
}

inline bool overlaps(const Rect &a, const Rect &b) {
  return std::min(a.x1, b.x1) > std::max(a.x0, b.x0) && std::min(a.y1, b.y1) > std::max(a.y0, b.y0);
}

// Euclidean gap squared; zero when the two touch or overlap
inline int64_t gapSquared(const Rect &a, const Rect &b) {
  int64_t dx = std::max<int64_t>(0, std::max(a.x0, b.x0) - std::min(a.x1, b.x1));
  int64_t dy = std::max<int64_t>(0, std::max(a.y0, b.y0) - std::min(a.y1, b.y1));
  return dx * dx + dy * dy;
}

inline int64_t ceilTo(int64_t value, int64_t step) {
  return ((value + step - 1) / step) * step;
}

// Area of the union of the rectangles
int64_t unionArea(const std::vector<Rect> &rects);

// True when the union of the rectangles keeps space between facing outsides and width across facing
// insides, measured as the kit's deck measures them, corner to corner included
bool unionIsClean(const std::vector<Rect> &rects, int64_t space, int64_t width);

} // namespace drape
