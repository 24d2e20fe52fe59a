// Solver stages
#pragma once

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "ortools/sat/cp_model.h"

namespace drape {

struct StageReport {
  std::string name;
  std::string status;
  std::string note;  // how the stage ended where CP-SAT's status alone does not say
  double objective = 0, bound = 0;
  double deterministicTime = 0, wallTime = 0;
  int64_t branches = 0, conflicts = 0;
  int variables = 0, constraints = 0;
  int rounds = 0;   // iterations of a stage that repeats, such as negotiation
  int attempt = 0;  // placement attempt the stage belongs to
  std::vector<int> core;  // assumption variables that together cannot hold, when INFEASIBLE
  int64_t siteWeight = 0;  // route only: objective units per site, ahead of the wiring cost

  // Fewest sites that the bound still allows, for the route stage
  int64_t sitesBound() const { return int64_t(std::floor(bound / double(siteWeight))); }
};

struct StageError : std::runtime_error {
  StageError(const std::string &what, StageReport report) : std::runtime_error(what), report(std::move(report)) {}
  StageReport report;
};

// Work limits of each stage, in CP-SAT's deterministic seconds, and the cap of the whole cell
struct SolverSettings {
  int seed = 0;
  double placeTime = 0;      // first placement
  double nextPlaceTime = 0;  // each later placement, started from the one before
  double findTime = 0;       // route.find where it must search
  double routeTime = 0;      // route, started from the routing found
  double cellTime = 0;       // every stage of one cell together
  double spent = 0;

  // Limit of a stage: its own, or what is left of the cell's cap where that is less
  double allow(double limit) const { return std::min(limit, cellTime - spent); }
};

// Search settings of one stage; a linearization level of -1 keeps CP-SAT's own
struct StageSearch {
  int linearization = -1;
  bool interleave = false;  // CP-SAT's subsolvers, LNS among them, in turn on the one worker
};

// Solve on one worker with a fixed seed and a work limit, counting the work against the cell's cap;
// throw unless a solution is found
operations_research::sat::CpSolverResponse solveStage(const operations_research::sat::CpModelBuilder &model,
                                                      SolverSettings &settings, double limit,
                                                      const std::string &name, StageReport &report,
                                                      StageSearch search = {});

// Solve with every variable fixed to a complete assignment, which holds where the status is OPTIMAL
operations_research::sat::CpSolverResponse checkAssignment(const operations_research::sat::CpModelBuilder &model,
                                                           const std::vector<int64_t> &values,
                                                           SolverSettings &settings, double limit,
                                                           StageReport &report);

// Solve a stage that is handed a complete solution of its model as its start. The handed solution
// is first checked with every variable fixed to it (within checkLimit), and one that fails the check
// is a model bug named after the stage. The stage ends at least FEASIBLE: where CP-SAT then finds
// nothing within the limit, the checked solution is kept.
operations_research::sat::CpSolverResponse solveHanded(operations_research::sat::CpModelBuilder &model,
                                                       const std::vector<int64_t> &handed,
                                                       SolverSettings &settings, double limit, double checkLimit,
                                                       const std::string &name, StageReport &report,
                                                       StageSearch search = {});

} // namespace drape
