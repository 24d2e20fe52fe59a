// JSON report writer
#include "write/write.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <nlohmann/json.hpp>

namespace drape {

namespace {

nlohmann::ordered_json failureEntry(const Failure &failure) {
  nlohmann::ordered_json entry = {{"stage", failure.stage}, {"message", failure.message}};
  if (failure.solver) {
    entry["solver_stage"] = failure.solver->name;
    entry["status"] = failure.solver->status;
    entry["attempt"] = failure.solver->attempt;
    if (!failure.solver->note.empty())
      entry["note"] = failure.solver->note;
  }
  return entry;
}

} // namespace

int metal2Strips(const std::vector<Shape> &shapes) {
  std::map<std::pair<int64_t, int64_t>, std::vector<std::pair<int64_t, int64_t>>> columns;
  for (const auto &shape : shapes)
    if (shape.lay == Lay::Metal2)
      columns[{shape.rect.x0, shape.rect.x1}].push_back({shape.rect.y0, shape.rect.y1});
  int strips = 0;
  for (auto &[extent, spans] : columns) {
    std::sort(spans.begin(), spans.end());
    int64_t reach = 0;
    for (size_t i = 0; i < spans.size(); ++i) {
      if (i == 0 || spans[i].first > reach)
        ++strips;
      reach = i == 0 ? spans[i].second : std::max(reach, spans[i].second);
    }
  }
  return strips;
}

std::string failureJson(const std::string &cell, const Failure &failure, double seconds) {
  nlohmann::ordered_json report;
  report["cell"] = cell;
  report["result"] = "failed";
  report["failure"] = failureEntry(failure);
  report["seconds"] = seconds;
  report["stages"] = nlohmann::ordered_json::array();
  return report.dump(2) + "\n";
}

std::string reportJson(const CellContext &cell, const Drawn *drawn, const std::optional<Failure> &failure,
                       double seconds, const std::map<std::string, int> &usage) {
  nlohmann::ordered_json report;
  report["cell"] = cell.netlist.cell;
  report["result"] = failure ? "failed" : "drawn";
  if (failure)
    report["failure"] = failureEntry(*failure);
  if (drawn) {
    report["sites"] = drawn->sites;
    report["metal2_shapes"] = std::count_if(drawn->shapes.begin(), drawn->shapes.end(),
                                            [](const Shape &shape) { return shape.lay == Lay::Metal2; });
    report["metal2_strips"] = metal2Strips(drawn->shapes);
    report["width_um"] = double(drawn->width) / 1000.0;
    report["height_um"] = double(drawn->height) / 1000.0;
    report["area_um2"] = double(drawn->width) * double(drawn->height) / 1e6;
  }
  report["seconds"] = seconds;
  report["units"] = cell.solver.spent;
  report["solver"] = {{"workers", 1},
                      {"seed", cell.solver.seed},
                      {"place_deterministic_time", cell.solver.placeTime},
                      {"next_place_deterministic_time", cell.solver.nextPlaceTime},
                      {"find_deterministic_time", cell.solver.findTime},
                      {"route_deterministic_time", cell.solver.routeTime},
                      {"cell_deterministic_time", cell.solver.cellTime}};
  nlohmann::ordered_json stages = nlohmann::ordered_json::array();
  for (const auto &stage : cell.stages) {
    double gap = 0;
    if (stage.status == "OPTIMAL" || stage.status == "FEASIBLE")
      gap = stage.objective == 0 ? 0 : (stage.objective - stage.bound) / std::max(1.0, std::abs(stage.objective));
    stages.push_back({{"attempt", stage.attempt},
                      {"stage", stage.name},
                      {"status", stage.status},
                      {"objective", stage.objective},
                      {"bound", stage.bound},
                      {"gap", gap},
                      {"deterministic_time", stage.deterministicTime},
                      {"wall_seconds", stage.wallTime},
                      {"branches", stage.branches},
                      {"conflicts", stage.conflicts},
                      {"variables", stage.variables},
                      {"constraints", stage.constraints},
                      {"iterations", stage.rounds}});
    if (!stage.note.empty())
      stages.back()["note"] = stage.note;
    if (stage.siteWeight > 0 && stage.bound > 0) {
      stages.back()["site_weight"] = stage.siteWeight;
      stages.back()["sites_bound"] = stage.sitesBound();
    }
  }
  report["stages"] = stages;
  nlohmann::ordered_json placement = nlohmann::ordered_json::array();
  for (const auto &finger : cell.fingers)
    placement.push_back({{"device", cell.netlist.devices[finger.device].name},
                         {"slot", finger.slot},
                         {"left", finger.left()},
                         {"gate", finger.gate},
                         {"right", finger.right()}});
  report["placement"] = placement;
  nlohmann::ordered_json bindings = nlohmann::ordered_json::array();
  for (const auto &binding : cell.bindings)
    bindings.push_back({{"rule", binding.rule},
                        {"value_nm", cell.rules.values().at(binding.rule)},
                        {"where", binding.where}});
  report["binding_rules"] = bindings;
  report["elements_used"] = usage;
  nlohmann::ordered_json values;
  for (const auto &[name, value] : cell.rules.values())
    values[name] = value;
  report["rules_read"] = values;
  return report.dump(2) + "\n";
}

} // namespace drape
