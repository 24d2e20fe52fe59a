// Placement loop tests
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <string>

#include "place/place.h"
#include "template/template.h"
#include "kit.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using namespace drape;

namespace {

const std::string kSource = DRAPE_SOURCE_DIR;

std::vector<std::pair<int, bool>> placementOf(const CellContext &cell) {
  std::vector<std::pair<int, bool>> placement;
  for (const auto &finger : cell.fingers)
    placement.push_back({finger.slot, finger.flipped});
  return placement;
}

void print(const char *what, const CellContext &cell) {
  std::printf("place: %s:", what);
  for (const auto &finger : cell.fingers)
    std::printf(" %s@%d%s", cell.netlist.devices[size_t(finger.device)].name.c_str(), finger.slot,
                finger.flipped ? "f" : "");
  std::printf("\n");
}

// A cell of the library with its frame, ready to be placed
struct Setup {
  Setup(const std::string &file, const std::string &name)
      : rules(Rules::fromKitRoot(kitRoot())), tmpl(readTemplate(kSource + "/template/drape.toml")),
        netlist(readNetlist(kSource + "/cells/" + file, name)),
        cell{rules, tmpl, netlist, {}, false, {}, {}, 0, {}, {}} {
    cell.solver = solverSettings(tmpl);
    cell.frame = makeFrame(cell);
  }
  Rules rules;
  Template tmpl;
  Netlist netlist;
  CellContext cell;
};

} // namespace

TEST_CASE("the PAL inverter's second placement is no twin of its first", "[place]") {
  Setup setup("drape_pal_inv.spice", "drape_pal_inv");
  CellContext &cell = setup.cell;
  const Netlist &netlist = setup.netlist;

  Placer placer(cell);
  REQUIRE(placer.next());
  print("first", cell);
  auto first = placementOf(cell);
  auto twins = placer.twins(first);
  std::printf("place: %zu twins of the first placement, itself included\n", twins.size());

  // the mirror, and the exchange of A with A_N and Y with Y_N, which swaps the devices in pairs
  int width = 0;
  for (auto [slot, flipped] : first)
    width = std::max(width, slot + 1);
  std::vector<std::pair<int, bool>> mirrored, exchanged(first.size());
  for (auto [slot, flipped] : first)
    mirrored.push_back({width - 1 - slot, !flipped});
  std::map<std::string, std::string> partner = {{"XPY", "XPN"}, {"XPN", "XPY"}, {"XNY", "XNN"}, {"XNN", "XNY"}};
  for (int level = 1; level <= 4; ++level) {
    partner["XDY" + std::to_string(level)] = "XDN" + std::to_string(level);
    partner["XDN" + std::to_string(level)] = "XDY" + std::to_string(level);
  }
  for (size_t i = 0; i < cell.fingers.size(); ++i)
    for (size_t j = 0; j < cell.fingers.size(); ++j)
      if (netlist.devices[size_t(cell.fingers[j].device)].name ==
          partner.at(netlist.devices[size_t(cell.fingers[i].device)].name))
        exchanged[j] = first[i];
  CHECK(std::find(twins.begin(), twins.end(), first) != twins.end());
  CHECK(std::find(twins.begin(), twins.end(), mirrored) != twins.end());
  CHECK(std::find(twins.begin(), twins.end(), exchanged) != twins.end());

  placer.exclude();
  REQUIRE(placer.next());
  print("second", cell);
  auto second = placementOf(cell);
  CHECK(std::find(twins.begin(), twins.end(), second) == twins.end());
}

TEST_CASE("a cell without dual-rail ports has only its mirror twin", "[place]") {
  Setup setup("drape_inv_1.spice", "drape_inv_1");
  CellContext &cell = setup.cell;

  Placer placer(cell);
  REQUIRE(placer.next());
  print("inverter", cell);
  CHECK(placer.twins(placementOf(cell)).size() == 2);
}

TEST_CASE("an attempt that does not route is followed by a new placement, no twin of an earlier one", "[place]") {
  Setup setup("drape_pal_inv.spice", "drape_pal_inv");
  CellContext &cell = setup.cell;
  Placer placer(cell);

  std::vector<std::vector<std::pair<int, bool>>> tried;
  LoopResult loop = placementLoop(cell, placer, 3, 0.0, [&](int attempt) -> std::optional<Probe> {
    std::printf("place: attempt %d, not routed\n", attempt);
    print("proposed", cell);
    tried.push_back(placementOf(cell));
    return std::nullopt;
  });
  REQUIRE(tried.size() == 3);
  CHECK(loop.probed == 3);
  CHECK(loop.attempt == 0);

  // the first placement goes on to the solver
  std::vector<std::pair<int, bool>> given;
  for (const auto &finger : loop.fingers)
    given.push_back({finger.slot, finger.flipped});
  CHECK(given == tried[0]);
  for (size_t later = 1; later < tried.size(); ++later)
    for (size_t earlier = 0; earlier < later; ++earlier) {
      auto twins = placer.twins(tried[earlier]);
      CHECK(std::find(twins.begin(), twins.end(), tried[later]) == twins.end());
    }
}

TEST_CASE("the loop keeps the placement routed in the fewest sites, in either order", "[place]") {
  for (auto sites : {std::vector<int>{12, 11}, std::vector<int>{11, 12}, std::vector<int>{11, 11}}) {
    Setup setup("drape_pal_inv.spice", "drape_pal_inv");
    CellContext &cell = setup.cell;
    Placer placer(cell);
    LoopResult loop = placementLoop(cell, placer, 2, 0.0, [&](int attempt) -> std::optional<Probe> {
      std::printf("place: attempt %d routed in %d sites with one extra\n", attempt, sites[size_t(attempt - 1)]);
      return Probe{sites[size_t(attempt - 1)], 1};
    });
    int expected = sites[1] < sites[0] ? 2 : 1;
    std::printf("place: kept attempt %d\n", loop.attempt);
    CHECK(loop.attempt == expected);
    CHECK(loop.probed == 2);
  }
}

TEST_CASE("a routing at the least device extent seen ends the loop, and a wider one does not", "[place]") {
  Setup setup("drape_pal_inv.spice", "drape_pal_inv");
  CellContext &cell = setup.cell;
  Placer placer(cell);
  std::vector<Probe> probes = {{11, 1}, {11, 0}, {10, 0}, {10, 0}};
  LoopResult loop = placementLoop(cell, placer, 4, 0.0, [&](int attempt) -> std::optional<Probe> {
    Probe probe = probes[size_t(attempt - 1)];
    std::printf("place: attempt %d routed in %d sites, %d extra\n", attempt, probe.sites, probe.option);
    return probe;
  });
  CHECK(loop.attempt == 3);
  CHECK(loop.probed == 3);
}

TEST_CASE("a placement routed without extra sites ends the loop", "[place]") {
  Setup setup("drape_pal_inv.spice", "drape_pal_inv");
  CellContext &cell = setup.cell;
  Placer placer(cell);
  LoopResult loop = placementLoop(cell, placer, 5, 0.0, [&](int attempt) -> std::optional<Probe> {
    std::printf("place: attempt %d\n", attempt);
    if (attempt == 1)
      return std::nullopt;
    return Probe{11, 0};
  });
  CHECK(loop.attempt == 2);
  CHECK(loop.probed == 2);
}

TEST_CASE("devices named adjacent sit side by side, in order or mirrored", "[place]") {
  Setup setup("drape_lpal_and2.spice", "drape_lpal_and2");
  CellContext &cell = setup.cell;
  std::vector<std::string> group{"XKY1", "XKY2", "XKN2", "XKN1"};
  cell.adjacent = {group};

  Placer placer(cell);
  REQUIRE(placer.next());
  print("adjacent", cell);
  std::vector<int> slots;
  for (const std::string &name : group)
    for (const auto &finger : cell.fingers)
      if (setup.netlist.devices[size_t(finger.device)].name == name)
        slots.push_back(finger.slot);
  REQUIRE(slots.size() == group.size());
  int step = slots[1] - slots[0];
  CHECK((step == 1 || step == -1));
  for (size_t k = 1; k < slots.size(); ++k)
    CHECK(slots[k] - slots[k - 1] == step);
}

TEST_CASE("an adjacent group that cannot be placed is refused with its devices named", "[place]") {
  std::vector<std::pair<std::vector<std::string>, std::string>> cases = {
      {{"XKY1", "XNOPE"}, "adjacent device XNOPE is not in the cell"},
      {{"XKY1", "XKY1"}, "adjacent device XKY1 is named twice"},
      {{"XKY1", "XPY"}, "adjacent devices XKY1 and XPY lie in different rows"},
      {{"XKY1", "XKN1"}, "adjacent devices XKY1 and XKN1 share no diffusion net"},
  };
  for (const auto &[group, message] : cases) {
    Setup setup("drape_lpal_and2.spice", "drape_lpal_and2");
    setup.cell.adjacent = {group};
    std::printf("place: adjacent %s,%s is refused\n", group[0].c_str(), group[1].c_str());
    try {
      Placer placer(setup.cell);
      FAIL("the group was accepted");
    } catch (const NetlistError &error) {
      CHECK(std::string(error.what()) == message);
    }
  }
}

namespace {

// Fingers of one row at the given slots, each gate on its own net and every diffusion on VSS
void placeGates(CellContext &cell, DeviceType type, const std::vector<std::pair<int, std::string>> &gates) {
  for (auto [slot, gate] : gates) {
    Finger finger;
    finger.type = type;
    finger.gate = gate;
    finger.source = finger.drain = type == DeviceType::Nmos ? "VSS" : "VDD";
    finger.slot = slot;
    cell.fingers.push_back(finger);
  }
}

// Nets N1 to N3 on NMOS gates and P1 to P3 on PMOS gates in slots 0 to 2, each again in slots 4 to 6,
// so that all six cross diffusion column 6; the net left out has one gate only
void crossed(Setup &setup, const std::string &without) {
  setup.cell.fingers.clear();
  std::vector<std::pair<int, std::string>> nmos, pmos;
  for (int k = 0; k < 3; ++k) {
    std::string n = "N" + std::to_string(k + 1), p = "P" + std::to_string(k + 1);
    nmos.push_back({k, n});
    pmos.push_back({k, p});
    if (n != without)
      nmos.push_back({k + 4, n});
    if (p != without)
      pmos.push_back({k + 4, p});
  }
  placeGates(setup.cell, DeviceType::Nmos, nmos);
  placeGates(setup.cell, DeviceType::Pmos, pmos);
}

} // namespace

TEST_CASE("a column boundary offers the Metal1 lanes from track 4 to track 8", "[place]") {
  Setup setup("drape_inv_1.spice", "drape_inv_1");
  std::printf("place: %d lanes\n", boundaryLanes(setup.cell));
  CHECK(boundaryLanes(setup.cell) == 5);
}

TEST_CASE("the busiest column is counted at the lane count and one net past it", "[place]") {
  Setup past("drape_inv_1.spice", "drape_inv_1");
  crossed(past, "");
  Boundary busiest = busiestBoundary(past.cell);
  std::printf("place: six crossing nets, busiest column %d with %zu\n", busiest.column, busiest.nets.size());
  CHECK(busiest.column == 6);
  CHECK(int(busiest.nets.size()) == boundaryLanes(past.cell) + 1);

  Setup at("drape_inv_1.spice", "drape_inv_1");
  crossed(at, "P3");
  busiest = busiestBoundary(at.cell);
  std::printf("place: five crossing nets, busiest column %d with %zu\n", busiest.column, busiest.nets.size());
  CHECK(busiest.column == 6);
  CHECK(int(busiest.nets.size()) == boundaryLanes(at.cell));
}

TEST_CASE("the busiest column is the one most nets cross, on either side", "[place]") {
  // N1 spans columns 1 to 9 and N2 columns 3 to 11, so columns 4 to 8 each see both; a third net
  // across column 8 alone, or across column 4 alone, decides
  struct Case {
    std::vector<std::pair<int, std::string>> third;
    int column;
    size_t nets;
  };
  for (const Case &test : {Case{{}, 4, 2}, Case{{{3, "N3"}, {6, "N3"}}, 8, 3}, Case{{{0, "N3"}, {2, "N3"}}, 4, 3}}) {
    Setup setup("drape_inv_1.spice", "drape_inv_1");
    setup.cell.fingers.clear();
    std::vector<std::pair<int, std::string>> gates{{0, "N1"}, {4, "N1"}, {1, "N2"}, {5, "N2"}};
    gates.insert(gates.end(), test.third.begin(), test.third.end());
    placeGates(setup.cell, DeviceType::Nmos, gates);
    Boundary busiest = busiestBoundary(setup.cell);
    std::printf("place: busiest column %d with %zu nets\n", busiest.column, busiest.nets.size());
    CHECK(busiest.column == test.column);
    CHECK(busiest.nets.size() == test.nets);
  }
}

TEST_CASE("rails and nets of a single terminal cross no column", "[place]") {
  Setup setup("drape_inv_1.spice", "drape_inv_1");
  setup.cell.fingers.clear();
  placeGates(setup.cell, DeviceType::Nmos, {{0, "N1"}, {5, "N2"}});
  std::printf("place: two lone gates between VSS diffusions\n");
  CHECK(busiestBoundary(setup.cell).column == -1);
  for (const Boundary &boundary : crossings(setup.cell))
    CHECK(boundary.nets.empty());
}

// A looser Cnt_f narrows the column pitch until a diffusion break needs two empty slots. Forbidding
// every pair of fingers two slots apart also forbade three fingers in one run.
TEST_CASE("with two-slot diffusion breaks, runs of fingers still share and a one-slot gap is refused", "[place]") {
  Setup setup("drape_pal_inv.spice", "drape_pal_inv");
  setup.cell.frame.breakSlots = 2;
  Placer placer(setup.cell);
  REQUIRE(placer.next());
  print("two-slot breaks", setup.cell);
  std::printf("place: %d slots\n", setup.cell.slots);
  CHECK(setup.cell.slots <= 10);
  for (DeviceType type : {DeviceType::Nmos, DeviceType::Pmos}) {
    std::vector<int> taken;
    for (const auto &finger : setup.cell.fingers)
      if (finger.type == type)
        taken.push_back(finger.slot);
    std::sort(taken.begin(), taken.end());
    for (size_t i = 1; i < taken.size(); ++i)
      CHECK(taken[i] - taken[i - 1] != 2);
  }
}

// The PAL inverter's unpriced placement has four nets across its busiest column (Y, Y_N, A and A_N
// between the pass devices). With the lanes narrowed to three, and then to four, the first proposal
// must keep within them at the same width.
TEST_CASE("the first proposal keeps within the lanes just under and at the busiest unpriced column", "[place]") {
  for (int lanes : {3, 4}) {
    Setup setup("drape_pal_inv.spice", "drape_pal_inv");
    setup.tmpl.nmosBelowTrack = 6 - lanes / 2;
    setup.tmpl.pmosAboveTrack = setup.tmpl.nmosBelowTrack + lanes - 1;
    REQUIRE(boundaryLanes(setup.cell) == lanes);
    Placer placer(setup.cell);
    REQUIRE(placer.next());
    Boundary busiest = busiestBoundary(setup.cell);
    print("priced", setup.cell);
    std::printf("place: %d lanes, %d slots, busiest column %d with %zu nets\n", lanes, setup.cell.slots, busiest.column,
                busiest.nets.size());
    CHECK(setup.cell.slots == 10);
    CHECK(int(busiest.nets.size()) <= lanes);
  }
}
