// Negotiation tests on small graphs
#include <cstdio>
#include <set>
#include <vector>

#include "route/graph.h"
#include "route/model.h"
#include "template/template.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using namespace drape;
using namespace drape::grid;

namespace {

// A poly path N0 - N1 - N2 between two terminals of net 0, with N0 and N2 closer than their
// space. Their only bridge B reaches a spare node N3, which is itself close to N2.
struct Path {
  struct Empty {};
  explicit Path(Empty) {}
  Path() {
    for (int i = 0; i < 4; ++i)
      node();
    edge(0, 1);
    edge(1, 2);
    bridge = edge(0, 3);
    relations.push_back({0, 2, Relation::Close, {bridge}});
    relations.push_back({3, 2, Relation::Close, {}});
    terminals.push_back({0, {}, {0}, false});
    terminals.push_back({0, {}, {2}, false});
  }
  int node() {
    Element element;
    element.kind = Kind::Node;
    element.layer = Lay::Poly;
    element.nets = {0};
    elements.push_back(element);
    return int(elements.size()) - 1;
  }
  int edge(int from, int to) {
    Element element;
    element.kind = Kind::Edge;
    element.layer = Lay::Poly;
    element.from = from;
    element.to = to;
    element.nets = {0};
    element.cost = 1;
    elements.push_back(element);
    return int(elements.size()) - 1;
  }
  Negotiation run() {
    live.assign(elements.size(), true);
    Graph graph{elements, relations, terminals, pinChoices, live, standAlone, shortRuns};
    Template tmpl = readTemplate(std::string(DRAPE_SOURCE_DIR) + "/template/drape.toml");
    Negotiation result = negotiate(graph, 1, 20, 20, tmpl.costs);
    std::printf("negotiate: %s after %d iterations\n", result.routed ? "routed" : "not routed", result.iterations);
    return result;
  }
  std::vector<Element> elements;
  std::vector<Relation> relations;
  std::vector<Terminal> terminals;
  std::vector<PinChoice> pinChoices;
  std::vector<bool> live;
  std::set<int> standAlone;
  std::vector<ShortRun> shortRuns;
  int bridge = -1;
};

} // namespace

TEST_CASE("a bridge that brings an unbridgeable close pair leaves the net unrouted", "[negotiate]") {
  Path path;
  CHECK_FALSE(path.run().routed);
}

TEST_CASE("a bridge that brings a close pair is itself bridged", "[negotiate]") {
  Path path;
  int second = path.edge(3, 2);
  path.relations[1].bridges = {second};
  Negotiation result = path.run();
  REQUIRE(result.routed);
  CHECK(result.nets[size_t(path.bridge)] == 0);
  CHECK(result.nets[size_t(second)] == 0);
}

TEST_CASE("a second pin place of the port never bridges a close pair", "[negotiate]") {
  Path path;
  path.elements[2].layer = Lay::Metal1;
  path.relations.pop_back();

  // the far terminal is the port's pin, whose two places are P1 over N2 and P2 elsewhere
  auto pin = [&]() {
    Element element;
    element.kind = Kind::Pin;
    element.layer = Lay::Metal1;
    element.nets = {0};
    path.elements.push_back(element);
    return int(path.elements.size()) - 1;
  };
  int first = pin(), second = pin();
  path.pinChoices.push_back({0, {first, second}});
  path.relations.push_back({first, 2, Relation::Touch, {}});
  path.terminals[1].pin = true;
  path.relations[0].bridges = {second};

  Negotiation result = path.run();
  int pins = int(result.routed && result.nets[size_t(first)] == 0) + int(result.routed && result.nets[size_t(second)] == 0);
  std::printf("negotiate: %d pin places used\n", pins);
  CHECK_FALSE(result.routed);
  CHECK(pins <= 1);
}

namespace {

// Two terminals of net 0 on Metal1 nodes N0 and N1 joined by one wire, a run too small for its
// minimum area, with a spare node N2 to the right
struct ShortWire {
  ShortWire() {
    for (int i = 0; i < 3; ++i)
      path.node();
    for (auto &element : path.elements)
      element.layer = Lay::Metal1;
    wire = path.edge(0, 1);
    extension = path.edge(1, 2);
    for (int e : {wire, extension})
      path.elements[size_t(e)].layer = Lay::Metal1;
    path.terminals.push_back({0, {}, {0}, false});
    path.terminals.push_back({0, {}, {1}, false});
  }
  Path path{Path::Empty{}};
  int wire = -1, extension = -1;
};

} // namespace

TEST_CASE("a Metal1 run under its minimum area grows by its extension", "[negotiate]") {
  ShortWire line;
  line.path.shortRuns.push_back({{line.wire}, -1, line.extension, {}, 1000});
  Negotiation result = line.path.run();
  REQUIRE(result.routed);
  CHECK(result.nets[size_t(line.extension)] == 0);
  CHECK(result.nets[2] == 0);
}

TEST_CASE("a Metal1 run under its minimum area with no way to grow is not routed", "[negotiate]") {
  ShortWire line;
  line.path.shortRuns.push_back({{line.wire}, -1, -1, {}, 1000});
  CHECK_FALSE(line.path.run().routed);
}

TEST_CASE("a Metal1 run whose attachment adds the area it needs stays as it is", "[negotiate]") {
  ShortWire line;
  line.path.shortRuns.push_back({{line.wire}, -1, line.extension, {{0, 1000}}, 1000});
  Negotiation result = line.path.run();
  REQUIRE(result.routed);
  CHECK(result.nets[size_t(line.extension)] == -1);
}

namespace {

// Poly nodes in a row N0 ... N4 with terminals of net 0 on N0 and N4. N1 and N3 face each other
// closer than their space, as a turn back along one net does.
struct Turn {
  Turn() {
    for (int i = 0; i < 5; ++i)
      path.node();
    for (int i = 0; i < 4; ++i)
      path.edge(i, i + 1);
    path.relations.push_back({1, 3, Relation::Close, {}});
    path.terminals.push_back({0, {}, {0}, false});
    path.terminals.push_back({0, {}, {4}, false});
  }

  // a longer way round from N0 to N4 that keeps clear of both
  void detour() {
    int previous = 0;
    for (int i = 0; i < 5; ++i) {
      int next = path.node();
      path.edge(previous, next);
      previous = next;
    }
    path.edge(previous, 4);
  }

  // whether CP-SAT finds any routing of the same graph
  bool modelRoutes() {
    Grid grid;
    grid.elements = path.elements;
    grid.relations = path.relations;
    grid.terminals = path.terminals;
    grid.live.assign(grid.elements.size(), true);
    grid.baseSites = 1;
    grid.optionWidth = {480};
    RouteModel model(grid);
    operations_research::sat::CpSolverResponse response = operations_research::sat::Solve(model.builder().Build());
    std::printf("negotiate: the model ends %s\n",
                operations_research::sat::CpSolverStatus_Name(response.status()).c_str());
    REQUIRE((response.status() == operations_research::sat::OPTIMAL ||
             response.status() == operations_research::sat::FEASIBLE ||
             response.status() == operations_research::sat::INFEASIBLE));
    return response.status() != operations_research::sat::INFEASIBLE;
  }
  Path path{Path::Empty{}};
};

} // namespace

TEST_CASE("a close pair is excluded for every net exactly where no live candidate bridges it", "[negotiate]") {
  std::printf("negotiate: the exclusion predicate on each kind of relation\n");
  std::vector<bool> live{true, true, true, false};
  CHECK(excludes({0, 1, Relation::Cross, {}}, live));
  CHECK(excludes({0, 1, Relation::Close, {}}, live));
  CHECK(excludes({0, 1, Relation::Close, {3}}, live));
  CHECK_FALSE(excludes({0, 1, Relation::Close, {3, 2}}, live));
  CHECK_FALSE(excludes({0, 1, Relation::Touch, {}}, live));
}

TEST_CASE("a bridgeless close pair of one net is refused by negotiation and by the model", "[negotiate]") {
  Turn turn;
  CHECK_FALSE(turn.path.run().routed);
  CHECK_FALSE(turn.modelRoutes());
}

TEST_CASE("negotiation takes the way round a bridgeless close pair of its own net", "[negotiate]") {
  Turn turn;
  turn.detour();
  Negotiation result = turn.path.run();
  REQUIRE(result.routed);
  CHECK_FALSE((result.nets[1] == 0 && result.nets[3] == 0));
  CHECK(turn.modelRoutes());
}

TEST_CASE("a bridgeless close pair of two nets is refused by negotiation and by the model", "[negotiate]") {
  // net 0 from N0 to N1 and net 1 from N2 to N3, with N1 and N2 too close
  Turn turn;
  Path &path = turn.path;
  path = Path{Path::Empty{}};
  for (int i = 0; i < 4; ++i)
    path.node();
  path.edge(0, 1);
  path.edge(2, 3);
  for (auto &element : path.elements)
    element.nets = {0, 1};
  path.relations.push_back({1, 2, Relation::Close, {}});
  path.terminals.push_back({0, {}, {0}, false});
  path.terminals.push_back({0, {}, {1}, false});
  path.terminals.push_back({1, {}, {2}, false});
  path.terminals.push_back({1, {}, {3}, false});
  CHECK_FALSE(path.run().routed);
  CHECK_FALSE(turn.modelRoutes());
}
