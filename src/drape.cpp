// drape: one cell from netlist to GDS and LEF
#include "drape.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <optional>
#include <tuple>

#include "cell.h"
#include "draw/access.h"
#include "draw/draw.h"
#include "place/place.h"
#include "route/route.h"
#include "write/write.h"

namespace drape {

namespace {

void writeFile(const std::string &path, const std::string &content) {
  std::filesystem::path target(path);
  if (target.has_parent_path())
    std::filesystem::create_directories(target.parent_path());
  std::string temporary = path + ".part";
  {
    std::ofstream out(temporary, std::ios::binary);
    out << content;
    if (!out)
      throw std::runtime_error("cannot write " + path);
  }
  std::filesystem::rename(temporary, path);
}

// Probe placements best first by negotiation alone, keep the one routed in the fewest sites, and
// give it to the solver; where none is routed the solver decides on the first
Routed placeAndRoute(CellContext &cell, const Options &options, std::string &stage) {
  Routed routed;
  Placer placer(cell);
  if (cell.fingers.empty()) {
    // a tie row needs room for one contact inside its inset Activ
    int64_t least = cell.tmpl.siteWidth * std::max(1, options.sites);
    if (options.ties)
      least = std::max(least, 2 * cell.frame.tieSide + cell.rules.length("Cnt_a") + 2 * cell.rules.length("Cnt_c"));
    routed.sites = int((least + cell.tmpl.siteWidth - 1) / cell.tmpl.siteWidth);
    routed.width = routed.sites * cell.tmpl.siteWidth;
    return routed;
  }

  // placements stop where the routing stages could no longer get their full limits
  double reserve = cell.solver.findTime + cell.solver.routeTime;
  LoopResult loop = placementLoop(cell, placer, cell.tmpl.attempts, reserve, [&](int attempt) -> std::optional<Probe> {
    stage = "route";
    std::optional<Probe> result;
    try {
      Routed probed = routeCell(cell, attempt, true);
      result = Probe{probed.sites, probed.option};
    } catch (const RouteError &) {
      // a placement that is not routed only moves the loop on
    }
    stage = "place";
    return result;
  });
  cell.fingers = loop.fingers;
  cell.slots = loop.slots;
  int bestAttempt = loop.attempt > 0 ? loop.attempt : 1;
  stage = "route";
  try {
    return routeCell(cell, bestAttempt, false);
  } catch (const StageError &error) {
    if (error.report.status == "MODEL_BUG")
      throw;
    // the last stage may add Metal2 strips; its report keeps the Metal1 stage's status beside it
    std::fprintf(stderr, "drape: %s: GatPoly and Metal1 ended %s, trying Metal2 strips\n", options.cell.c_str(),
                 error.report.status.c_str());
  }

  // negotiate with strips on the placements tried, that stage's own first, and route the first that
  // negotiates; where none does, CP-SAT decides on that stage's placement
  std::vector<int> order{bestAttempt};
  for (int attempt = 1; attempt <= int(loop.tried.size()); ++attempt)
    if (attempt != bestAttempt)
      order.push_back(attempt);
  for (int attempt : order) {
    if (attempt > int(loop.tried.size()))
      continue;
    std::tie(cell.fingers, cell.slots) = loop.tried[size_t(attempt - 1)];
    try {
      routeCell(cell, attempt, true, true);
    } catch (const RouteError &) {
      continue;
    }
    return routeCell(cell, attempt, false, true);
  }
  cell.fingers = loop.fingers;
  cell.slots = loop.slots;
  return routeCell(cell, bestAttempt, false, true);
}

// An objective exists only where a solution was found, so other stages print a dash
void printStages(const std::vector<StageReport> &stages) {
  for (const auto &stage : stages) {
    bool solved = stage.status == "OPTIMAL" || stage.status == "FEASIBLE";
    std::string objective = solved ? std::to_string(std::llround(stage.objective)) : "-";
    std::fprintf(stderr, "  attempt %d stage %-15s %-10s objective %s bound %.0f work %.3f variables %d constraints %d",
                 stage.attempt, stage.name.c_str(), stage.status.c_str(), objective.c_str(), stage.bound,
                 stage.deterministicTime, stage.variables, stage.constraints);
    if (stage.rounds > 0)
      std::fprintf(stderr, " iterations %d", stage.rounds);
    if (stage.siteWeight > 0 && stage.bound > 0)
      std::fprintf(stderr, " sites at least %lld", (long long)stage.sitesBound());
    if (!stage.note.empty())
      std::fprintf(stderr, " (%s)", stage.note.c_str());
    std::fprintf(stderr, "\n");
  }
}

} // namespace

SolverSettings solverSettings(const Template &tmpl) {
  SolverSettings settings;
  settings.seed = tmpl.seed;
  settings.placeTime = tmpl.placeTime;
  settings.nextPlaceTime = tmpl.nextPlaceTime;
  settings.findTime = tmpl.findTime;
  settings.routeTime = tmpl.routeTime;
  settings.cellTime = tmpl.cellTime;
  return settings;
}

int runDrape(const Options &options) {
  auto start = std::chrono::steady_clock::now();
  auto elapsed = [&]() { return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(); };
  std::string stage = "rules";

  // a failed run leaves only its report behind
  for (const auto &path : {options.gdsPath, options.lefPath, options.reportPath})
    if (!path.empty())
      std::filesystem::remove(path);

  std::optional<Rules> rules;
  std::optional<Template> tmpl;
  std::optional<Netlist> netlist;
  std::unique_ptr<CellContext> cell;
  std::string message;
  std::optional<StageReport> failed;
  try {
    rules = Rules::fromKitRoot(options.kitRoot);
    stage = "template";
    tmpl = readTemplate(options.templatePath);
    stage = "netlist";
    netlist = readNetlist(options.netlistPath, options.cell);

    cell = std::make_unique<CellContext>(
        CellContext{*rules, *tmpl, *netlist, solverSettings(*tmpl), options.ties, {}, {}, 0, {}, {}, options.adjacent});
    if (options.deterministicTime >= 0)
      for (double *limit : {&cell->solver.placeTime, &cell->solver.nextPlaceTime, &cell->solver.findTime,
                            &cell->solver.routeTime})
        *limit = options.deterministicTime;
    stage = "template";
    cell->frame = makeFrame(*cell);

    stage = "place";
    Routed routed = placeAndRoute(*cell, options, stage);

    stage = "draw";
    Drawn drawn = drawCell(*cell, routed);
    requireAccess(drawn, *rules, tmpl->metal2Pitch, tmpl->metal2Offset);

    stage = "write";
    std::string gds = gdsBytes(drawn, *rules);
    std::string lef = lefText(drawn, *tmpl);
    std::string report = reportJson(*cell, &drawn, {}, elapsed(), routed.usage);
    writeFile(options.gdsPath, gds);
    writeFile(options.lefPath, lef);
    if (!options.reportPath.empty())
      writeFile(options.reportPath, report);
    std::fprintf(stderr, "drape: %s drawn, %d sites (%.2f um), %d Metal2 strips, %.1f s, %.1f units\n",
                 options.cell.c_str(), drawn.sites, double(drawn.width) / 1000.0, metal2Strips(drawn.shapes), elapsed(),
                 cell->solver.spent);
    printStages(cell->stages);
    return 0;
  } catch (const StageError &error) {
    message = error.what();
    failed = error.report;
  } catch (const std::exception &error) {
    message = error.what();
  }

  // a routing failure names the busiest column of the placement it was given
  if (cell && stage == "route" && !cell->fingers.empty()) {
    Boundary busiest = busiestBoundary(*cell);
    if (busiest.column >= 0) {
      std::string nets;
      for (const auto &net : busiest.nets)
        nets += (nets.empty() ? "" : " ") + net;
      message += "; the busiest column, " + std::to_string(busiest.column) + ", is crossed by " +
                 std::to_string(busiest.nets.size()) + " nets (" + nets + ") against " +
                 std::to_string(boundaryLanes(*cell)) + " Metal1 lanes";
    }
  }

  // the report of a failed run names the stage, and the solver stage with its status
  std::fprintf(stderr, "drape: %s failed in stage %s: %s\n", options.cell.c_str(), stage.c_str(), message.c_str());
  if (cell)
    printStages(cell->stages.empty() && failed ? std::vector<StageReport>{*failed} : cell->stages);
  for (const auto &path : {options.gdsPath, options.lefPath})
    if (!path.empty())
      std::filesystem::remove(path);
  if (!options.reportPath.empty()) {
    Failure failure{stage, message, failed};
    writeFile(options.reportPath, cell ? reportJson(*cell, nullptr, failure, elapsed(), {})
                                       : failureJson(options.cell, failure, elapsed()));
  }
  return 1;
}

} // namespace drape
