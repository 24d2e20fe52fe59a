// Solver stages
#include "stage.h"

#include "ortools/sat/sat_parameters.pb.h"

namespace drape {

using namespace operations_research::sat;

CpSolverResponse solveStage(const CpModelBuilder &model, const SolverSettings &settings, const std::string &name,
                            StageReport &report, StageSearch search) {
  SatParameters parameters;
  parameters.set_num_workers(1);
  parameters.set_random_seed(settings.seed);
  parameters.set_max_deterministic_time(settings.deterministicTime);
  parameters.set_log_search_progress(false);
  if (search.linearization >= 0)
    parameters.set_linearization_level(search.linearization);
  parameters.set_interleave_search(search.interleave);

  Model environment;
  environment.Add(NewSatParameters(parameters));
  CpSolverResponse response = SolveCpModel(model.Build(), &environment);

  report.name = name;
  report.status = CpSolverStatus_Name(response.status());
  report.objective = response.objective_value();
  report.bound = response.best_objective_bound();
  report.deterministicTime = response.deterministic_time();
  report.wallTime = response.wall_time();
  report.branches = response.num_branches();
  report.conflicts = response.num_conflicts();
  report.variables = model.Proto().variables_size();
  report.constraints = model.Proto().constraints_size();
  for (int variable : response.sufficient_assumptions_for_infeasibility())
    report.core.push_back(variable);
  if (response.status() != CpSolverStatus::OPTIMAL && response.status() != CpSolverStatus::FEASIBLE)
    throw StageError("stage " + name + " ended " + report.status, report);
  return response;
}

} // namespace drape
