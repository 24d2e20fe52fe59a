// Rectangle union checks
#include "geometry.h"

namespace drape {

namespace {

// Union of rectangles on the coordinates of their own edges, so each cell is either filled or empty
struct Raster {
  std::vector<int64_t> xs, ys;
  std::vector<char> filled;

  explicit Raster(const std::vector<Rect> &rects) {
    for (const auto &rect : rects) {
      xs.insert(xs.end(), {rect.x0, rect.x1});
      ys.insert(ys.end(), {rect.y0, rect.y1});
    }
    for (auto *axis : {&xs, &ys}) {
      std::sort(axis->begin(), axis->end());
      axis->erase(std::unique(axis->begin(), axis->end()), axis->end());
    }
    filled.assign(columns() * rows(), 0);
    for (const auto &rect : rects) {
      size_t left = index(xs, rect.x0), right = index(xs, rect.x1);
      size_t bottom = index(ys, rect.y0), top = index(ys, rect.y1);
      for (size_t row = bottom; row < top; ++row)
        for (size_t column = left; column < right; ++column)
          filled[row * columns() + column] = 1;
    }
  }
  static size_t index(const std::vector<int64_t> &axis, int64_t value) {
    return size_t(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
  }
  size_t columns() const { return xs.size() - 1; }
  size_t rows() const { return ys.size() - 1; }
  bool at(size_t column, size_t row) const { return filled[row * columns() + column]; }
};

} // namespace

bool unionIsClean(const std::vector<Rect> &rects, int64_t space) {
  if (rects.empty())
    return true;
  Raster raster(rects);

  // look for short empty runs closed on both sides, across and along
  auto scan = [&](size_t lines, size_t length, const std::vector<int64_t> &axis, auto at) {
    for (size_t line = 0; line < lines; ++line) {
      int64_t lastFilled = -1;  // end of the last filled run
      for (size_t step = 0; step < length; ++step) {
        if (!at(line, step))
          continue;
        int64_t gap = lastFilled >= 0 ? axis[step] - lastFilled : 0;
        if (gap > 0 && gap < space)
          return false;
        lastFilled = axis[step + 1];
      }
    }
    return true;
  };
  bool across = scan(raster.rows(), raster.columns(), raster.xs,
                     [&](size_t row, size_t column) { return raster.at(column, row); });
  bool along = scan(raster.columns(), raster.rows(), raster.ys,
                    [&](size_t column, size_t row) { return raster.at(column, row); });
  return across && along;
}

} // namespace drape
