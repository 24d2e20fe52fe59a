// drape: one cell from netlist to GDS and LEF
#include "drape.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>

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
    if (stage.siteWeight > 0)
      std::fprintf(stderr, " sites at least %lld", (long long)stage.sitesBound());
    std::fprintf(stderr, "\n");
  }
}

} // namespace

int runDrape(const Options &options) {
  auto start = std::chrono::steady_clock::now();
  std::string stage = "rules";
  std::vector<StageReport> history;  // solver stages of a failed run, for its message

  // a failed run leaves none of its outputs behind
  for (const auto &path : {options.gdsPath, options.lefPath, options.reportPath})
    if (!path.empty())
      std::filesystem::remove(path);

  try {
    Rules rules = Rules::fromKitRoot(options.kitRoot);
    stage = "template";
    Template tmpl = readTemplate(options.templatePath);
    stage = "netlist";
    Netlist netlist = readNetlist(options.netlistPath, options.cell);

    CellContext cell{rules, tmpl, netlist, {}, options.ties, {}, {}, 0, {}, {}};
    cell.solver.seed = tmpl.seed;
    cell.solver.deterministicTime = options.deterministicTime >= 0 ? options.deterministicTime : tmpl.deterministicTime;
    cell.solver.findDeterministicTime =
        options.deterministicTime >= 0 ? options.deterministicTime : tmpl.findDeterministicTime;
    stage = "template";
    cell.frame = makeFrame(cell);

    Routed routed;
    try {
      stage = "place";
      Placer placer(cell);
      if (cell.fingers.empty()) {
        // a tie row needs room for one contact inside its inset Activ
        int64_t least = tmpl.siteWidth * std::max(1, options.sites);
        if (options.ties)
          least = std::max(least, 2 * cell.frame.tieSide + rules.length("Cnt_a") + 2 * rules.length("Cnt_c"));
        routed.sites = int((least + tmpl.siteWidth - 1) / tmpl.siteWidth);
        routed.width = routed.sites * tmpl.siteWidth;
      } else {
        // probe placements best first by negotiation alone, keep the one routed in the fewest
        // sites, and give it to the solver; where none is routed the solver decides on the first
        LoopResult loop = placementLoop(cell, placer, tmpl.attempts, [&](int attempt) -> std::optional<Probe> {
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
          routed = routeCell(cell, bestAttempt, false);
        } catch (const StageError &error) {
          // the last stage may add Metal2 strips; its report keeps the Metal1 stage's status beside it
          std::fprintf(stderr, "drape: %s: GatPoly and Metal1 ended %s, trying Metal2 strips\n", options.cell.c_str(),
                       error.report.status.c_str());
          routed = routeCell(cell, bestAttempt, false, true);
        }
      }
    } catch (const StageError &) {
      history = cell.stages;
      throw;
    }
    stage = "draw";
    Drawn drawn = drawCell(cell, routed);
    requireAccess(drawn, rules, tmpl.metal2Pitch, tmpl.metal2Offset);

    stage = "write";
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::string gds = gdsBytes(drawn, rules);
    std::string lef = lefText(drawn, tmpl);
    std::string report = reportJson(cell, &drawn, "", seconds, routed.usage);
    writeFile(options.gdsPath, gds);
    writeFile(options.lefPath, lef);
    if (!options.reportPath.empty())
      writeFile(options.reportPath, report);
    std::fprintf(stderr, "drape: %s drawn, %d sites (%.2f um), %.1f s\n", options.cell.c_str(), drawn.sites,
                 double(drawn.width) / 1000.0, seconds);
    printStages(cell.stages);
    return 0;
  } catch (const StageError &error) {
    std::fprintf(stderr, "drape: %s failed in stage %s: %s\n", options.cell.c_str(), stage.c_str(), error.what());
    printStages(history.empty() ? std::vector<StageReport>{error.report} : history);
  } catch (const std::exception &error) {
    std::fprintf(stderr, "drape: %s failed in stage %s: %s\n", options.cell.c_str(), stage.c_str(), error.what());
  }
  for (const auto &path : {options.gdsPath, options.lefPath, options.reportPath})
    if (!path.empty())
      std::filesystem::remove(path);
  return 1;
}

} // namespace drape
