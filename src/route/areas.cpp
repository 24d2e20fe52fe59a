// Metal1 runs under the minimum area
#include "route/graph.h"

#include <algorithm>

namespace drape::grid {

namespace {

std::vector<Rect> metal1(const Element &element) {
  std::vector<Rect> rects;
  for (const auto &shape : element.shapes)
    if (shape.lay == Lay::Metal1)
      rects.push_back(shape.rect);
  return rects;
}

// Area of the shapes above and below a horizontal band
int64_t outsideBand(const std::vector<Rect> &rects, int64_t low, int64_t high) {
  std::vector<Rect> outside;
  for (const auto &rect : rects) {
    if (rect.y0 < low)
      outside.push_back({rect.x0, rect.y0, rect.x1, std::min(rect.y1, low)});
    if (rect.y1 > high)
      outside.push_back({rect.x0, std::max(rect.y0, high), rect.x1, rect.y1});
  }
  return unionArea(outside);
}

// What a node's neighbours on other layers and tracks can add to the run it is in
struct NodeArea {
  std::vector<std::pair<int, int64_t>> attachments;  // element, area outside the track band
  int64_t fixed = 0;       // area that a fixed shape it touches adds whenever the node is used
  bool fixedLarge = false;  // it touches a fixed shape that meets the minimum area alone
};

} // namespace

void findShortRuns(const Rules &rules, Grid &grid) {
  const auto &elements = grid.elements;
  int64_t least = rules.area("M1_d");
  grid.shortRuns.clear();

  // horizontal Metal1 edges by their left node, and every Metal1 node's attachments
  int top = 0;
  for (const auto &[key, node] : grid.nodeAt)
    if (std::get<0>(key) == int(Lay::Metal1))
      top = std::max(top, std::get<2>(key));
  std::map<int, int> rightEdge, leftEdge;  // node -> horizontal edge on that side
  std::map<int, NodeArea> areas;
  auto attach = [&](int node, int element, bool fixed) {
    const Element &own = elements[size_t(node)];
    std::vector<Rect> rects = metal1(elements[size_t(element)]);
    if (rects.empty() || own.shapes.empty())
      return;
    Rect band = own.shapes.front().rect;
    bool meets = std::any_of(rects.begin(), rects.end(), [&](const Rect &rect) { return touches(rect, band); });
    if (!meets)
      return;
    bool large = unionArea(rects) >= least;
    int64_t added = large ? least : outsideBand(rects, band.y0, band.y1);
    NodeArea &area = areas[node];
    if (fixed) {
      area.fixedLarge = area.fixedLarge || large;
      area.fixed += added;
    } else {
      area.attachments.push_back({element, added});
    }
  };
  for (size_t e = 0; e < elements.size(); ++e) {
    const Element &element = elements[e];
    if (!grid.live[e] || element.from < 0)
      continue;
    for (int end : {element.from, element.to}) {
      const Element &node = elements[size_t(end)];
      if (node.kind != Kind::Node || node.layer != Lay::Metal1)
        continue;
      const Element &other = elements[size_t(end == element.from ? element.to : element.from)];
      if (element.kind == Kind::Edge && element.layer == Lay::Metal1 && other.track == node.track) {
        (end == element.from ? rightEdge : leftEdge)[end] = int(e);
        continue;
      }
      attach(end, int(e), false);
    }
  }
  for (const auto &relation : grid.relations) {
    if (relation.type != Relation::Touch)
      continue;
    for (auto [node, other] : {std::pair{relation.a, relation.b}, std::pair{relation.b, relation.a}}) {
      const Element &candidate = elements[size_t(node)];
      if (candidate.kind != Kind::Node || candidate.layer != Lay::Metal1 || !grid.live[size_t(node)])
        continue;
      const Element &neighbour = elements[size_t(other)];
      if (neighbour.kind == Kind::Fixed)
        attach(node, other, true);
      else if (neighbour.kind == Kind::Pin && grid.live[size_t(other)])
        attach(node, other, false);
    }
  }

  // attachments of one node can overlap, so each gives up the overlap of them all
  for (auto &[node, area] : areas) {
    if (area.attachments.size() < 2)
      continue;
    std::vector<Rect> all;
    int64_t sum = 0;
    const Rect band = elements[size_t(node)].shapes.front().rect;
    for (auto &[element, added] : area.attachments) {
      if (added >= least)
        continue;
      sum += added;
      for (const auto &rect : metal1(elements[size_t(element)]))
        all.push_back(rect);
    }
    int64_t overlap = std::max<int64_t>(0, sum - outsideBand(all, band.y0, band.y1));
    for (auto &[element, added] : area.attachments)
      if (added < least)
        added = std::max<int64_t>(0, added - overlap);
  }

  // runs of each track between the rails, from every node, until they meet the area alone
  for (int track = 1; track < top; ++track)
    for (int column = 0; column < grid.columns; ++column) {
      int first = grid.find(Lay::Metal1, column, track);
      if (first < 0 || !grid.live[size_t(first)])
        continue;
      std::vector<int> nodes{first};
      std::vector<int> edges;
      std::vector<Rect> shapes = metal1(elements[size_t(first)]);
      int64_t fixed = areas[first].fixed;
      bool large = areas[first].fixedLarge;
      int left = leftEdge.count(first) ? leftEdge.at(first) : -1;
      for (int node = first; !large && rightEdge.count(node);) {
        int edge = rightEdge.at(node);
        node = elements[size_t(edge)].to;
        edges.push_back(edge);
        nodes.push_back(node);
        for (const auto *element : {&elements[size_t(edge)], &elements[size_t(node)]})
          for (const auto &rect : metal1(*element))
            shapes.push_back(rect);
        fixed += areas[node].fixed;
        large = large || areas[node].fixedLarge;
        int64_t base = unionArea(shapes) + fixed;
        if (large || base >= least)
          break;

        ShortRun run;
        run.edges = edges;
        run.left = left;
        run.right = rightEdge.count(node) ? rightEdge.at(node) : -1;
        run.need = least - base;
        for (int member : nodes)
          for (auto [element, added] : areas[member].attachments)
            if (added > 0)
              run.attachments.push_back({element, std::min(added, run.need)});
        grid.shortRuns.push_back(run);
      }
    }
}

} // namespace drape::grid
