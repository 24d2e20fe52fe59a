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

struct SolverSettings {
  int seed = 0;
  double deterministicTime = 0;
  double findDeterministicTime = 0;  // the first search for any routing
};

// Search settings of one stage; a linearization level of -1 keeps CP-SAT's own
struct StageSearch {
  int linearization = -1;
  bool interleave = false;  // CP-SAT's subsolvers, LNS among them, in turn on the one worker
};

// Solve on one worker with a fixed seed and a work limit; throw unless a solution is found
operations_research::sat::CpSolverResponse solveStage(const operations_research::sat::CpModelBuilder &model,
                                                      const SolverSettings &settings, const std::string &name,
                                                      StageReport &report, StageSearch search = {});

} // namespace drape
