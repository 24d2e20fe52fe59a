// Cell routing on the grid
#include "route/route.h"
#include "route/graph.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <set>

namespace drape {

using namespace operations_research::sat;
using operations_research::Domain;

namespace {

using grid::Element;
using grid::Kind;
using grid::Relation;
using grid::Terminal;

class Router {
public:
  Router(CellContext &cell, int attempt, bool probe, bool metal2 = false)
      : cell_(cell), r_(cell.rules), t_(cell.tmpl), f_(cell.frame), attempt_(attempt), probe_(probe), metal2_(metal2) {}
  Routed run();
  int gateNodes(int finger);

private:
  int netIndex(const std::string &net) {
    auto found = netIds_.find(net);
    if (found != netIds_.end())
      return found->second;
    int id = int(netNames_.size());
    netIds_[net] = id;
    netNames_.push_back(net);
    return id;
  }
  int add(Element element) {
    element.box = element.shapes.front().rect;
    for (const auto &shape : element.shapes)
      element.box = spanning(element.box, shape.rect);
    elements_.push_back(std::move(element));
    return int(elements_.size()) - 1;
  }
  int64_t x(int column) const { return f_.columnX(column); }
  int64_t y(int track) const { return t_.trackY(track); }
  int64_t sideSpace(Lay lay) const;
  int64_t layerSpace(Lay lay) const;

  void prepare();
  std::string stageName(const std::string &name) const { return metal2_ ? name + ".metal2" : name; }
  void buildDevices();
  void buildMetal2();
  void buildGrid();
  void buildPins();
  void sizeOptions();
  void relate();
  bool inLineWithGate(const Rect &poly, const Element &activ) const;
  void findTerminals();
  Routed solve();
  std::string netList(const std::map<int, std::vector<int>> &nets) const;

  CellContext &cell_;
  const Rules &r_;
  const Template &t_;
  const Frame &f_;
  int attempt_ = 0;
  bool probe_ = false;
  bool metal2_ = false;
  std::map<std::string, int> netIds_;
  std::vector<std::string> netNames_;
  std::vector<Element> elements_;
  std::vector<Relation> relations_;
  std::vector<Terminal> terminals_;
  std::map<std::tuple<int, int, int>, int> nodeAt_;  // (layer, column, track)
  std::vector<std::pair<int, std::vector<int>>> pinChoices_;  // net, candidate elements
  int columns_ = 0;
  int baseSites_ = 0;
  std::vector<int64_t> optionWidth_;
  std::vector<std::pair<int, int>> gates_;  // fixed gate element, column
  std::vector<int> activs_;                 // fixed Activ elements, one per finger
};

int64_t Router::sideSpace(Lay lay) const {
  switch (lay) {
  case Lay::Metal1: return r_.length("M1_b");
  case Lay::Poly: return r_.length("Gat_b");
  case Lay::Metal2: return r_.length("Mn_b");
  case Lay::Cont: return r_.length("Cnt_b");
  case Lay::Via1: return r_.length("V1_b");
  case Lay::Activ: return r_.length("Act_b");
  default: return 0;
  }
}

int64_t Router::layerSpace(Lay lay) const { return sideSpace(lay); }

void Router::buildDevices() {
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
    add(activ);

    Element gate;
    gate.kind = Kind::Fixed;
    gate.layer = Lay::Poly;
    gate.fixedNet = netIndex(finger.gate);
    gate.shapes.push_back({Lay::Poly, {gateLeft, y0 - r_.length("Gat_c"), gateLeft + finger.length,
                                       y1 + r_.length("Gat_c")}, finger.gate});
    gates_.push_back({add(gate), 2 * finger.slot + 1});
  }

  // diffusion contacts and their Metal1 strips
  for (const auto &[key, net] : diffusion) {
    if (appearances[net] < 2)
      continue;
    auto [y0, y1] = diffusionSpan[key];
    int64_t usable = (y1 - y0) - 2 * r_.length("Cnt_c");
    int count = int((usable + r_.length("Cnt_b")) / contactStep);
    if (count < 1)
      throw RouteError("diffusion of net " + net + " is too narrow for a contact");
    int64_t total = count * contactSize + (count - 1) * r_.length("Cnt_b");
    int64_t start = y0 + lowerHalf((y1 - y0) - total, grid);
    int64_t cx = x(key.second);
    Element element;
    element.kind = Kind::Fixed;
    element.layer = Lay::Metal1;
    element.fixedNet = netIndex(net);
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
    add(element);
  }
}

void Router::buildGrid() {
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
    nodeAt_[{int(layer), column, track}] = add(element);
  };
  for (int column = 0; column < columns_; ++column)
    for (int track = 0; track <= top; ++track) {
      node(Lay::Metal1, column, track, centred(x(column), y(track), m1, m1, grid));
      if (track >= 1 && track < top)
        node(Lay::Poly, column, track, centred(x(column), y(track), gate, gate, grid));
    }

  // a gate end that no grid node meets gets a poly stub out to the next track beyond it
  std::vector<std::pair<int, int>> stubs;  // stub node, grid node
  for (auto [fixed, column] : gates_) {
    Rect poly = elements_[fixed].shapes.front().rect;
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
      auto found = nodeAt_.find({int(Lay::Poly), column, track});
      if (found == nodeAt_.end())
        continue;
      Element stub;
      stub.kind = Kind::Node;
      stub.layer = Lay::Poly;
      stub.column = column;
      stub.track = track;
      int64_t nodeEdge = below ? y(track) - lowerHalf(gate, grid) : y(track) + upperHalf(gate, grid);
      stub.shapes.push_back({Lay::Poly, {poly.x0, std::min(nodeEdge, end), poly.x1, std::max(nodeEdge, end)}, ""});
      stubs.push_back({add(stub), found->second});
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
    element.column = elements_[from].column;
    element.track = elements_[from].track;
    element.shapes = std::move(shapes);
    element.cost = cost;
    add(element);
  };
  auto find = [&](Lay layer, int column, int track) {
    auto found = nodeAt_.find({int(layer), column, track});
    return found == nodeAt_.end() ? -1 : found->second;
  };

  for (auto [stub, node] : stubs)
    link(Kind::Edge, Lay::Poly, stub, node, {elements_[stub].shapes.front()}, 6);

  // wires to the right and upwards on both layers, and poly contacts
  struct Layer {
    Lay lay;
    int64_t width;
    int across, along;  // cost of a step to the next column and to the next track
  };
  for (const Layer &layer : {Layer{Lay::Metal1, m1, 2, 4}, Layer{Lay::Poly, gate, 4, 6}})
    for (int column = 0; column < columns_; ++column)
      for (int track = 0; track <= top; ++track) {
        int here = find(layer.lay, column, track);
        if (here < 0)
          continue;
        int64_t below = lowerHalf(layer.width, grid), above = upperHalf(layer.width, grid);
        int right = find(layer.lay, column + 1, track);
        if (right >= 0)
          link(Kind::Edge, layer.lay, here, right,
               {{layer.lay, {x(column) - below, y(track) - below, x(column + 1) + above, y(track) + above}, ""}}, layer.across);
        int up = find(layer.lay, column, track + 1);
        if (up >= 0)
          link(Kind::Edge, layer.lay, here, up,
               {{layer.lay, {x(column) - below, y(track) - below, x(column) + above, y(track + 1) + above}, ""}}, layer.along);
      }
  for (int column = 0; column < columns_; ++column)
    for (int track = 1; track < top; ++track) {
      int poly = find(Lay::Poly, column, track), metal = find(Lay::Metal1, column, track);
      int64_t tall = contact + 2 * r_.length("M1_c1");
      link(Kind::Contact, Lay::Cont, poly, metal,
           {{Lay::Cont, centred(x(column), y(track), contact, contact, grid), ""},
            {Lay::Poly, centred(x(column), y(track), pad, pad, grid), ""},
            {Lay::Metal1, centred(x(column), y(track), std::max(m1, contact), tall, grid), ""}}, 8);
    }
}

// Vertical Metal2 strips on the block's Metal2 grid, for the last stage only, each landing by a Via1 on
// the Metal1 node of the nearest column
void Router::buildMetal2() {
  int64_t grid = r_.grid();
  int64_t via = r_.length("V1_a");
  int64_t width = std::max(r_.length("Mn_a"), via + 2 * r_.length("Mn_c"));
  int64_t tall = std::max({width, via + 2 * r_.length("Vn_c1"), ceilTo((r_.area("Mn_d") + width - 1) / width, grid)});
  int top = t_.topTrack();
  int64_t widest = optionWidth_.back();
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
      nodes.push_back(add(element));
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
      edge.cost = 60;
      add(edge);
    }

    // a Via1 with its Metal1 bar out to the nearest column's node
    int nearest = 0;
    for (int column = 0; column < columns_; ++column)
      if (std::llabs(x - this->x(column)) < std::llabs(x - this->x(nearest)))
        nearest = column;
    for (int track = 1; track < top; ++track) {
      auto metal = nodeAt_.find({int(Lay::Metal1), nearest, track});
      if (metal == nodeAt_.end())
        continue;
      int64_t m1 = r_.length("M1_a"), column = this->x(nearest);
      int64_t low = std::min(column - lowerHalf(m1, grid), x - lowerHalf(via, grid) - r_.length("V1_c1"));
      int64_t high = std::max(column + upperHalf(m1, grid), x + upperHalf(via, grid) + r_.length("V1_c1"));
      int64_t bar = std::max(m1, via + 2 * r_.length("V1_c"));
      int64_t bottom = y(track) - lowerHalf(bar, grid);
      Element link;
      link.kind = Kind::Contact;
      link.layer = Lay::Via1;
      link.from = metal->second;
      link.to = nodes[size_t(track)];
      link.column = nearest;
      link.track = track;
      link.shapes = {{Lay::Via1, centred(x, y(track), via, via, grid), ""},
                     {Lay::Metal1, {low, bottom, high, bottom + bar}, ""}};
      link.cost = 40;
      add(link);
    }
  }
}

void Router::buildPins() {
  int64_t tall = std::max(r_.length("M1_a"), r_.length("V1_a") + 2 * r_.length("V1_c"));
  int64_t reach = upperHalf(r_.length("V1_a"), r_.grid()) + r_.length("V1_c1");
  std::set<int> clockTracks;
  for (const auto &[net, track] : t_.clockTracks)
    clockTracks.insert(track);
  int64_t widest = optionWidth_.back();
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
        element.nets = {netIndex(port)};
        candidates.push_back(add(element));
      }
    if (candidates.empty())
      throw RouteError("pin " + port + " has no place on its tracks");
    pinChoices_.push_back({netIndex(port), candidates});
  }
}

void Router::sizeOptions() {
  for (auto &element : elements_) {
    if (element.kind == Kind::Fixed)
      continue;
    int option = 0;
    for (const auto &shape : element.shapes) {
      int64_t space = sideSpace(shape.lay);
      if (shape.rect.x0 < space)
        element.dropped = true;
      while (option < int(optionWidth_.size()) && shape.rect.x1 + space > optionWidth_[option])
        ++option;
    }
    if (option >= int(optionWidth_.size()))
      element.dropped = true;
    element.minOption = option;
  }
}

bool Router::inLineWithGate(const Rect &poly, const Element &activ) const {
  auto within = [&](const Element &finger) {
    return !finger.gateBand.empty() && poly.x0 >= finger.gateBand.x0 && poly.x1 <= finger.gateBand.x1;
  };
  if (within(activ))
    return true;
  for (int index : activs_) {
    const Element &other = elements_[size_t(index)];
    if (&other != &activ && overlaps(other.box, activ.box) && activ.box.y0 >= other.box.y0 &&
        activ.box.y1 <= other.box.y1 && within(other))
      return true;
  }
  return false;
}

void Router::relate() {
  int64_t grid = r_.grid();
  activs_.clear();
  for (size_t i = 0; i < elements_.size(); ++i)
    if (elements_[i].kind == Kind::Fixed && elements_[i].layer == Lay::Activ)
      activs_.push_back(int(i));
  int64_t reach = 0;
  for (Lay lay : {Lay::Metal1, Lay::Poly, Lay::Cont, Lay::Activ})
    reach = std::max(reach, layerSpace(lay));
  reach = std::max({reach, r_.length("Gat_d"), r_.length("Cnt_e")});

  // cross-layer rules: routing poly to Activ, poly contacts to Activ
  struct Cross {
    Lay a, b;
    int64_t space;
  };
  std::vector<Cross> crosses = {{Lay::Poly, Lay::Activ, r_.length("Gat_d")}, {Lay::Cont, Lay::Activ, r_.length("Cnt_e")}};

  std::vector<int> live;
  for (size_t i = 0; i < elements_.size(); ++i)
    if (!elements_[i].dropped)
      live.push_back(int(i));
  std::sort(live.begin(), live.end(), [&](int a, int b) { return elements_[a].box.x0 < elements_[b].box.x0; });

  std::vector<std::vector<int>> touching(elements_.size());
  std::vector<Relation> close;
  for (size_t i = 0; i < live.size(); ++i) {
    for (size_t j = i + 1; j < live.size(); ++j) {
      int a = live[i], b = live[j];
      Element &ea = elements_[a], &eb = elements_[b];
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
            int64_t space = layerSpace(sa.lay);
            // contacts and vias never merge into a bar, and no bridge mends their space
            if ((sa.lay == Lay::Cont || sa.lay == Lay::Via1) && (overlaps(sa.rect, sb.rect) || gapSquared(sa.rect, sb.rect) < space * space))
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
            // poly in line with a finger's gate, no wider than it, only lengthens that gate; the finger
            // may be a neighbour in one diffusion whose Activ spans this one's height, because the edge
            // between the two fingers' Activ lies inside the merged diffusion
            const Shape &poly = sa.lay == Lay::Poly ? sa : sb;
            const Element &activ = sa.lay == Lay::Activ ? ea : eb;
            if (poly.lay == Lay::Poly && inLineWithGate(poly.rect, activ))
              continue;
            cross = true;
          }
        }
      // a poly contact on an own device's Activ is never legal; diffusion contacts are fixed
      if (cross) {
        if (ea.kind == Kind::Fixed)
          eb.dropped = true;
        else if (eb.kind == Kind::Fixed)
          ea.dropped = true;
        else
          relations_.push_back({a, b, Relation::Cross, {}});
        continue;
      }
      if (touch) {
        touching[a].push_back(b);
        touching[b].push_back(a);
        bool clean = true;
        for (Lay lay : {Lay::Metal1, Lay::Poly}) {
          std::vector<Rect> layer;
          for (const auto *e : {&ea, &eb})
            for (const auto &shape : e->shapes)
              if (shape.lay == lay)
                layer.push_back(shape.rect);
          if (!unionIsClean(layer, layerSpace(lay), grid))
            clean = false;
        }
        if (!clean) {
          if (ea.kind == Kind::Fixed)
            eb.dropped = true;
          else if (eb.kind == Kind::Fixed)
            ea.dropped = true;
          else
            relations_.push_back({a, b, Relation::Cross, {}});
        } else {
          relations_.push_back({a, b, Relation::Touch, {}});
        }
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
    const Element &ea = elements_[relation.a], &eb = elements_[relation.b];
    if (ea.dropped || eb.dropped)
      continue;
    std::set<int> second(touching[relation.b].begin(), touching[relation.b].end());
    for (int c : touching[relation.a]) {
      const Element &ec = elements_[c];
      if (!second.count(c) || ec.dropped || ec.kind == Kind::Fixed)
        continue;
      bool clean = true;
      for (int lay : layers) {
        std::vector<Rect> layer;
        for (const auto *e : {&ea, &eb, &ec})
          for (const auto &shape : e->shapes)
            if (int(shape.lay) == lay)
              layer.push_back(shape.rect);
        clean = clean && unionIsClean(layer, layerSpace(Lay(lay)), grid);
      }
      if (clean)
        relation.bridges.push_back(c);
    }
    bool fixedA = ea.kind == Kind::Fixed, fixedB = eb.kind == Kind::Fixed;
    if (relation.bridges.empty() && (fixedA || fixedB)) {
      elements_[fixedA ? relation.b : relation.a].dropped = true;
      continue;
    }
    relations_.push_back(relation);
  }

  // fixed shapes settle which net a touching element may carry
  for (const auto &relation : relations_) {
    if (relation.type != Relation::Touch)
      continue;
    for (auto [fixed, other] : {std::pair{relation.a, relation.b}, std::pair{relation.b, relation.a}}) {
      const Element &ef = elements_[fixed];
      Element &eo = elements_[other];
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

void Router::findTerminals() {
  // every net with a fixed shape, plus the rails and the pins
  std::map<int, std::vector<int>> fixedByNet;
  for (size_t i = 0; i < elements_.size(); ++i)
    if (elements_[i].kind == Kind::Fixed && elements_[i].fixedNet >= 0)
      fixedByNet[elements_[i].fixedNet].push_back(int(i));
  std::map<int, int> count;
  for (const auto &[net, list] : fixedByNet)
    count[net] += int(list.size());
  for (const auto &choice : pinChoices_)
    count[choice.first] += 1;

  std::set<int> routed;
  for (const auto &[net, n] : count)
    if (n >= 2)
      routed.insert(net);

  // routing elements carry only routed nets
  for (auto &element : elements_) {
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
      for (const auto &relation : relations_) {
        if (relation.type != Relation::Touch)
          continue;
        int other = relation.a == fixed ? relation.b : relation.b == fixed ? relation.a : -1;
        if (other < 0 || elements_[other].dropped || elements_[other].kind != Kind::Node)
          continue;
        terminal.access.push_back(other);
      }
      std::sort(terminal.access.begin(), terminal.access.end());
      if (terminal.access.empty())
        throw RouteError("net " + netNames_[net] + ": a " + layName(elements_[fixed].layer) +
                         " terminal has no free grid node to reach it");
      terminals_.push_back(terminal);
    }
    for (const auto &choice : pinChoices_) {
      if (choice.first != net)
        continue;
      Terminal terminal;
      terminal.net = net;
      terminal.pin = true;
      std::set<int> access;
      for (int candidate : choice.second) {
        if (elements_[candidate].dropped)
          continue;
        for (const auto &relation : relations_) {
          if (relation.type != Relation::Touch)
            continue;
          int other = relation.a == candidate ? relation.b : relation.b == candidate ? relation.a : -1;
          if (other >= 0 && !elements_[other].dropped && elements_[other].kind == Kind::Node &&
              elements_[other].layer == Lay::Metal1)
            access.insert(other);
        }
      }
      terminal.access.assign(access.begin(), access.end());
      if (terminal.access.empty())
        throw RouteError("net " + netNames_[net] + ": its pin has no free place");
      terminals_.push_back(terminal);
    }
  }
}

std::string Router::netList(const std::map<int, std::vector<int>> &nets) const {
  std::string text;
  for (const auto &entry : nets)
    text += (text.empty() ? "" : ", ") + netNames_[entry.first];
  return text;
}

Routed Router::solve() {
  // elements the model keeps: routing elements not dropped, links with both ends kept
  std::vector<bool> live(elements_.size(), false);
  for (size_t e = 0; e < elements_.size(); ++e) {
    const Element &element = elements_[e];
    live[e] = element.kind != Kind::Fixed && !element.dropped &&
              (element.from < 0 || (!elements_[element.from].dropped && !elements_[element.to].dropped));
  }

  // an access node may stand alone only where the fixed Metal1 it meets already holds M1_d
  std::set<int> accessNodes;
  for (const auto &terminal : terminals_) {
    if (terminal.pin)
      continue;
    int64_t area = 0;
    for (const auto &shape : elements_[terminal.fixed.front()].shapes)
      if (shape.lay == Lay::Metal1)
        area += shape.rect.width() * shape.rect.height();
    if (area >= r_.area("M1_d"))
      accessNodes.insert(terminal.access.begin(), terminal.access.end());
  }

  // negotiate a routing first; a probe ends here with the width it reached
  StageReport negotiation;
  negotiation.name = stageName("route.negotiate");
  negotiation.attempt = attempt_;
  auto start = std::chrono::steady_clock::now();
  grid::Graph graph{elements_, relations_, terminals_, pinChoices_, live, accessNodes};
  grid::Negotiation routing = grid::negotiate(graph, int(optionWidth_.size()), t_.routeRounds);
  negotiation.status = routing.routed ? "ROUTED" : "UNROUTED";
  negotiation.rounds = routing.iterations;
  negotiation.wallTime = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  cell_.stages.push_back(negotiation);
  if (probe_) {
    if (!routing.routed)
      throw UnroutedError("negotiation found no routing after " + std::to_string(routing.iterations) + " iterations");
    Routed probed;
    probed.sites = baseSites_ + routing.option;
    probed.option = routing.option;
    probed.width = optionWidth_[size_t(routing.option)];
    return probed;
  }

  CpModelBuilder model;
  std::vector<std::map<int, BoolVar>> carries(elements_.size());
  std::vector<LinearExpr> used(elements_.size());

  // one width option, and from it the widest option each element needs
  std::vector<BoolVar> pick;
  for (size_t option = 0; option < optionWidth_.size(); ++option)
    pick.push_back(model.NewBoolVar());
  model.AddExactlyOne(pick);
  std::vector<LinearExpr> allows(optionWidth_.size());  // picked option at least k
  LinearExpr sites;
  for (size_t k = 0; k < optionWidth_.size(); ++k) {
    for (size_t option = k; option < optionWidth_.size(); ++option)
      allows[k] += pick[option];
    sites += int64_t(baseSites_ + k) * pick[k];
  }

  // one net at most on each element
  for (size_t e = 0; e < elements_.size(); ++e) {
    const Element &element = elements_[e];
    if (!live[e])
      continue;
    std::vector<BoolVar> choices;
    for (int net : element.nets) {
      BoolVar var = model.NewBoolVar();
      carries[e][net] = var;
      choices.push_back(var);
      used[e] += var;
    }
    model.AddAtMostOne(choices);
    if (element.minOption > 0)
      model.AddLessOrEqual(used[e], allows[element.minOption]);
  }
  auto carry = [&](int e, int net) -> LinearExpr {
    auto found = carries[e].find(net);
    return found == carries[e].end() ? LinearExpr(0) : LinearExpr(found->second);
  };

  // links need their ends on the same net
  for (size_t e = 0; e < elements_.size(); ++e) {
    if (!live[e] || elements_[e].from < 0)
      continue;
    for (auto &[net, var] : carries[e]) {
      for (int end : {elements_[e].from, elements_[e].to}) {
        auto found = carries[end].find(net);
        if (found == carries[end].end() || !live[end])
          model.AddEquality(var, 0);
        else
          model.AddImplication(var, found->second);
      }
    }
  }

  // spacing between elements
  for (const auto &relation : relations_) {
    int a = relation.a, b = relation.b;
    bool fixedA = elements_[a].kind == Kind::Fixed, fixedB = elements_[b].kind == Kind::Fixed;
    if ((!fixedA && !live[a]) || (!fixedB && !live[b]))
      continue;
    if (fixedA && fixedB)
      continue;
    LinearExpr usedA = fixedA ? LinearExpr(1) : used[a];
    LinearExpr usedB = fixedB ? LinearExpr(1) : used[b];
    if (relation.type == Relation::Cross) {
      model.AddLessOrEqual(usedA + usedB, 1);
    } else if (relation.type == Relation::Close) {
      LinearExpr bridges;
      for (int c : relation.bridges)
        if (live[c])
          bridges += used[c];
      model.AddLessOrEqual(usedA + usedB, LinearExpr(1) + bridges);
    } else if (!fixedA && !fixedB) {
      bool link = elements_[a].from == b || elements_[a].to == b || elements_[b].from == a || elements_[b].to == a;
      if (link)
        continue;
      for (auto &[net, var] : carries[a])
        model.AddLessOrEqual(LinearExpr(var) + usedB - carry(b, net), 1);
    }
  }

  // no lone Metal1 nodes
  std::vector<std::vector<int>> incident(elements_.size());
  for (size_t e = 0; e < elements_.size(); ++e)
    if (live[e] && elements_[e].kind == Kind::Edge) {
      incident[elements_[e].from].push_back(int(e));
      incident[elements_[e].to].push_back(int(e));
    }
  std::vector<std::vector<int>> coveringPins(elements_.size());
  for (const auto &relation : relations_)
    if (relation.type == Relation::Touch)
      for (auto [p, n] : {std::pair{relation.a, relation.b}, std::pair{relation.b, relation.a}})
        if (elements_[p].kind == Kind::Pin && live[p] && elements_[n].kind == Kind::Node)
          coveringPins[n].push_back(p);
  for (size_t e = 0; e < elements_.size(); ++e) {
    const Element &element = elements_[e];
    if (!live[e] || element.kind != Kind::Node || element.layer != Lay::Metal1 || accessNodes.count(int(e)))
      continue;
    LinearExpr support;
    for (int edge : incident[e])
      support += used[edge];
    for (int pin : coveringPins[e])
      support += used[pin];
    model.AddLessOrEqual(used[e], support);
  }

  // each net's connection holds under an assumption, so that a failure names the nets
  std::map<int, BoolVar> connected;
  for (const auto &terminal : terminals_)
    if (!connected.count(terminal.net))
      connected[terminal.net] = model.NewBoolVar();
  for (const auto &choice : pinChoices_)
    if (!connected.count(choice.first))
      connected[choice.first] = model.NewBoolVar();
  std::vector<BoolVar> assumptions;
  for (auto &[net, var] : connected)
    assumptions.push_back(var);
  model.AddAssumptions(assumptions);

  // one pin shape for each signal port
  for (const auto &choice : pinChoices_) {
    std::vector<BoolVar> chosen;
    for (int candidate : choice.second)
      if (live[candidate])
        chosen.push_back(carries[candidate].at(choice.first));
    if (chosen.empty())
      throw RouteError("net " + netNames_[choice.first] + ": no pin place survives the rules");
    model.AddExactlyOne(chosen).OnlyEnforceIf(connected.at(choice.first));
  }

  // connectivity: one flow per net from its first terminal to each of the others
  std::map<std::pair<int, int>, std::pair<IntVar, IntVar>> linkFlows;  // (link, net)
  struct Access {
    BoolVar open;
    IntVar forward, backward;  // into the grid and back to the terminal
  };
  std::map<std::pair<int, int>, Access> accessFlows;  // (terminal, node)
  std::map<int, std::vector<int>> terminalsOf;
  for (size_t i = 0; i < terminals_.size(); ++i)
    terminalsOf[terminals_[i].net].push_back(int(i));
  for (const auto &[net, list] : terminalsOf) {
    int64_t capacity = int64_t(list.size()) - 1;
    std::map<int, LinearExpr> balance;  // node -> inflow minus outflow
    std::vector<LinearExpr> terminalBalance(list.size());
    auto arc = [&](LinearExpr enable, std::function<void(IntVar, IntVar)> attach) {
      IntVar forward = model.NewIntVar(Domain(0, capacity));
      IntVar backward = model.NewIntVar(Domain(0, capacity));
      model.AddLessOrEqual(forward + backward, capacity * enable);
      attach(forward, backward);
      return std::pair{forward, backward};
    };
    for (size_t e = 0; e < elements_.size(); ++e) {
      if (!live[e] || elements_[e].from < 0 || !carries[e].count(net))
        continue;
      int from = elements_[e].from, to = elements_[e].to;
      auto [forward, backward] = arc(carries[e][net], [&](IntVar forward, IntVar backward) {
        balance[to] += forward - backward;
        balance[from] += backward - forward;
      });
      linkFlows[{int(e), net}] = {forward, backward};
    }
    for (size_t i = 0; i < list.size(); ++i) {
      const Terminal &terminal = terminals_[list[i]];
      int open = 0;
      for (int node : terminal.access)
        open += live[node] && carries[node].count(net);
      if (open == 0) {
        std::string what = terminal.pin ? std::string("pin") : layName(elements_[terminal.fixed.front()].layer);
        Rect box = terminal.pin ? Rect{} : elements_[terminal.fixed.front()].box;
        throw RouteError("net " + netNames_[net] + ": no grid node can reach its " + what + " terminal at (" +
                         std::to_string(box.x0) + ", " + std::to_string(box.y0) + ") nm");
      }
      std::vector<BoolVar> opens;
      for (int node : terminal.access) {
        if (!live[node] || !carries[node].count(net))
          continue;
        BoolVar open = model.NewBoolVar();
        opens.push_back(open);
        model.AddImplication(open, carries[node][net]);
        if (terminal.pin) {
          LinearExpr covering;
          for (int pin : coveringPins[node])
            covering += carry(pin, net);
          model.AddLessOrEqual(open, covering);
        }
        auto [forward, backward] = arc(open, [&](IntVar forward, IntVar backward) {
          balance[node] += forward - backward;
          terminalBalance[i] += backward - forward;
        });
        accessFlows[{list[i], node}] = {open, forward, backward};
      }

      // the flow implies this, but the clause lets the search see it without the LP
      model.AddBoolOr(opens).OnlyEnforceIf(connected.at(net));
    }
    for (auto &[node, flow] : balance)
      model.AddEquality(flow, 0).OnlyEnforceIf(connected.at(net));
    for (size_t i = 1; i < list.size(); ++i)
      model.AddEquality(terminalBalance[i], 1).OnlyEnforceIf(connected.at(net));
    model.AddEquality(terminalBalance[0], -capacity).OnlyEnforceIf(connected.at(net));
  }

  // give a routing to the solver as a whole hint, each net's flow along a tree from its first terminal
  std::vector<std::vector<int>> links(elements_.size());
  for (size_t e = 0; e < elements_.size(); ++e)
    if (live[e] && elements_[e].from >= 0) {
      links[elements_[e].from].push_back(int(e));
      links[elements_[e].to].push_back(int(e));
    }
  auto hint = [&](const grid::Negotiation &routing) {
    for (size_t k = 0; k < pick.size(); ++k)
      model.AddHint(pick[k], int(k) == routing.option);
    for (size_t e = 0; e < elements_.size(); ++e)
      for (auto &[net, var] : carries[e])
        model.AddHint(var, routing.nets[e] == net);
    for (const auto &[net, list] : terminalsOf) {
      std::vector<int> entry(list.size(), -1);
      for (size_t i = 0; i < list.size(); ++i) {
        const Terminal &terminal = terminals_[list[i]];
        for (int node : terminal.access) {
          bool covered = !terminal.pin;
          for (int pin : coveringPins[node])
            covered = covered || routing.nets[pin] == net;
          if (routing.nets[node] == net && covered) {
            entry[i] = node;
            break;
          }
        }
      }
      if (std::count(entry.begin(), entry.end(), -1) > 0)
        continue;
      std::map<int, std::pair<int, int>> parent;  // node -> (link, node nearer the root)
      std::vector<int> queue{entry[0]};
      parent[entry[0]] = {-1, -1};
      for (size_t head = 0; head < queue.size(); ++head)
        for (int link : links[queue[head]]) {
          if (routing.nets[link] != net)
            continue;
          int other = elements_[link].from == queue[head] ? elements_[link].to : elements_[link].from;
          if (!parent.count(other)) {
            parent[other] = {link, queue[head]};
            queue.push_back(other);
          }
        }
      std::map<int, int64_t> forward, backward;
      for (size_t i = 1; i < list.size(); ++i)
        for (int node = entry[i]; parent.count(node) && parent[node].first >= 0; node = parent[node].second) {
          auto [link, nearer] = parent[node];
          (elements_[link].from == nearer ? forward : backward)[link] += 1;
        }
      for (auto &[key, flows] : linkFlows)
        if (key.second == net) {
          model.AddHint(flows.first, forward.count(key.first) ? forward[key.first] : 0);
          model.AddHint(flows.second, backward.count(key.first) ? backward[key.first] : 0);
        }
      for (size_t i = 0; i < list.size(); ++i)
        for (auto &[key, access] : accessFlows)
          if (key.first == list[i]) {
            bool entered = key.second == entry[i];
            model.AddHint(access.open, entered);
            model.AddHint(access.forward, entered && i == 0 ? int64_t(list.size()) - 1 : 0);
            model.AddHint(access.backward, entered && i > 0 ? 1 : 0);
          }
    }
  };

  if (routing.routed)
    hint(routing);

  // find any routing first, without the cost and with no LP, because the cost-driven
  // search rarely reaches the first solution of a crowded cell
  StageReport findReport;
  CpSolverResponse found;
  try {
    SolverSettings finding = cell_.solver;
    finding.deterministicTime = cell_.solver.findDeterministicTime;
    found = solveStage(model, finding, stageName("route.find"), findReport, StageSearch{0, false});
  } catch (StageError &error) {
    error.report.attempt = attempt_;
    cell_.stages.push_back(error.report);
    std::map<int, std::vector<int>> blamed;
    for (int variable : error.report.core)
      for (auto &[net, var] : connected)
        if (var.index() == variable)
          blamed[net];
    std::string nets = blamed.empty() ? "nets " + netList(terminalsOf) : "nets that cannot all connect: " + netList(blamed);
    throw StageError("stage " + stageName("route.find") + " ended " + error.report.status + " within " +
                         std::to_string(baseSites_ + int(optionWidth_.size()) - 1) + " sites; " + nets,
                     error.report);
  }
  findReport.attempt = attempt_;
  cell_.stages.push_back(findReport);

  // then the fewest sites and, below that, the least wiring, starting from that routing;
  // interleaving lets large neighbourhood search rework the first routing on the one worker
  model.ClearHints();
  for (int variable = 0; variable < model.Proto().variables_size(); ++variable)
    model.AddHint(model.GetIntVarFromProtoIndex(variable), found.solution(variable));
  LinearExpr cost;
  int64_t costBound = 1;
  for (size_t e = 0; e < elements_.size(); ++e)
    if (live[e] && elements_[e].cost) {
      cost += elements_[e].cost * used[e];
      costBound += elements_[e].cost;
    }
  model.Minimize(costBound * sites + cost);
  StageReport report;
  CpSolverResponse response;
  try {
    response = solveStage(model, cell_.solver, stageName("route"), report, StageSearch{-1, true});
  } catch (StageError &error) {
    error.report.attempt = attempt_;
    cell_.stages.push_back(error.report);
    throw StageError("stage " + stageName("route") + " ended " + error.report.status + " from the routing that stage " +
                         stageName("route.find") + " had found",
                     error.report);
  }
  report.siteWeight = costBound;
  report.attempt = attempt_;
  cell_.stages.push_back(report);
  int option = 0;
  for (size_t k = 0; k < pick.size(); ++k)
    if (SolutionBooleanValue(response, pick[k]))
      option = int(k);

  // read each element's net back
  std::vector<int> chosen(elements_.size(), -1);
  for (size_t e = 0; e < elements_.size(); ++e) {
    if (elements_[e].kind == Kind::Fixed)
      chosen[e] = elements_[e].fixedNet;
    else if (live[e])
      for (auto &[candidate, var] : carries[e])
        if (SolutionBooleanValue(response, var))
          chosen[e] = candidate;
  }

  // drop wiring that reaches no terminal, since the flow only asks terminals to connect
  std::vector<int> group(elements_.size());
  for (size_t e = 0; e < group.size(); ++e)
    group[e] = int(e);
  std::function<int(int)> root = [&](int e) { return group[e] == e ? e : group[e] = root(group[e]); };
  auto join = [&](int a, int b) {
    if (chosen[a] >= 0 && chosen[a] == chosen[b])
      group[root(a)] = root(b);
  };
  for (size_t e = 0; e < elements_.size(); ++e)
    if (elements_[e].from >= 0 && chosen[e] >= 0) {
      join(int(e), elements_[e].from);
      join(int(e), elements_[e].to);
    }
  for (const auto &relation : relations_)
    if (relation.type == Relation::Touch)
      join(relation.a, relation.b);
  std::set<int> anchored;
  for (size_t e = 0; e < elements_.size(); ++e)
    if (chosen[e] >= 0 && (elements_[e].kind == Kind::Fixed || elements_[e].kind == Kind::Pin))
      anchored.insert(root(int(e)));

  // read the solution back as shapes
  Routed routed;
  routed.sites = baseSites_ + option;
  routed.option = option;
  routed.width = optionWidth_[option];
  for (size_t e = 0; e < elements_.size(); ++e) {
    const Element &element = elements_[e];
    int net = chosen[e];
    if (net < 0 && element.kind != Kind::Fixed)
      continue;
    if (element.kind != Kind::Fixed && !anchored.count(root(int(e)))) {
      routed.usage["dropped"] += 1;
      continue;
    }
    const char *kinds[] = {"fixed", "node", "edge", "contact", "pin"};
    routed.usage[std::string(kinds[int(element.kind)]) + (element.kind == Kind::Edge ? std::string(".") + layName(element.layer) : "")] += 1;
    for (const auto &shape : element.shapes) {
      std::string name = net >= 0 ? netNames_[net] : "";
      if (element.kind == Kind::Pin)
        routed.pins.push_back({name, shape.rect});
      routed.shapes.push_back({shape.lay, shape.rect, name});
    }
  }
  return routed;
}

Routed Router::run() {
  prepare();
  Routed routed = solve();

  // rails are drawn by the drawing stage at the chosen width
  routed.shapes.erase(std::remove_if(routed.shapes.begin(), routed.shapes.end(),
                                     [&](const Shape &shape) {
                                       return shape.lay == Lay::Metal1 && shape.rect.x0 == 0 &&
                                              shape.rect.x1 == optionWidth_.back() &&
                                              shape.rect.height() == t_.railWidth;
                                     }),
                      routed.shapes.end());
  return routed;
}

int Router::gateNodes(int finger) {
  prepare();
  const Shape &gate = elements_[size_t(gates_.at(size_t(finger)).first)].shapes.front();
  int count = 0;
  for (const auto &element : elements_)
    if (element.kind == Kind::Node && element.layer == Lay::Poly && !element.dropped &&
        touches(element.shapes.front().rect, gate.rect))
      ++count;
  return count;
}

void Router::prepare() {
  for (const auto &port : cell_.netlist.ports)
    netIndex(port);
  buildDevices();

  // width options: the devices' own extent, then extra sites for wiring
  int64_t extent = 0;
  for (const auto &element : elements_)
    for (const auto &shape : element.shapes)
      extent = std::max(extent, shape.rect.x1 + sideSpace(shape.lay));
  baseSites_ = std::max<int>(1, int((extent + t_.siteWidth - 1) / t_.siteWidth));
  for (int k = 0; k <= t_.extraSites; ++k)
    optionWidth_.push_back((baseSites_ + k) * t_.siteWidth);
  columns_ = 0;
  while (f_.columnX(columns_) < optionWidth_.back())
    ++columns_;

  // rails span the widest option
  for (auto [net, track] : {std::pair{std::string("VSS"), t_.vssTrack}, std::pair{std::string("VDD"), t_.vddTrack}}) {
    Element rail;
    rail.kind = Kind::Fixed;
    rail.layer = Lay::Metal1;
    rail.fixedNet = netIndex(net);
    int64_t bottom = y(track) - lowerHalf(t_.railWidth, r_.grid());
    rail.shapes.push_back({Lay::Metal1, {0, bottom, optionWidth_.back(), bottom + t_.railWidth}, net});
    add(rail);
  }

  buildGrid();
  if (metal2_)
    buildMetal2();
  buildPins();
  sizeOptions();
  relate();
  findTerminals();
}

} // namespace

Routed routeCell(CellContext &cell, int attempt, bool probe, bool metal2) {
  cell.frame.compactedX = compactColumns(cell);
  Router router(cell, attempt, probe, metal2);
  return router.run();
}

int gateExits(CellContext &cell, int finger) {
  cell.frame.compactedX = compactColumns(cell);
  Router router(cell, 0, true);
  return router.gateNodes(finger);
}

} // namespace drape
