// Routing candidates
#include "route/graph.h"

#include <algorithm>
#include <cstdlib>

#include "route/route.h"

namespace drape::grid {

int Grid::netIndex(const std::string &net) {
  auto found = netIds.find(net);
  if (found != netIds.end())
    return found->second;
  int id = int(netNames.size());
  netIds[net] = id;
  netNames.push_back(net);
  return id;
}

int Grid::add(Element element) {
  element.box = element.shapes.front().rect;
  for (const auto &shape : element.shapes)
    element.box = spanning(element.box, shape.rect);
  elements.push_back(std::move(element));
  return int(elements.size()) - 1;
}

int Grid::find(Lay layer, int column, int track) const {
  auto found = nodeAt.find({int(layer), column, track});
  return found == nodeAt.end() ? -1 : found->second;
}

int64_t sideSpace(const Rules &rules, Lay lay) {
  switch (lay) {
  case Lay::Metal1: return rules.length("M1_b");
  case Lay::Poly: return rules.length("Gat_b");
  case Lay::Metal2: return rules.length("Mn_b");
  case Lay::Cont: return rules.length("Cnt_b");
  case Lay::Via1: return rules.length("V1_b");
  case Lay::Activ: return rules.length("Act_b");
  default: return 0;
  }
}

int64_t leastWidth(const Rules &rules, Lay lay) {
  switch (lay) {
  case Lay::Metal1: return rules.length("M1_a");
  case Lay::Poly: return rules.length("Gat_a");
  case Lay::Metal2: return rules.length("Mn_a");
  default: return 0;
  }
}

namespace {

class Builder {
public:
  Builder(const CellContext &cell, Grid &grid)
      : cell_(cell), r_(cell.rules), t_(cell.tmpl), f_(cell.frame), costs_(cell.tmpl.costs), g_(grid) {}
  void devices();
  void widthOptions();
  void rails();
  void nodesAndLinks();
  void metal2Strips();
  void pins();
  void sizeOptions();

private:
  int blockedTracks(int64_t low, int64_t high) const;
  std::pair<int, int64_t> diffusionContacts(bool nmos, int64_t y0, int64_t y1) const;
  void viaLinks(int64_t x, int reached, const std::vector<int> &nodes);
  int64_t x(int column) const { return f_.columnX(column); }
  int64_t y(int track) const { return t_.trackY(track); }

  const CellContext &cell_;
  const Rules &r_;
  const Template &t_;
  const Frame &f_;
  const Costs &costs_;
  Grid &g_;
};

// Signal tracks whose Metal1 wire would come within M1_b of a diffusion strip from low to high
int Builder::blockedTracks(int64_t low, int64_t high) const {
  int64_t grid = r_.grid();
  int64_t below = lowerHalf(r_.length("M1_a"), grid), above = upperHalf(r_.length("M1_a"), grid);
  int blocked = 0;
  for (int track = t_.firstSignalTrack; track <= t_.lastSignalTrack; ++track)
    if (y(track) + above + r_.length("M1_b") > low && y(track) - below - r_.length("M1_b") < high)
      ++blocked;
  return blocked;
}

// Contacts of a diffusion: all that fit, centred, unless half of them or more, moved to the rail's
// side, leave a signal track free for other nets. Returns the count and the lowest contact's bottom.
std::pair<int, int64_t> Builder::diffusionContacts(bool nmos, int64_t y0, int64_t y1) const {
  int64_t grid = r_.grid();
  int64_t size = r_.length("Cnt_a"), space = r_.length("Cnt_b"), enclosure = r_.length("Cnt_c");
  int64_t usable = (y1 - y0) - 2 * enclosure;
  int most = int((usable + space) / (size + space));
  if (most < 1)
    throw RouteError("diffusion from " + std::to_string(y0) + " to " + std::to_string(y1) +
                     " nm is too narrow for a contact");
  auto strip = [&](int count, int64_t start) {
    int64_t total = count * size + (count - 1) * space;
    return blockedTracks(start - r_.length("M1_c1"), start + total + r_.length("M1_c1"));
  };
  int64_t fullTotal = most * size + (most - 1) * space;
  std::pair<int, int64_t> best{most, y0 + lowerHalf((y1 - y0) - fullTotal, grid)};
  int bestBlocked = strip(best.first, best.second);
  for (int count = most; count >= (most + 1) / 2; --count) {
    int64_t total = count * size + (count - 1) * space;
    int64_t start = nmos ? y0 + enclosure : y1 - enclosure - total;
    int blocked = strip(count, start);
    if (blocked < bestBlocked) {
      best = {count, start};
      bestBlocked = blocked;
    }
  }
  return best;
}

void Builder::devices() {
  int64_t grid = r_.grid();
  int64_t contactActiv = upperHalf(r_.length("Cnt_a"), grid) + r_.length("Cnt_c");
  int64_t contactSize = r_.length("Cnt_a");
  int64_t contactStep = r_.length("Cnt_a") + r_.length("Cnt_b");
  int64_t strip = std::max(r_.length("M1_a"), contactSize);

  // count where each net appears, to leave uncontacted series nodes bare
  std::map<std::string, int> appearances = netAppearances(cell_);
  std::map<std::pair<int, int>, std::string> diffusion;  // (row, column) -> net
  std::map<std::pair<int, int>, std::pair<int64_t, int64_t>> diffusionSpan;
  std::map<std::pair<int, int>, int64_t> narrowestAt;
  for (const auto &finger : cell_.fingers) {
    int row = finger.type == DeviceType::Nmos ? 0 : 1;
    for (int side = 0; side < 2; ++side) {
      int column = 2 * finger.slot + 2 * side;
      const std::string &net = side == 0 ? finger.left() : finger.right();
      auto key = std::make_pair(row, column);
      diffusion[key] = net;
      int64_t y0 = row == 0 ? f_.nmosTop - finger.width : f_.pmosBottom;
      int64_t y1 = row == 0 ? f_.nmosTop : f_.pmosBottom + finger.width;
      // contacts of a shared column stay inside the narrower finger
      auto &span = diffusionSpan[key];
      if (span.first == span.second)
        span = {y0, y1};
      span = {std::max(span.first, y0), std::min(span.second, y1)};
      auto &narrowest = narrowestAt[key];
      narrowest = narrowest == 0 ? finger.width : std::min(narrowest, finger.width);
    }
  }

  // Activ and gate of each finger
  for (const auto &finger : cell_.fingers) {
    bool nmos = finger.type == DeviceType::Nmos;
    int64_t y0 = nmos ? f_.nmosTop - finger.width : f_.pmosBottom;
    int64_t y1 = nmos ? f_.nmosTop : f_.pmosBottom + finger.width;
    Element activ;
    activ.kind = Kind::Fixed;
    activ.layer = Lay::Activ;
    int row = nmos ? 0 : 1;
    int64_t left = x(2 * finger.slot) - contactActiv, right = x(2 * finger.slot + 2) + contactActiv;

    // beside a narrower neighbour the wider Activ steps back to keep Gat_d from its gate
    int64_t gateLeft = x(2 * finger.slot + 1) - lowerHalf(finger.length, grid);
    if (narrowestAt[{row, 2 * finger.slot}] < finger.width)
      left = gateLeft - r_.length("Act_c");
    if (narrowestAt[{row, 2 * finger.slot + 2}] < finger.width)
      right = gateLeft + finger.length + r_.length("Act_c");
    activ.shapes.push_back({Lay::Activ, {left, y0, right, y1}, ""});
    activ.gateBand = {gateLeft, y0, gateLeft + finger.length, y1};
    g_.add(activ);

    Element gate;
    gate.kind = Kind::Fixed;
    gate.layer = Lay::Poly;
    gate.fixedNet = g_.netIndex(finger.gate);
    gate.shapes.push_back({Lay::Poly, {gateLeft, y0 - r_.length("Gat_c"), gateLeft + finger.length,
                                       y1 + r_.length("Gat_c")}, finger.gate});
    g_.gates.push_back({g_.add(gate), 2 * finger.slot + 1});
  }

  // diffusion contacts and their Metal1 strips
  for (const auto &[key, net] : diffusion) {
    if (appearances[net] < 2)
      continue;
    auto [y0, y1] = diffusionSpan[key];
    auto [count, start] = diffusionContacts(key.first == 0, y0, y1);
    int64_t total = count * contactSize + (count - 1) * r_.length("Cnt_b");
    int64_t cx = x(key.second);
    Element element;
    element.kind = Kind::Fixed;
    element.layer = Lay::Metal1;
    element.fixedNet = g_.netIndex(net);
    for (int i = 0; i < count; ++i) {
      int64_t cy = start + i * contactStep;
      int64_t left = cx - lowerHalf(contactSize, grid);
      element.shapes.push_back({Lay::Cont, {left, cy, left + contactSize, cy + contactSize}, net});
    }
    int64_t low = start - r_.length("M1_c1"), high = start + total + r_.length("M1_c1");

    // reach the nearest track when no track node meets the strip
    int64_t below = lowerHalf(r_.length("M1_a"), grid), above = upperHalf(r_.length("M1_a"), grid);
    bool reaches = false;
    int nearest = 0;
    int64_t best = INT64_MAX;
    for (int track = 0; track <= t_.topTrack(); ++track) {
      if (y(track) + above >= low && y(track) - below <= high)
        reaches = true;
      int64_t distance = std::min(std::llabs(y(track) - low), std::llabs(y(track) - high));
      if (distance < best) {
        best = distance;
        nearest = track;
      }
    }
    if (!reaches) {
      low = std::min(low, y(nearest) - below);
      high = std::max(high, y(nearest) + above);
    }
    int64_t stripLeft = cx - lowerHalf(strip, grid);
    element.shapes.insert(element.shapes.begin(), {Lay::Metal1, {stripLeft, low, stripLeft + strip, high}, net});
    g_.add(element);
  }
}

// The devices' own extent, then extra sites for wiring
void Builder::widthOptions() {
  int64_t extent = 0;
  for (const auto &element : g_.elements)
    for (const auto &shape : element.shapes)
      extent = std::max(extent, shape.rect.x1 + sideSpace(r_, shape.lay));
  g_.baseSites = std::max<int>(1, int((extent + t_.siteWidth - 1) / t_.siteWidth));
  for (int k = 0; k <= t_.extraSites; ++k)
    g_.optionWidth.push_back((g_.baseSites + k) * t_.siteWidth);
  g_.columns = 0;
  while (f_.columnX(g_.columns) < g_.optionWidth.back())
    ++g_.columns;
}

// Rails over the widest option
void Builder::rails() {
  for (auto [net, track] : {std::pair{std::string("VSS"), t_.vssTrack}, std::pair{std::string("VDD"), t_.vddTrack}}) {
    Element rail;
    rail.kind = Kind::Fixed;
    rail.layer = Lay::Metal1;
    rail.fixedNet = g_.netIndex(net);
    int64_t bottom = y(track) - lowerHalf(t_.railWidth, r_.grid());
    rail.shapes.push_back({Lay::Metal1, {0, bottom, g_.optionWidth.back(), bottom + t_.railWidth}, net});
    g_.add(rail);
  }
}

void Builder::nodesAndLinks() {
  int64_t grid = r_.grid();
  int64_t m1 = r_.length("M1_a");
  int64_t gate = r_.length("Gat_a");
  int64_t pad = r_.length("Cnt_a") + 2 * r_.length("Cnt_d");
  int64_t contact = r_.length("Cnt_a");
  int top = t_.topTrack();

  // Metal1 nodes on every column and track, thin poly nodes between the rails
  auto node = [&](Lay layer, int column, int track, Rect rect) {
    Element element;
    element.kind = Kind::Node;
    element.layer = layer;
    element.column = column;
    element.track = track;
    element.shapes.push_back({layer, rect, ""});
    g_.nodeAt[{int(layer), column, track}] = g_.add(element);
  };
  for (int column = 0; column < g_.columns; ++column)
    for (int track = 0; track <= top; ++track) {
      node(Lay::Metal1, column, track, centred(x(column), y(track), m1, m1, grid));
      if (track >= 1 && track < top)
        node(Lay::Poly, column, track, centred(x(column), y(track), gate, gate, grid));
    }

  // a gate end that no grid node meets gets a poly stub out to the next track beyond it
  std::vector<std::pair<int, int>> stubs;  // stub node, grid node
  for (auto [fixed, column] : g_.gates) {
    Rect poly = g_.elements[fixed].shapes.front().rect;
    for (int below = 0; below < 2; ++below) {
      int64_t end = below ? poly.y0 : poly.y1;
      int track = -1;
      for (int t = 1; t < top; ++t) {
        int64_t low = y(t) - lowerHalf(gate, grid), high = low + gate;
        if (low <= end && high >= end) {
          track = -1;  // a node already meets this end
          break;
        }
        if (below ? high < end : low > end) {
          if (below || track < 0)
            track = t;
        }
      }
      if (track < 0)
        continue;
      int found = g_.find(Lay::Poly, column, track);
      if (found < 0)
        continue;
      Element stub;
      stub.kind = Kind::Node;
      stub.layer = Lay::Poly;
      stub.column = column;
      stub.track = track;
      int64_t nodeEdge = below ? y(track) - lowerHalf(gate, grid) : y(track) + upperHalf(gate, grid);
      stub.shapes.push_back({Lay::Poly, {poly.x0, std::min(nodeEdge, end), poly.x1, std::max(nodeEdge, end)}, ""});
      stubs.push_back({g_.add(stub), found});
    }
  }

  auto link = [&](Kind kind, Lay layer, int from, int to, std::vector<Shape> shapes, int cost) {
    if (from < 0 || to < 0)
      return;
    Element element;
    element.kind = kind;
    element.layer = layer;
    element.from = from;
    element.to = to;
    element.column = g_.elements[from].column;
    element.track = g_.elements[from].track;
    element.shapes = std::move(shapes);
    element.cost = cost;
    g_.add(element);
  };

  for (auto [stub, node] : stubs)
    link(Kind::Edge, Lay::Poly, stub, node, {g_.elements[stub].shapes.front()}, costs_.polyStub);

  // wires to the right and upwards on both layers, and poly contacts
  struct Layer {
    Lay lay;
    int64_t width;
    int across, along;
  };
  for (const Layer &layer : {Layer{Lay::Metal1, m1, costs_.metal1Across, costs_.metal1Along},
                             Layer{Lay::Poly, gate, costs_.polyAcross, costs_.polyAlong}})
    for (int column = 0; column < g_.columns; ++column)
      for (int track = 0; track <= top; ++track) {
        int here = g_.find(layer.lay, column, track);
        if (here < 0)
          continue;
        int64_t below = lowerHalf(layer.width, grid), above = upperHalf(layer.width, grid);
        int right = g_.find(layer.lay, column + 1, track);
        if (right >= 0)
          link(Kind::Edge, layer.lay, here, right,
               {{layer.lay, {x(column) - below, y(track) - below, x(column + 1) + above, y(track) + above}, ""}}, layer.across);
        int up = g_.find(layer.lay, column, track + 1);
        if (up >= 0)
          link(Kind::Edge, layer.lay, here, up,
               {{layer.lay, {x(column) - below, y(track) - below, x(column) + above, y(track + 1) + above}, ""}}, layer.along);
      }
  // each poly contact's Metal1 lies across the track or along it
  for (int column = 0; column < g_.columns; ++column)
    for (int track = 1; track < top; ++track) {
      int poly = g_.find(Lay::Poly, column, track), metal = g_.find(Lay::Metal1, column, track);
      int64_t narrow = std::max(m1, contact), wide = contact + 2 * r_.length("M1_c1");
      for (bool along : {false, true})
        link(Kind::Contact, Lay::Cont, poly, metal,
             {{Lay::Cont, centred(x(column), y(track), contact, contact, grid), ""},
              {Lay::Poly, centred(x(column), y(track), pad, pad, grid), ""},
              {Lay::Metal1, centred(x(column), y(track), along ? wide : narrow, along ? narrow : wide, grid), ""}},
             costs_.polyContact);
    }
}

// Vertical Metal2 strips on the block's Metal2 grid, for the last stage only, each landing by a Via1 on
// the Metal1 node of a column within a Metal2 pitch
void Builder::metal2Strips() {
  int64_t grid = r_.grid();
  int64_t via = r_.length("V1_a");
  int64_t width = std::max(r_.length("Mn_a"), via + 2 * r_.length("Mn_c"));
  int64_t tall = std::max({width, via + 2 * r_.length("Vn_c1"), ceilTo((r_.area("Mn_d") + width - 1) / width, grid)});
  int top = t_.topTrack();
  int64_t widest = g_.optionWidth.back();
  for (int64_t k = 0;; ++k) {
    int64_t x = t_.metal2Offset + k * t_.metal2Pitch;
    if (x + upperHalf(width, grid) + r_.length("Mn_b") > widest)
      break;
    if (x - lowerHalf(width, grid) < r_.length("Mn_b"))
      continue;

    // nodes tall enough for the minimum area, joined upwards
    std::vector<int> nodes;
    for (int track = 0; track <= top; ++track) {
      Element element;
      element.kind = Kind::Node;
      element.layer = Lay::Metal2;
      element.column = int(k);
      element.track = track;
      element.shapes.push_back({Lay::Metal2, centred(x, y(track), width, tall, grid), ""});
      nodes.push_back(g_.add(element));
    }
    for (int track = 0; track < top; ++track) {
      Element edge;
      edge.kind = Kind::Edge;
      edge.layer = Lay::Metal2;
      edge.from = nodes[size_t(track)];
      edge.to = nodes[size_t(track) + 1];
      edge.column = int(k);
      edge.track = track;
      int64_t left = x - lowerHalf(width, grid);
      edge.shapes.push_back({Lay::Metal2, {left, y(track), left + width, y(track + 1)}, ""});
      edge.cost = costs_.metal2;
      g_.add(edge);
    }

    // a Via1 with its Metal1 bar out to the node of any column within a Metal2 pitch
    for (int reached = 0; reached < g_.columns; ++reached) {
      if (std::llabs(x - this->x(reached)) > t_.metal2Pitch)
        continue;
      viaLinks(x, reached, nodes);
    }
  }
}

// Via1 links from a strip at x to the Metal1 nodes of one column, each with its Metal1 bar
void Builder::viaLinks(int64_t x, int reached, const std::vector<int> &nodes) {
  int64_t grid = r_.grid();
  int64_t via = r_.length("V1_a"), m1 = r_.length("M1_a");
  int64_t column = this->x(reached);
  int64_t low = std::min(column - lowerHalf(m1, grid), x - lowerHalf(via, grid) - r_.length("V1_c1"));
  int64_t high = std::max(column + upperHalf(m1, grid), x + upperHalf(via, grid) + r_.length("V1_c1"));
  int64_t bar = std::max(m1, via + 2 * r_.length("V1_c"));
  for (int track = 1; track < t_.topTrack(); ++track) {
    int metal = g_.find(Lay::Metal1, reached, track);
    if (metal < 0)
      continue;
    int64_t bottom = y(track) - lowerHalf(bar, grid);
    Element link;
    link.kind = Kind::Contact;
    link.layer = Lay::Via1;
    link.from = metal;
    link.to = nodes[size_t(track)];
    link.column = reached;
    link.track = track;
    link.shapes = {{Lay::Via1, centred(x, y(track), via, via, grid), ""},
                   {Lay::Metal1, {low, bottom, high, bottom + bar}, ""}};
    link.cost = costs_.via1;
    g_.add(link);
  }
}

void Builder::pins() {
  int64_t tall = std::max(r_.length("M1_a"), r_.length("V1_a") + 2 * r_.length("V1_c"));
  int64_t reach = upperHalf(r_.length("V1_a"), r_.grid()) + r_.length("V1_c1");
  std::set<int> clockTracks;
  for (const auto &[net, track] : t_.clockTracks)
    clockTracks.insert(track);
  int64_t widest = g_.optionWidth.back();
  for (const auto &port : cell_.netlist.ports) {
    if (port == "VDD" || port == "VSS")
      continue;
    std::vector<int> tracks;
    if (t_.clockTracks.count(port)) {
      tracks.push_back(t_.clockTracks.at(port));
    } else {
      for (int track = t_.firstSignalTrack; track <= t_.lastSignalTrack; ++track)
        if (!clockTracks.count(track))
          tracks.push_back(track);
    }
    std::vector<int> candidates;
    for (int track : tracks)
      for (int64_t k = 0; t_.metal2Offset + (k + 1) * t_.metal2Pitch < widest; ++k) {
        int64_t left = t_.metal2Offset + k * t_.metal2Pitch, right = left + t_.metal2Pitch;
        int64_t bottom = y(track) - lowerHalf(tall, r_.grid());
        Rect rect{left - reach, bottom, right + reach, bottom + tall};
        if (rect.x0 < r_.length("M1_b"))
          continue;
        Element element;
        element.kind = Kind::Pin;
        element.layer = Lay::Metal1;
        element.track = track;
        element.shapes.push_back({Lay::Metal1, rect, port});
        element.nets = {g_.netIndex(port)};
        candidates.push_back(g_.add(element));
      }
    if (candidates.empty())
      throw RouteError("pin " + port + " has no place on its tracks");
    g_.pinChoices.push_back({g_.netIndex(port), candidates});
  }
}

// Narrowest width option that holds each candidate; a candidate past the widest is dropped
void Builder::sizeOptions() {
  for (auto &element : g_.elements) {
    if (element.kind == Kind::Fixed)
      continue;
    int option = 0;
    for (const auto &shape : element.shapes) {
      int64_t space = sideSpace(r_, shape.lay);
      if (shape.rect.x0 < space)
        element.dropped = true;
      while (option < int(g_.optionWidth.size()) && shape.rect.x1 + space > g_.optionWidth[option])
        ++option;
    }
    if (option >= int(g_.optionWidth.size()))
      element.dropped = true;
    element.minOption = option;
  }
}

} // namespace

Grid buildCandidates(const CellContext &cell, bool metal2) {
  Grid grid;
  Builder builder(cell, grid);
  for (const auto &port : cell.netlist.ports)
    grid.netIndex(port);
  builder.devices();
  builder.widthOptions();
  builder.rails();
  builder.nodesAndLinks();
  if (metal2)
    builder.metal2Strips();
  builder.pins();
  builder.sizeOptions();
  return grid;
}

} // namespace drape::grid
