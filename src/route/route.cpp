// Cell routing on the grid
#include "route/route.h"

#include <chrono>

#include "route/graph.h"
#include "route/model.h"
#include "route/readback.h"

namespace drape {

using namespace operations_research::sat;

namespace {

using grid::Element;
using grid::Kind;

class Router {
public:
  Router(CellContext &cell, int attempt, bool probe, bool metal2 = false)
      : cell_(cell), attempt_(attempt), probe_(probe), metal2_(metal2) {}
  Routed run();
  int gateNodes(int finger);

private:
  std::string stageName(const std::string &name) const { return metal2_ ? name + ".metal2" : name; }
  void prepare();
  grid::Negotiation negotiateStage();
  Routed probed(const grid::Negotiation &routing) const;
  CpSolverResponse findStage(grid::RouteModel &model, const grid::Negotiation &routing);
  CpSolverResponse improveStage(grid::RouteModel &model, const CpSolverResponse &found);

  CellContext &cell_;
  int attempt_ = 0;
  bool probe_ = false;
  bool metal2_ = false;
  grid::Grid grid_;
};

void Router::prepare() {
  grid_ = grid::buildCandidates(cell_, metal2_);
  grid::relateCandidates(cell_.rules, grid_);
  grid::findTerminals(grid_);
}

// Negotiate a routing first; a probe ends there with the width it reached
grid::Negotiation Router::negotiateStage() {
  StageReport negotiation;
  negotiation.name = stageName("route.negotiate");
  negotiation.attempt = attempt_;
  auto start = std::chrono::steady_clock::now();
  grid::Negotiation routing =
      grid::negotiate(grid_.view(), int(grid_.optionWidth.size()), cell_.tmpl.routeRounds, cell_.tmpl.stallRounds,
                      cell_.tmpl.costs);
  negotiation.status = routing.routed ? "ROUTED" : "UNROUTED";
  negotiation.rounds = routing.iterations;

  // name the nets left in conflict at the closest iteration
  for (auto [net, count] : routing.conflicts)
    negotiation.note += std::string(negotiation.note.empty() ? "closest iteration leaves " : ", ") +
                        grid_.netNames[size_t(net)] + " " + std::to_string(count);
  negotiation.wallTime = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  cell_.stages.push_back(negotiation);
  return routing;
}

Routed Router::probed(const grid::Negotiation &routing) const {
  if (!routing.routed)
    throw UnroutedError("negotiation found no routing after " + std::to_string(routing.iterations) + " iterations");
  Routed probe;
  probe.sites = grid_.baseSites + routing.option;
  probe.option = routing.option;
  probe.width = grid_.optionWidth[size_t(routing.option)];
  return probe;
}

// Check the negotiated routing against the model with every variable fixed to it. Without one, find
// any routing with no cost and no LP, because the cost-driven search rarely reaches the first
// solution of a crowded cell.
CpSolverResponse Router::findStage(grid::RouteModel &model, const grid::Negotiation &routing) {
  StageReport report;
  report.name = stageName("route.find");
  report.attempt = attempt_;
  std::vector<int64_t> handed = routing.routed ? model.assignment(routing) : std::vector<int64_t>{};
  if (!handed.empty()) {
    CpSolverResponse check = checkAssignment(model.builder(), handed, cell_.solver, cell_.solver.findTime, report);
    report.attempt = attempt_;
    if (check.status() == CpSolverStatus::OPTIMAL) {
      report.note = "checked the negotiated routing with every variable fixed";
      cell_.stages.push_back(report);
      return check;
    }
    if (check.status() == CpSolverStatus::INFEASIBLE) {
      report.status = "MODEL_BUG";
      report.note = "the negotiated routing breaks the model";
      cell_.stages.push_back(report);
      throw StageError("model bug in stage " + report.name + ": the negotiated routing breaks its model", report);
    }
    cell_.stages.push_back(report);
    throw StageError("stage " + report.name + " ended " + report.status + " in the check of the negotiated routing",
                     report);
  }

  // an unrouted negotiation still hints its closest iteration
  if (!routing.nets.empty())
    model.hintNets(routing);
  CpSolverResponse found;
  try {
    found = solveStage(model.builder(), cell_.solver, cell_.solver.findTime, report.name, report,
                       StageSearch{0, false});
  } catch (StageError &error) {
    error.report.attempt = attempt_;
    cell_.stages.push_back(error.report);
    throw StageError("stage " + report.name + " ended " + error.report.status + " within " +
                         std::to_string(grid_.baseSites + int(grid_.optionWidth.size()) - 1) + " sites; " +
                         model.blamedNets(error.report.core),
                     error.report);
  }
  report.attempt = attempt_;
  cell_.stages.push_back(report);
  return found;
}

// Then the fewest sites and, below that, the least wiring, starting from that routing;
// interleaving lets large neighbourhood search rework the first routing on the one worker
CpSolverResponse Router::improveStage(grid::RouteModel &model, const CpSolverResponse &found) {
  model.minimizeCost();
  std::vector<int64_t> handed = model.assignment(found);
  StageReport report;
  CpSolverResponse response;
  try {
    response = solveHanded(model.builder(), handed, cell_.solver, cell_.solver.routeTime, cell_.solver.findTime,
                           stageName("route"), report, StageSearch{-1, true});
  } catch (StageError &error) {
    error.report.attempt = attempt_;
    cell_.stages.push_back(error.report);
    throw;
  }
  report.siteWeight = model.siteWeight();
  report.attempt = attempt_;
  cell_.stages.push_back(report);
  return response;
}

Routed Router::run() {
  prepare();
  grid::markLive(cell_.rules, grid_);
  grid::findShortRuns(cell_.rules, grid_);
  grid::Negotiation routing = negotiateStage();
  if (probe_)
    return probed(routing);

  grid::RouteModel model(grid_);
  CpSolverResponse found = findStage(model, routing);
  CpSolverResponse response = improveStage(model, found);
  return grid::readBack(grid_, model.chosen(response), model.option(response), cell_.tmpl.railWidth);
}

int Router::gateNodes(int finger) {
  prepare();
  const Shape &gate = grid_.elements[size_t(grid_.gates.at(size_t(finger)).first)].shapes.front();
  int count = 0;
  for (const auto &element : grid_.elements)
    if (element.kind == Kind::Node && element.layer == Lay::Poly && !element.dropped &&
        touches(element.shapes.front().rect, gate.rect))
      ++count;
  return count;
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
