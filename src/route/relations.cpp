// Rule relations between routing candidates
#include "route/graph.h"

#include <algorithm>

#include "route/route.h"

namespace drape::grid {

namespace {

// Poly in line with a finger's gate, no wider than it, only lengthens that gate. The finger may be a
// neighbour in one diffusion whose Activ spans this one's height, because the edge between the two
// fingers' Activ lies inside the merged diffusion.
bool inLineWithGate(const Grid &grid, const Rect &poly, const Element &activ) {
  auto within = [&](const Element &finger) {
    return !finger.gateBand.empty() && poly.x0 >= finger.gateBand.x0 && poly.x1 <= finger.gateBand.x1;
  };
  if (within(activ))
    return true;
  for (int index : grid.activs) {
    const Element &other = grid.elements[size_t(index)];
    if (&other != &activ && overlaps(other.box, activ.box) && activ.box.y0 >= other.box.y0 &&
        activ.box.y1 <= other.box.y1 && within(other))
      return true;
  }
  return false;
}

// Union of the shapes of some elements on one layer
std::vector<Rect> layerShapes(std::initializer_list<const Element *> elements, Lay lay) {
  std::vector<Rect> rects;
  for (const auto *element : elements)
    for (const auto &shape : element->shapes)
      if (shape.lay == lay)
        rects.push_back(shape.rect);
  return rects;
}

// A pair that may not be used together: a fixed side drops the other, two routing candidates exclude each other
void forbid(Grid &grid, int a, int b) {
  Element &ea = grid.elements[size_t(a)], &eb = grid.elements[size_t(b)];
  if (ea.kind == Kind::Fixed)
    eb.dropped = true;
  else if (eb.kind == Kind::Fixed)
    ea.dropped = true;
  else
    grid.relations.push_back({a, b, Relation::Cross, {}});
}

} // namespace

bool excludes(const Relation &relation, const std::vector<bool> &live) {
  if (relation.type == Relation::Cross)
    return true;
  if (relation.type != Relation::Close)
    return false;
  return std::none_of(relation.bridges.begin(), relation.bridges.end(),
                      [&](int bridge) { return size_t(bridge) < live.size() && live[size_t(bridge)]; });
}

void relateCandidates(const Rules &rules, Grid &grid) {
  auto &elements = grid.elements;
  grid.activs.clear();
  for (size_t i = 0; i < elements.size(); ++i)
    if (elements[i].kind == Kind::Fixed && elements[i].layer == Lay::Activ)
      grid.activs.push_back(int(i));
  int64_t reach = 0;
  for (Lay lay : {Lay::Metal1, Lay::Poly, Lay::Cont, Lay::Activ})
    reach = std::max(reach, sideSpace(rules, lay));
  reach = std::max({reach, rules.length("Gat_d"), rules.length("Cnt_e")});

  // cross-layer rules: routing poly to Activ, poly contacts to Activ
  struct Cross {
    Lay a, b;
    int64_t space;
  };
  std::vector<Cross> crosses = {{Lay::Poly, Lay::Activ, rules.length("Gat_d")},
                                {Lay::Cont, Lay::Activ, rules.length("Cnt_e")}};

  std::vector<int> live;
  for (size_t i = 0; i < elements.size(); ++i)
    if (!elements[i].dropped)
      live.push_back(int(i));
  std::sort(live.begin(), live.end(), [&](int a, int b) { return elements[a].box.x0 < elements[b].box.x0; });

  // sweep in x over every pair within reach
  std::vector<std::vector<int>> touching(elements.size());
  std::vector<Relation> close;
  for (size_t i = 0; i < live.size(); ++i) {
    for (size_t j = i + 1; j < live.size(); ++j) {
      int a = live[i], b = live[j];
      Element &ea = elements[a], &eb = elements[b];
      if (eb.box.x0 > ea.box.x1 + reach)
        break;
      if (ea.kind == Kind::Fixed && eb.kind == Kind::Fixed)
        continue;
      if (gapSquared(ea.box.grown(reach), eb.box) > 0)
        continue;
      bool touch = false, cross = false;
      std::set<int> nearLayers;
      for (const auto &sa : ea.shapes)
        for (const auto &sb : eb.shapes) {
          if (sa.lay == sb.lay) {
            int64_t space = sideSpace(rules, sa.lay);
            // contacts and vias never merge into a bar, and no bridge mends their space
            if ((sa.lay == Lay::Cont || sa.lay == Lay::Via1) &&
                (overlaps(sa.rect, sb.rect) || gapSquared(sa.rect, sb.rect) < space * space))
              cross = true;
            else if (touches(sa.rect, sb.rect))
              touch = true;
            else if (gapSquared(sa.rect, sb.rect) < space * space)
              nearLayers.insert(int(sa.lay));
          }
          for (const auto &rule : crosses) {
            bool pair = (sa.lay == rule.a && sb.lay == rule.b) || (sa.lay == rule.b && sb.lay == rule.a);
            if (!pair || !(overlaps(sa.rect, sb.rect) || gapSquared(sa.rect, sb.rect) < rule.space * rule.space))
              continue;
            const Shape &poly = sa.lay == Lay::Poly ? sa : sb;
            const Element &activ = sa.lay == Lay::Activ ? ea : eb;
            if (poly.lay == Lay::Poly && inLineWithGate(grid, poly.rect, activ))
              continue;
            cross = true;
          }
        }

      // a poly contact on an own device's Activ is never legal; diffusion contacts are fixed
      if (cross) {
        forbid(grid, a, b);
        continue;
      }
      if (touch) {
        touching[a].push_back(b);
        touching[b].push_back(a);
        bool clean = true;
        for (Lay lay : {Lay::Metal1, Lay::Poly})
          if (!unionIsClean(layerShapes({&ea, &eb}, lay), sideSpace(rules, lay), leastWidth(rules, lay)))
            clean = false;
        if (!clean)
          forbid(grid, a, b);
        else
          grid.relations.push_back({a, b, Relation::Touch, {}});
        continue;
      }
      if (!nearLayers.empty())
        close.push_back({a, b, Relation::Close, std::vector<int>(nearLayers.begin(), nearLayers.end())});
    }
  }

  // bridges: an element touching both whose union with them is clean on every layer that is too close
  for (auto &relation : close) {
    std::vector<int> layers = relation.bridges;
    relation.bridges.clear();
    const Element &ea = elements[relation.a], &eb = elements[relation.b];
    if (ea.dropped || eb.dropped)
      continue;
    std::set<int> second(touching[relation.b].begin(), touching[relation.b].end());
    for (int c : touching[relation.a]) {
      const Element &ec = elements[c];
      if (!second.count(c) || ec.dropped || ec.kind == Kind::Fixed)
        continue;
      bool clean = true;
      for (int lay : layers)
        clean = clean && unionIsClean(layerShapes({&ea, &eb, &ec}, Lay(lay)), sideSpace(rules, Lay(lay)),
                                      leastWidth(rules, Lay(lay)));
      if (clean)
        relation.bridges.push_back(c);
    }
    bool fixedA = ea.kind == Kind::Fixed, fixedB = eb.kind == Kind::Fixed;
    if (relation.bridges.empty() && (fixedA || fixedB)) {
      elements[fixedA ? relation.b : relation.a].dropped = true;
      continue;
    }
    grid.relations.push_back(relation);
  }

  // fixed shapes settle which net a touching element may carry
  for (const auto &relation : grid.relations) {
    if (relation.type != Relation::Touch)
      continue;
    for (auto [fixed, other] : {std::pair{relation.a, relation.b}, std::pair{relation.b, relation.a}}) {
      const Element &ef = elements[fixed];
      Element &eo = elements[other];
      if (ef.kind != Kind::Fixed || eo.kind == Kind::Fixed)
        continue;
      if (ef.fixedNet < 0)
        eo.dropped = true;
      else if (eo.kind == Kind::Pin && !eo.nets.count(ef.fixedNet))
        eo.dropped = true;
      else
        eo.nets = {ef.fixedNet};
    }
  }
}

void findTerminals(Grid &grid) {
  auto &elements = grid.elements;

  // every net with a fixed shape, plus the rails and the pins
  std::map<int, std::vector<int>> fixedByNet;
  for (size_t i = 0; i < elements.size(); ++i)
    if (elements[i].kind == Kind::Fixed && elements[i].fixedNet >= 0)
      fixedByNet[elements[i].fixedNet].push_back(int(i));
  std::map<int, int> count;
  for (const auto &[net, list] : fixedByNet)
    count[net] += int(list.size());
  for (const auto &choice : grid.pinChoices)
    count[choice.first] += 1;

  std::set<int> routed;
  for (const auto &[net, n] : count)
    if (n >= 2)
      routed.insert(net);

  // routing elements carry only routed nets
  for (auto &element : elements) {
    if (element.kind == Kind::Fixed)
      continue;
    if (element.nets.empty())
      element.nets = routed;
    std::set<int> kept;
    for (int net : element.nets)
      if (routed.count(net))
        kept.insert(net);
    element.nets = kept;
    if (element.nets.empty())
      element.dropped = true;
  }

  for (int net : routed) {
    for (int fixed : fixedByNet[net]) {
      Terminal terminal;
      terminal.net = net;
      terminal.fixed = {fixed};
      for (const auto &relation : grid.relations) {
        if (relation.type != Relation::Touch)
          continue;
        int other = relation.a == fixed ? relation.b : relation.b == fixed ? relation.a : -1;
        if (other < 0 || elements[other].dropped || elements[other].kind != Kind::Node)
          continue;
        terminal.access.push_back(other);
      }
      std::sort(terminal.access.begin(), terminal.access.end());
      if (terminal.access.empty())
        throw RouteError("net " + grid.netNames[net] + ": a " + layName(elements[fixed].layer) +
                         " terminal has no free grid node to reach it");
      grid.terminals.push_back(terminal);
    }
    for (const auto &choice : grid.pinChoices) {
      if (choice.first != net)
        continue;
      Terminal terminal;
      terminal.net = net;
      terminal.pin = true;
      std::set<int> access;
      for (int candidate : choice.second) {
        if (elements[candidate].dropped)
          continue;
        for (const auto &relation : grid.relations) {
          if (relation.type != Relation::Touch)
            continue;
          int other = relation.a == candidate ? relation.b : relation.b == candidate ? relation.a : -1;
          if (other >= 0 && !elements[other].dropped && elements[other].kind == Kind::Node &&
              elements[other].layer == Lay::Metal1)
            access.insert(other);
        }
      }
      terminal.access.assign(access.begin(), access.end());
      if (terminal.access.empty())
        throw RouteError("net " + grid.netNames[net] + ": its pin has no free place");
      grid.terminals.push_back(terminal);
    }
  }
}

void markLive(const Rules &rules, Grid &grid) {
  const auto &elements = grid.elements;

  // routing elements not dropped, links with both ends kept
  grid.live.assign(elements.size(), false);
  for (size_t e = 0; e < elements.size(); ++e) {
    const Element &element = elements[e];
    grid.live[e] = element.kind != Kind::Fixed && !element.dropped &&
                   (element.from < 0 || (!elements[element.from].dropped && !elements[element.to].dropped));
  }

  // an access node may stand alone only where the fixed Metal1 it meets already holds M1_d
  grid.standAlone.clear();
  for (const auto &terminal : grid.terminals) {
    if (terminal.pin)
      continue;
    int64_t area = 0;
    for (const auto &shape : elements[terminal.fixed.front()].shapes)
      if (shape.lay == Lay::Metal1)
        area += shape.rect.width() * shape.rect.height();
    if (area >= rules.area("M1_d"))
      grid.standAlone.insert(terminal.access.begin(), terminal.access.end());
  }
}

} // namespace drape::grid
