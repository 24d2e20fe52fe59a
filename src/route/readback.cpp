// Routing read back as shapes
#include "route/readback.h"

#include <algorithm>
#include <functional>

namespace drape::grid {

Routed readBack(const Grid &grid, const std::vector<int> &chosen, int option, int64_t railWidth) {
  const auto &elements = grid.elements;

  // drop wiring that reaches no terminal, since the flow only asks terminals to connect
  std::vector<int> group(elements.size());
  for (size_t e = 0; e < group.size(); ++e)
    group[e] = int(e);
  std::function<int(int)> root = [&](int e) { return group[e] == e ? e : group[e] = root(group[e]); };
  auto join = [&](int a, int b) {
    if (chosen[a] >= 0 && chosen[a] == chosen[b])
      group[root(a)] = root(b);
  };
  for (size_t e = 0; e < elements.size(); ++e)
    if (elements[e].from >= 0 && chosen[e] >= 0) {
      join(int(e), elements[e].from);
      join(int(e), elements[e].to);
    }
  for (const auto &relation : grid.relations)
    if (relation.type == Relation::Touch)
      join(relation.a, relation.b);
  std::set<int> anchored;
  for (size_t e = 0; e < elements.size(); ++e)
    if (chosen[e] >= 0 && (elements[e].kind == Kind::Fixed || elements[e].kind == Kind::Pin))
      anchored.insert(root(int(e)));

  // shapes of every element used, counted by kind
  Routed routed;
  routed.sites = grid.baseSites + option;
  routed.option = option;
  routed.width = grid.optionWidth[size_t(option)];
  for (size_t e = 0; e < elements.size(); ++e) {
    const Element &element = elements[e];
    int net = chosen[e];
    if (net < 0 && element.kind != Kind::Fixed)
      continue;
    if (element.kind != Kind::Fixed && !anchored.count(root(int(e)))) {
      routed.usage["dropped"] += 1;
      continue;
    }
    const char *kinds[] = {"fixed", "node", "edge", "contact", "pin"};
    routed.usage[std::string(kinds[int(element.kind)]) +
                 (element.kind == Kind::Edge ? std::string(".") + layName(element.layer) : "")] += 1;
    for (const auto &shape : element.shapes) {
      std::string name = net >= 0 ? grid.netNames[size_t(net)] : "";
      if (element.kind == Kind::Pin)
        routed.pins.push_back({name, shape.rect});
      routed.shapes.push_back({shape.lay, shape.rect, name});
    }
  }

  // rails are drawn by the drawing stage at the chosen width
  int64_t widest = grid.optionWidth.back();
  routed.shapes.erase(std::remove_if(routed.shapes.begin(), routed.shapes.end(),
                                     [&](const Shape &shape) {
                                       return shape.lay == Lay::Metal1 && shape.rect.x0 == 0 &&
                                              shape.rect.x1 == widest && shape.rect.height() == railWidth;
                                     }),
                      routed.shapes.end());
  return routed;
}

} // namespace drape::grid
