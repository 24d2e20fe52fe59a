// Routing graph tests on the first LPAL probe
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <memory>
#include <string>

#include "place/place.h"
#include "route/graph.h"
#include "route/route.h"
#include "template/template.h"
#include "write/write.h"
#include "kit.h"
#include "phased.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using namespace drape;

namespace {

const std::string kSource = DRAPE_SOURCE_DIR;

// The probe of the PAL core behind a PMOS mode switch, in the placement that the landed drape chose.
// In the NMOS row VSS|A|Y|A_N|PCI|A|Y_N|A_N|VSS the gates of XNY and XNN sit between gates of the
// other input.
struct LandedProbe {
  LandedProbe()
      : rules(Rules::fromKitRoot(kitRoot())), tmpl(readTemplate(kSource + "/template/drape.toml")),
        netlist(readNetlist(kSource + "/tests/cases/netlist/lpal_inv_pmos_head_05.spice", "lpal_inv_pmos_head_05")),
        cell{rules, tmpl, netlist, {}, false, {}, {}, 0, {}, {}} {
    cell.solver = solverSettings(tmpl);
    cell.solver.findTime = 30.0;
    cell.solver.cellTime = 100.0;
    cell.frame = makeFrame(cell);
    placer = std::make_unique<Placer>(cell);
    std::map<std::string, std::pair<int, bool>> slots = {{"XDY", {0, false}}, {"XNY", {1, true}}, {"XNN", {2, false}},
                                                         {"XDN", {3, true}},  {"XPY", {0, true}}, {"XPN", {1, false}},
                                                         {"XH", {3, true}}};
    cell.slots = 0;
    for (auto &finger : cell.fingers) {
      auto [slot, flipped] = slots.at(name(finger));
      finger.slot = slot;
      finger.flipped = flipped;
      cell.slots = std::max(cell.slots, slot + 1);
    }
  }
  std::string name(const Finger &finger) const { return netlist.devices[size_t(finger.device)].name; }
  int finger(const std::string &device) const {
    for (size_t i = 0; i < cell.fingers.size(); ++i)
      if (name(cell.fingers[i]) == device)
        return int(i);
    return -1;
  }
  Rules rules;
  Template tmpl;
  Netlist netlist;
  CellContext cell;
  std::unique_ptr<Placer> placer;
};

} // namespace

// The grid nodes in line with an inner gate lie 40 nm from the neighbouring finger's Activ, which is
// part of the same diffusion. Taking that Activ for a foreign one dropped them, so the gate could
// leave only by its node on track 4, and A and A_N blocked each other.
TEST_CASE("an inner gate of a shared diffusion keeps its in-line grid nodes", "[route]") {
  LandedProbe probe;
  for (const char *device : {"XNY", "XNN", "XDY", "XPY", "XPN"}) {
    int exits = gateExits(probe.cell, probe.finger(device));
    std::printf("route: gate of %s has %d GatPoly nodes\n", device, exits);
    CHECK(exits >= 3);
  }
}

// Listed miss: the probe does not route on GatPoly and Metal1 in this placement
TEST_CASE("the first LPAL probe routes in the landed placement", "[route][!mayfail]") {
  LandedProbe probe;
  std::printf("route: routing the probe placement with a 30 unit find limit\n");
  Routed routed;
  CHECK_NOTHROW(routed = routeCell(probe.cell, 1, false));
}

namespace {

// The VPCB phase of the PAL inverter, renamed from the schematic as the build does, with its frame
struct PalInverter {
  PalInverter(const std::string &run)
      : directory(std::filesystem::path(DRAPE_BINARY).parent_path().parent_path() / "unit_runs" / run),
        rules(Rules::fromKitRoot(kitRoot())), tmpl(readTemplate(kSource + "/template/drape.toml")),
        netlist(readNetlist(phasedNetlist(directory, "drape_pal_inv", "VPCB").string(), "drape_pal_inv_vpcb")),
        cell{rules, tmpl, netlist, {}, false, {}, {}, 0, {}, {}} {
    cell.solver = solverSettings(tmpl);
    cell.frame = makeFrame(cell);
  }
  const StageReport *stage(const std::string &name) const {
    for (const auto &stage : cell.stages)
      if (stage.name == name)
        return &stage;
    return nullptr;
  }
  std::filesystem::path directory;
  Rules rules;
  Template tmpl;
  Netlist netlist;
  CellContext cell;
};

} // namespace

// Candidate grid of the first placement, on GatPoly and Metal1
grid::Grid firstPlacementGrid(PalInverter &pal) {
  Placer placer(pal.cell);
  REQUIRE(placer.next());
  pal.cell.frame.compactedX = compactColumns(pal.cell);
  return grid::buildCandidates(pal.cell, false);
}

// Poly contacts of neighbouring compacted columns overlapped into a contact bar, which CntB.h1 rejects
TEST_CASE("no two contacts of the routed PAL inverter come closer than Cnt_b", "[route]") {
  PalInverter pal("contact_space");
  Placer placer(pal.cell);
  REQUIRE(placer.next());

  std::printf("route: routing the first placement of drape_pal_inv_vpcb\n");
  Routed routed = routeCell(pal.cell, 1, false);
  std::vector<Rect> contacts;
  for (const auto &shape : routed.shapes)
    if (shape.lay == Lay::Cont)
      contacts.push_back(shape.rect);
  std::printf("route: %zu contacts in %d sites\n", contacts.size(), routed.sites);
  int64_t space = pal.rules.length("Cnt_b");
  int closer = 0;
  for (size_t i = 0; i < contacts.size(); ++i)
    for (size_t j = i + 1; j < contacts.size(); ++j)
      if (gapSquared(contacts[i], contacts[j]) < space * space)
        ++closer;
  std::printf("route: %d contact pairs closer than Cnt_b\n", closer);
  CHECK(closer == 0);
}

TEST_CASE("the first LPAL probe routes with Metal2 strips in the landed placement", "[route]") {
  LandedProbe probe;
  std::printf("route: routing the probe placement with Metal2 strips, 30 unit find limit\n");
  Routed routed;
  REQUIRE_NOTHROW(routed = routeCell(probe.cell, 1, false, true));
  int strips = 0;
  for (const auto &shape : routed.shapes)
    strips += shape.lay == Lay::Metal2;
  std::printf("route: routed in %d sites with %d Metal2 shapes\n", routed.sites, strips);
  CHECK(strips > 0);
}

TEST_CASE("a route stage with no work left keeps the routing that route.find handed it", "[route]") {
  PalInverter pal("handed_routing");
  Placer placer(pal.cell);
  REQUIRE(placer.next());
  pal.cell.solver.routeTime = 0.0;
  std::printf("route: first placement of drape_pal_inv_vpcb, route stage limited to 0 units\n");
  Routed routed = routeCell(pal.cell, 1, false);
  const StageReport *find = pal.stage("route.find"), *route = pal.stage("route");
  REQUIRE(find);
  REQUIRE(route);
  std::printf("route: route.find %s, route %s (%s)\n", find->status.c_str(), route->status.c_str(), route->note.c_str());
  CHECK(find->status == "OPTIMAL");
  CHECK(route->status == "FEASIBLE");
  CHECK(!routed.shapes.empty());
}

// A run of one Metal1 wire between the gates of a bare series diffusion, 0.155 um apart, covers
// (0.155 + M1_a) x M1_a, and each poly contact adds M1_a x (Cnt_a + 2 M1_c1 - M1_a) above and below
TEST_CASE("a one-wire Metal1 run at the bare-joint pitch needs area from its attachments", "[route]") {
  PalInverter pal("short_runs");
  grid::Grid grid = firstPlacementGrid(pal);
  grid::relateCandidates(pal.rules, grid);
  grid::findTerminals(grid);
  grid::markLive(pal.rules, grid);
  grid::findShortRuns(pal.rules, grid);
  std::printf("route: %zu short Metal1 runs in the first placement of drape_pal_inv_vpcb\n", grid.shortRuns.size());

  int64_t wide = pal.rules.length("M1_a"), least = pal.rules.area("M1_d");
  int64_t pad = wide * (pal.rules.length("Cnt_a") + 2 * pal.rules.length("M1_c1") - wide);
  int checked = 0;
  for (const auto &run : grid.shortRuns) {
    if (run.edges.size() != 1)
      continue;
    const grid::Element &wire = grid.elements[size_t(run.edges.front())];
    int64_t length = pal.cell.frame.columnX(wire.column + 1) - pal.cell.frame.columnX(wire.column);
    if (length != 155)
      continue;
    int64_t base = (length + wide) * wide;
    if (checked < 3)
      std::printf("route: run at column %d track %d, need %lld nm2 against %lld from the rule values\n", wire.column, wire.track,
                  (long long)run.need, (long long)(least - base));
    CHECK(run.need == least - base);
    for (auto [element, area] : run.attachments)
      if (grid.elements[size_t(element)].kind == grid::Kind::Contact)
        CHECK(area == pad);
    ++checked;
  }
  std::printf("route: %d one-wire runs at 0.155 um checked, each contact adding %lld nm2\n", checked, (long long)pad);
  CHECK(checked > 0);
  CHECK(2 * pad < least - (155 + wide) * wide);
}

// A 0.8 um finger fits two contacts, and one contact on the rail's side leaves track 3 (NMOS) or
// track 9 (PMOS) to other nets; a 0.3 um finger has room for one contact only
TEST_CASE("a wide diffusion keeps the contacts that leave its inner track free", "[route]") {
  PalInverter pal("contacts_by_need");
  grid::Grid grid = firstPlacementGrid(pal);

  int64_t half = lowerHalf(pal.rules.length("M1_a"), pal.rules.grid()), space = pal.rules.length("M1_b");
  int64_t track3 = pal.tmpl.trackY(3) - half, track9 = pal.tmpl.trackY(9) + half;
  int wide = 0, narrow = 0;
  for (const auto &strip : grid.elements) {
    if (strip.kind != grid::Kind::Fixed || strip.layer != Lay::Metal1 || strip.fixedNet < 0 || strip.shapes.size() < 2)
      continue;
    const Rect &metal = strip.shapes.front().rect;
    int64_t activHeight = 0;
    for (const auto &activ : grid.elements)
      if (activ.kind == grid::Kind::Fixed && activ.layer == Lay::Activ && overlaps(activ.box, strip.shapes[1].rect))
        activHeight = activ.box.height();
    int contacts = int(strip.shapes.size()) - 1;
    bool nmos = metal.y1 < pal.tmpl.trackY(6);
    std::printf("route: %s strip of %s over %lld nm of Activ, %d contacts, from %lld to %lld nm\n",
                nmos ? "NMOS" : "PMOS", grid.netNames[size_t(strip.fixedNet)].c_str(), (long long)activHeight,
                contacts, (long long)metal.y0, (long long)metal.y1);
    CHECK(contacts == 1);
    if (activHeight >= 800) {
      ++wide;
      CHECK((nmos ? metal.y1 + space <= track3 : metal.y0 - space >= track9));
    } else {
      ++narrow;
    }
  }
  CHECK(wide > 0);
  CHECK(narrow > 0);
}

TEST_CASE("Metal2 strips are counted as vertical runs, in any order", "[route]") {
  auto metal2 = [](int64_t x, int64_t y0, int64_t y1) { return Shape{Lay::Metal2, {x, y0, x + 200, y1}, "A"}; };
  std::vector<Shape> shapes{metal2(480, 0, 400), metal2(480, 400, 900), metal2(480, 905, 1200), metal2(960, 0, 300),
                            Shape{Lay::Metal1, {0, 0, 100, 100}, "A"}};
  std::printf("route: one column in two runs, another column in one\n");
  CHECK(metal2Strips(shapes) == 3);
  std::reverse(shapes.begin(), shapes.end());
  CHECK(metal2Strips(shapes) == 3);
  CHECK(metal2Strips({}) == 0);
}

TEST_CASE("a pin net's Metal2 lies in its PORT and an inner net's under OBS", "[route]") {
  Drawn drawn;
  drawn.cell = "strips";
  drawn.width = 960;
  drawn.height = 5040;
  drawn.ports = {"A", "VDD", "VSS"};
  drawn.directions = {{"A", "INPUT"}, {"VDD", "INOUT"}, {"VSS", "INOUT"}};
  drawn.shapes = {{Lay::Metal1, {100, 800, 860, 960}, "A"},
                  {Lay::Metal2, {380, 500, 580, 1500}, "A"},
                  {Lay::Metal2, {860, 2000, 1060, 3000}, "M"}};
  Template tmpl = readTemplate(kSource + "/template/drape.toml");
  std::string lef = lefText(drawn, tmpl);
  std::printf("%s", lef.c_str());
  size_t pin = lef.find("PIN A"), end = lef.find("END A"), obs = lef.find("OBS");
  REQUIRE(pin != std::string::npos);
  REQUIRE(obs != std::string::npos);
  size_t inPort = lef.find("RECT 0.380 0.500 0.580 1.500", pin);
  CHECK(inPort < end);
  CHECK(lef.find("LAYER Metal2", pin) < end);
  CHECK(lef.find("RECT 0.380 0.500 0.580 1.500", obs) == std::string::npos);
  CHECK(lef.find("RECT 0.860 2.000 1.060 3.000", obs) != std::string::npos);
}
