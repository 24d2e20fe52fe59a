// Routing model
#pragma once

#include <map>
#include <string>
#include <vector>

#include "route/graph.h"

namespace drape::grid {

// CP-SAT model of one grid: each candidate carries one net at most, each net is a flow from its
// first terminal to the others, and the width option is chosen inside the model
class RouteModel {
public:
  explicit RouteModel(const Grid &grid);

  // Values of a negotiated routing, each net's flow along a tree from its first terminal; empty
  // where a net of the routing has no way into one of its terminals
  std::vector<int64_t> assignment(const Negotiation &routing) const;

  // Values of a solution of this model
  std::vector<int64_t> assignment(const operations_research::sat::CpSolverResponse &solution) const;

  // Hint the element nets and width of a routing that is not complete
  void hintNets(const Negotiation &routing);

  // Fewest sites first, then the least wiring cost
  void minimizeCost();
  int64_t siteWeight() const { return costBound_; }

  // Width option and the net of each element in a solution
  int option(const operations_research::sat::CpSolverResponse &solution) const;
  std::vector<int> chosen(const operations_research::sat::CpSolverResponse &solution) const;

  // Nets named by an infeasible core, or every net where the core names none
  std::string blamedNets(const std::vector<int> &core) const;

  operations_research::sat::CpModelBuilder &builder() { return model_; }

private:
  using BoolVar = operations_research::sat::BoolVar;
  using IntVar = operations_research::sat::IntVar;
  using LinearExpr = operations_research::sat::LinearExpr;

  struct Access {
    BoolVar open;
    IntVar forward, backward;  // into the grid and back to the terminal
  };

  void chooseWidth();
  void chooseNets();
  void joinLinks();
  void keepSpaces();
  void supportNodes();
  void keepAreas();
  void connectNets();
  LinearExpr carry(int element, int net) const;

  const Grid &g_;
  operations_research::sat::CpModelBuilder model_;
  std::vector<std::map<int, BoolVar>> carries_;
  std::vector<LinearExpr> used_;
  std::vector<BoolVar> pick_;
  std::vector<LinearExpr> allows_;  // picked option at least k
  LinearExpr sites_;
  std::vector<std::vector<int>> coveringPins_;
  std::map<int, BoolVar> connected_;
  std::map<int, std::vector<int>> terminalsOf_;
  std::map<std::pair<int, int>, std::pair<IntVar, IntVar>> linkFlows_;  // (link, net)
  std::map<std::pair<int, int>, Access> accessFlows_;                   // (terminal, node)
  std::vector<std::pair<BoolVar, std::vector<int>>> strips_;  // strip and its Metal2 nodes
  int64_t costBound_ = 1;
};

} // namespace drape::grid
