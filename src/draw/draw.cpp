// Cell drawing
#include "draw/draw.h"

#include <algorithm>
#include <functional>
#include <set>

namespace drape {

namespace {

// Union area of touching groups on one layer
std::vector<std::pair<int64_t, std::string>> pieceAreas(const std::vector<Shape> &shapes, Lay lay) {
  std::vector<const Shape *> layer;
  for (const auto &shape : shapes)
    if (shape.lay == lay)
      layer.push_back(&shape);
  std::vector<int> group(layer.size());
  for (size_t i = 0; i < layer.size(); ++i)
    group[i] = int(i);
  std::function<int(int)> root = [&](int i) { return group[i] == i ? i : group[i] = root(group[i]); };
  for (size_t i = 0; i < layer.size(); ++i)
    for (size_t j = i + 1; j < layer.size(); ++j)
      if (touches(layer[i]->rect, layer[j]->rect))
        group[root(int(i))] = root(int(j));

  std::map<int, std::vector<const Shape *>> pieces;
  for (size_t i = 0; i < layer.size(); ++i)
    pieces[root(int(i))].push_back(layer[i]);
  std::vector<std::pair<int64_t, std::string>> areas;
  for (const auto &[id, members] : pieces) {
    std::vector<Rect> rects;
    for (const auto *shape : members)
      rects.push_back(shape->rect);
    int64_t area = unionArea(rects);
    std::string net;
    for (const auto *shape : members)
      if (!shape->net.empty())
        net = shape->net;
    areas.push_back({area, net});
  }
  return areas;
}

} // namespace

Drawn drawCell(CellContext &cell, const Routed &routed) {
  const Rules &r = cell.rules;
  const Template &t = cell.tmpl;
  const Frame &f = cell.frame;
  Drawn drawn;
  drawn.cell = cell.netlist.cell;
  drawn.sites = routed.sites;
  drawn.width = routed.width;
  drawn.height = t.siteHeight;
  drawn.shapes = routed.shapes;
  drawn.ports = cell.netlist.ports;
  if (cell.ties)
    drawn.lefClass = "CORE WELLTAP";
  else if (cell.fingers.empty())
    drawn.lefClass = "CORE SPACER";
  int64_t width = drawn.width, height = drawn.height;

  // rails, each its own pin
  for (auto [net, track] : {std::pair{std::string("VSS"), t.vssTrack}, std::pair{std::string("VDD"), t.vddTrack}}) {
    int64_t bottom = t.trackY(track) - lowerHalf(t.railWidth, r.grid());
    Rect rail{0, bottom, width, bottom + t.railWidth};
    drawn.shapes.push_back({Lay::Metal1, rail, net});
    drawn.pins.push_back({net, rail});
  }
  for (const auto &pin : routed.pins)
    drawn.pins.push_back(pin);

  // ties under the rails
  bool pmos = std::any_of(cell.fingers.begin(), cell.fingers.end(),
                          [](const Finger &finger) { return finger.type == DeviceType::Pmos; });
  int64_t nwellOverhang = f.nwellOverhang;
  if (cell.ties) {
    int64_t inset = f.tieSide;
    int64_t contact = r.length("Cnt_a"), step = contact + r.length("Cnt_b");
    int count = int((width - 2 * inset - 2 * r.length("Cnt_c") + r.length("Cnt_b")) / step);
    if (count < 1)
      throw DrawError("tie cell is too narrow for a contact");
    int64_t total = count * contact + (count - 1) * r.length("Cnt_b");
    int64_t start = ceilTo((width - total) / 2, r.grid());
    int64_t endcap = r.length("M1_c1");
    for (auto [net, track] : {std::pair{std::string("VSS"), t.vssTrack}, std::pair{std::string("VDD"), t.vddTrack}}) {
      int64_t edge = t.trackY(track);
      int64_t sense = edge == 0 ? 1 : -1;
      auto band = [&](int64_t near, int64_t far) {
        return Rect{0, std::min(edge + sense * near, edge + sense * far), 0, std::max(edge + sense * near, edge + sense * far)};
      };
      Rect activ = band(f.tieInset, f.tieReach);
      drawn.shapes.push_back({Lay::Activ, {inset, activ.y0, width - inset, activ.y1}, net});
      Rect cut = band(f.tieInset + r.length("Cnt_c"), f.tieInset + r.length("Cnt_c") + contact);
      for (int i = 0; i < count; ++i)
        drawn.shapes.push_back({Lay::Cont, {start + i * step, cut.y0, start + i * step + contact, cut.y1}, net});

      // Metal1 from the rail over the contacts, part of the rail's pin
      Rect cover = band(0, f.tieInset + r.length("Cnt_c") + contact + endcap);
      Rect patch{start - endcap, cover.y0, start + total + endcap, cover.y1};
      drawn.shapes.push_back({Lay::Metal1, patch, net});
      drawn.pins.push_back({net, patch});
    }
    int64_t psdBottom = f.tieInset - r.length("pSD_c1");
    int64_t psdTop = std::max(f.tieReach + r.length("pSD_c1"),
                              psdBottom + ceilTo((r.area("pSD_k") + width - 1) / width, r.grid()));
    drawn.shapes.push_back({Lay::PSD, {0, psdBottom, width, psdTop}, ""});
    nwellOverhang = std::max(nwellOverhang, r.length("NW_e"));
  }

  // implant and well bands
  if (pmos)
    drawn.shapes.push_back({Lay::PSD, {0, f.psdBottom, width, f.psdTop}, ""});
  // a filler carries the well band across the gap it fills
  if (pmos || cell.ties || cell.fingers.empty())
    drawn.shapes.push_back({Lay::NWell, {-nwellOverhang, f.nwellBottom, width + nwellOverhang, f.nwellTop}, ""});
  drawn.shapes.push_back({Lay::Boundary, {0, 0, width, height}, ""});

  // labels on every pin
  for (const auto &pin : drawn.pins) {
    drawn.shapes.push_back({Lay::Metal1Pin, pin.rect, pin.net});
    drawn.labels.push_back({pin.net, pin.rect.x0 + lowerHalf(pin.rect.width(), r.grid()),
                             pin.rect.y0 + lowerHalf(pin.rect.height(), r.grid())});
  }

  // port directions: a port reaching only gates is an input
  std::set<std::string> onDiffusion;
  for (const auto &finger : cell.fingers) {
    onDiffusion.insert(finger.source);
    onDiffusion.insert(finger.drain);
  }
  for (const auto &port : cell.netlist.ports) {
    if (port == "VDD" || port == "VSS")
      drawn.directions[port] = "INOUT";
    else if (t.clockTracks.count(port) || !onDiffusion.count(port))
      drawn.directions[port] = "INPUT";
    else
      drawn.directions[port] = "OUTPUT";
  }

  // minimum areas of every piece
  struct AreaRule {
    Lay lay;
    const char *rule;
  };
  for (const auto &check : {AreaRule{Lay::Metal1, "M1_d"}, AreaRule{Lay::Metal2, "Mn_d"}, AreaRule{Lay::Poly, "Gat_e"},
                            AreaRule{Lay::Activ, "Act_d"}, AreaRule{Lay::PSD, "pSD_k"}})
    for (const auto &[area, net] : pieceAreas(drawn.shapes, check.lay))
      if (area < r.area(check.rule))
        throw DrawError(std::string(layName(check.lay)) + " piece of net " + (net.empty() ? "-" : net) + " has area " +
                        std::to_string(area) + " nm2, under " + check.rule);

  // keep the row bindings only where the drawn cell shows them
  std::vector<Rect> activs, polys, cuts;
  for (const auto &shape : drawn.shapes) {
    if (shape.lay == Lay::Activ)
      activs.push_back(shape.rect);
    else if (shape.lay == Lay::Poly)
      polys.push_back(shape.rect);
    else if (shape.lay == Lay::Cont)
      cuts.push_back(shape.rect);
  }
  bool rowContact = false, bareGateEnd = false;
  for (const auto &cut : cuts) {
    int64_t middle = cut.y0 + lowerHalf(cut.height(), r.grid());
    if (middle != t.trackY(t.nmosBelowTrack) && middle != t.trackY(t.pmosAboveTrack))
      continue;
    for (const auto &activ : activs)
      if (cut.x0 < activ.x1 && cut.x1 > activ.x0 &&
          (activ.y0 - cut.y1 == r.length("Cnt_e") || cut.y0 - activ.y1 == r.length("Cnt_e")))
        rowContact = true;
  }
  for (const auto &gate : polys)
    for (const auto &activ : activs) {
      if (gate.x0 < activ.x0 || gate.x1 > activ.x1 || gate.y0 >= activ.y0 || gate.y1 <= activ.y1)
        continue;
      auto covered = [&](int64_t y) {
        return std::any_of(polys.begin(), polys.end(), [&](const Rect &other) {
          return !(other == gate) && other.x0 < gate.x1 && other.x1 > gate.x0 && other.y0 <= y && other.y1 > y;
        });
      };
      if ((gate.y1 - activ.y1 == r.length("Gat_c") && !covered(gate.y1)) ||
          (activ.y0 - gate.y0 == r.length("Gat_c") && !covered(gate.y0 - 1)))
        bareGateEnd = true;
    }
  auto unshown = [&](const Binding &binding) {
    return (binding.rule == "Cnt_e" && !rowContact) || (binding.rule == "Gat_c" && !bareGateEnd);
  };
  cell.bindings.erase(std::remove_if(cell.bindings.begin(), cell.bindings.end(), unshown), cell.bindings.end());

  // one copy of each shape, in a fixed order
  std::sort(drawn.shapes.begin(), drawn.shapes.end(), [](const Shape &a, const Shape &b) {
    return std::tie(a.lay, a.rect.x0, a.rect.y0, a.rect.x1, a.rect.y1, a.net) <
           std::tie(b.lay, b.rect.x0, b.rect.y0, b.rect.x1, b.rect.y1, b.net);
  });
  drawn.shapes.erase(std::unique(drawn.shapes.begin(), drawn.shapes.end(),
                                 [](const Shape &a, const Shape &b) {
                                   return a.lay == b.lay && a.rect.x0 == b.rect.x0 && a.rect.y0 == b.rect.y0 &&
                                          a.rect.x1 == b.rect.x1 && a.rect.y1 == b.rect.y1;
                                 }),
                     drawn.shapes.end());
  return drawn;
}

} // namespace drape
