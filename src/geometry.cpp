// Rectangle union checks
#include "geometry.h"

#include <functional>
#include <stdexcept>

namespace drape {

namespace {

// Union of rectangles on the coordinates of their own edges, so each cell is either filled or empty
struct Raster {
  std::vector<int64_t> xs, ys;
  std::vector<char> filled;

  explicit Raster(const std::vector<Rect> &rects) {
    for (const auto &rect : rects) {
      if (rect.empty())
        throw std::invalid_argument("a rectangle without area: (" + std::to_string(rect.x0) + ", " +
                                    std::to_string(rect.y0) + ", " + std::to_string(rect.x1) + ", " +
                                    std::to_string(rect.y1) + ")");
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

int64_t unionArea(const std::vector<Rect> &rects) {
  if (rects.empty())
    return 0;
  Raster raster(rects);
  int64_t area = 0;
  for (size_t row = 0; row < raster.rows(); ++row)
    for (size_t column = 0; column < raster.columns(); ++column)
      if (raster.at(column, row))
        area += (raster.xs[column + 1] - raster.xs[column]) * (raster.ys[row + 1] - raster.ys[row]);
  return area;
}

namespace {

// Boundary of a union on its own edges, each maximal piece with the side its outside lies on
struct Boundary {
  int64_t at, from, to;
  int outward;  // +1 where the outside lies at larger coordinates, -1 where at smaller
};

// Boundary pieces on the lines of one axis, each a run of cells whose fill changes across the line
std::vector<Boundary> boundaries(size_t lines, size_t cells, const std::vector<int64_t> &at,
                                 const std::vector<int64_t> &along, const std::function<bool(size_t, size_t)> &filled) {
  std::vector<Boundary> found;
  for (size_t line = 0; line <= lines; ++line) {
    int open = 0;
    for (size_t cell = 0; cell < cells; ++cell) {
      bool before = line > 0 && filled(line - 1, cell), after = line < lines && filled(line, cell);
      int outward = before == after ? 0 : before ? 1 : -1;
      if (outward == open && outward != 0 && !found.empty() && found.back().to == along[cell]) {
        found.back().to = along[cell + 1];
        continue;
      }
      if (outward != 0)
        found.push_back({at[line], along[cell], along[cell + 1], outward});
      open = outward;
    }
  }
  return found;
}

// Facing pieces of one axis: outsides facing each other must keep space, insides width. Pieces on
// one line whose ends meet are two insides touching at a corner.
bool facingClean(const std::vector<Boundary> &pieces, int64_t space, int64_t width) {
  for (const auto &high : pieces) {
    if (high.outward != 1)
      continue;
    for (const auto &low : pieces) {
      if (low.outward != -1)
        continue;
      int64_t gap = std::max<int64_t>(0, std::max(high.from, low.from) - std::min(high.to, low.to));
      int64_t across = low.at - high.at;
      int64_t limit = 0;
      if (across > 0)
        limit = space;  // outside between them
      else if (across < 0)
        limit = width;  // inside between them
      else if (gap == 0)
        return false;
      if (across * across + gap * gap < limit * limit)
        return false;
    }
  }
  return true;
}

} // namespace

bool unionIsClean(const std::vector<Rect> &rects, int64_t space, int64_t width) {
  if (rects.empty())
    return true;
  Raster raster(rects);
  auto byColumn = [&](size_t column, size_t row) { return raster.at(column, row); };
  auto byRow = [&](size_t row, size_t column) { return raster.at(column, row); };
  std::vector<Boundary> vertical = boundaries(raster.columns(), raster.rows(), raster.xs, raster.ys, byColumn);
  std::vector<Boundary> horizontal = boundaries(raster.rows(), raster.columns(), raster.ys, raster.xs, byRow);
  return facingClean(vertical, space, width) && facingClean(horizontal, space, width);
}

} // namespace drape
