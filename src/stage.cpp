// Solver stages
#include "stage.h"

#include "ortools/sat/sat_parameters.pb.h"

namespace drape {

using namespace operations_research::sat;

namespace {

bool solved(const CpSolverResponse &response) {
  return response.status() == CpSolverStatus::OPTIMAL || response.status() == CpSolverStatus::FEASIBLE;
}

CpSolverResponse solveProto(const CpModelProto &proto, const SolverSettings &settings, double limit,
                            StageSearch search) {
  SatParameters parameters;
  parameters.set_num_workers(1);
  parameters.set_random_seed(settings.seed);
  parameters.set_max_deterministic_time(std::max(0.0, limit));
  parameters.set_log_search_progress(false);
  if (search.linearization >= 0)
    parameters.set_linearization_level(search.linearization);
  parameters.set_interleave_search(search.interleave);

  Model environment;
  environment.Add(NewSatParameters(parameters));
  return SolveCpModel(proto, &environment);
}

void record(const CpSolverResponse &response, const CpModelProto &proto, const std::string &name,
            StageReport &report) {
  report.name = name;
  report.status = CpSolverStatus_Name(response.status());
  report.objective = response.objective_value();
  report.bound = response.best_objective_bound();
  report.deterministicTime = response.deterministic_time();
  report.wallTime = response.wall_time();
  report.branches = response.num_branches();
  report.conflicts = response.num_conflicts();
  report.variables = proto.variables_size();
  report.constraints = proto.constraints_size();
  report.core.clear();
  for (int variable : response.sufficient_assumptions_for_infeasibility())
    report.core.push_back(variable);
}

} // namespace

CpSolverResponse solveStage(const CpModelBuilder &model, SolverSettings &settings, double limit,
                            const std::string &name, StageReport &report, StageSearch search) {
  CpSolverResponse response = solveProto(model.Proto(), settings, settings.allow(limit), search);
  settings.spent += response.deterministic_time();
  record(response, model.Proto(), name, report);
  if (!solved(response))
    throw StageError("stage " + name + " ended " + report.status, report);
  return response;
}

CpSolverResponse checkAssignment(const CpModelBuilder &model, const std::vector<int64_t> &values,
                                 SolverSettings &settings, double limit, StageReport &report) {
  CpModelProto proto = model.Proto();
  proto.clear_solution_hint();
  if (int(values.size()) != proto.variables_size())
    throw std::logic_error("an assignment of " + std::to_string(values.size()) + " values for a model of " +
                           std::to_string(proto.variables_size()) + " variables");
  for (int variable = 0; variable < proto.variables_size(); ++variable) {
    auto *domain = proto.mutable_variables(variable)->mutable_domain();
    domain->Clear();
    domain->Add(values[size_t(variable)]);
    domain->Add(values[size_t(variable)]);
  }
  CpSolverResponse response = solveProto(proto, settings, settings.allow(limit), StageSearch{});
  settings.spent += response.deterministic_time();
  record(response, proto, report.name, report);
  return response;
}

CpSolverResponse solveHanded(CpModelBuilder &model, const std::vector<int64_t> &handed, SolverSettings &settings,
                             double limit, double checkLimit, const std::string &name, StageReport &report,
                             StageSearch search) {
  model.ClearHints();
  for (int variable = 0; variable < model.Proto().variables_size(); ++variable)
    model.AddHint(model.GetIntVarFromProtoIndex(variable), handed.at(size_t(variable)));

  // check the handed solution before the search, so that a search that spends the cell's cap leaves
  // a checked solution behind
  StageReport checked;
  checked.name = name;
  CpSolverResponse check = checkAssignment(model, handed, settings, checkLimit, checked);
  if (check.status() == CpSolverStatus::INFEASIBLE) {
    report = checked;
    report.status = "MODEL_BUG";
    report.note = "the solution it was handed breaks its model";
    throw StageError("model bug in stage " + name + ": the solution handed to it breaks its model", report);
  }
  if (check.status() != CpSolverStatus::OPTIMAL) {
    report = checked;
    report.note = "the check of the solution it was handed ended " + checked.status;
    throw StageError("stage " + name + ": the check of the solution handed to it ended " + checked.status, report);
  }

  CpSolverResponse response = solveProto(model.Proto(), settings, settings.allow(limit), search);
  settings.spent += response.deterministic_time();
  record(response, model.Proto(), name, report);
  report.deterministicTime += checked.deterministicTime;
  report.wallTime += checked.wallTime;
  if (solved(response))
    return response;

  // keep the handed solution where CP-SAT found none
  std::string searched = report.status;
  if (searched == "INFEASIBLE") {
    report.status = "MODEL_BUG";
    report.note = "CP-SAT ended INFEASIBLE and the solution it was handed satisfies its model";
    throw StageError("model bug in stage " + name + ": CP-SAT ended INFEASIBLE and the solution handed to it "
                     "satisfies its model",
                     report);
  }
  report.status = "FEASIBLE";
  report.objective = check.objective_value();
  report.note = "kept the solution it was handed, checked with every variable fixed, after CP-SAT ended " + searched;
  return check;
}

} // namespace drape
