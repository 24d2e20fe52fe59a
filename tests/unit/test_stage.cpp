// Solver stage tests on small models
#include <cstdio>
#include <stdexcept>
#include <vector>

#include "stage.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace drape;
using namespace operations_research::sat;
using Catch::Matchers::ContainsSubstring;

namespace {

// A chain of bits, each at most one of a pair, with a cost on the first; no work is allowed
struct Chain {
  Chain() {
    for (int i = 0; i < 40; ++i)
      bits.push_back(model.NewBoolVar());
    for (size_t i = 0; i + 1 < bits.size(); ++i)
      model.AddBoolOr({bits[i], bits[i + 1]});
    model.Minimize(LinearExpr::Sum(bits));
    settings.seed = 7;
    settings.cellTime = 10;
  }
  std::vector<int64_t> alternating(int first) const {
    std::vector<int64_t> values;
    for (size_t i = 0; i < bits.size(); ++i)
      values.push_back((int(i) + first) % 2);
    return values;
  }
  CpModelBuilder model;
  std::vector<BoolVar> bits;
  SolverSettings settings;
};

} // namespace

TEST_CASE("a stage handed a solution keeps it when it may do no work", "[stage]") {
  Chain chain;
  StageReport report;
  CpSolverResponse response = solveHanded(chain.model, chain.alternating(1), chain.settings, 0.0, 1.0, "chain", report);
  std::printf("stage: %s, objective %.0f, %s\n", report.status.c_str(), report.objective, report.note.c_str());
  CHECK((report.status == "FEASIBLE" || report.status == "OPTIMAL"));
  CHECK(response.solution_size() == int(chain.bits.size()));
}

TEST_CASE("a handed solution that breaks the model is a model bug named after the stage", "[stage]") {
  Chain chain;
  std::vector<int64_t> broken(chain.bits.size(), 0);
  StageReport report;
  std::printf("stage: every bit of the chain handed as 0\n");
  CHECK_THROWS_WITH(solveHanded(chain.model, broken, chain.settings, 0.0, 1.0, "chain", report),
                    ContainsSubstring("model bug in stage chain"));
  CHECK(report.status == "MODEL_BUG");
}

TEST_CASE("a handed solution of the wrong size is refused", "[stage]") {
  Chain chain;
  StageReport report;
  std::vector<int64_t> cut = chain.alternating(0);
  cut.pop_back();
  CHECK_THROWS_AS(solveHanded(chain.model, cut, chain.settings, 0.0, 1.0, "chain", report), std::out_of_range);
  CHECK_THROWS_AS(checkAssignment(chain.model, cut, chain.settings, 1.0, report), std::logic_error);
}

TEST_CASE("a stage gets no more work than the cell has left", "[stage]") {
  Chain chain;
  chain.settings.spent = chain.settings.cellTime - 0.5;
  CHECK(chain.settings.allow(8.0) == 0.5);
  chain.settings.spent = 0;
  CHECK(chain.settings.allow(8.0) == 8.0);
}
