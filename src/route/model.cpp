// Routing model
#include "route/model.h"

#include <algorithm>
#include <functional>

#include "route/route.h"

namespace drape::grid {

using namespace operations_research::sat;
using operations_research::Domain;

RouteModel::RouteModel(const Grid &grid)
    : g_(grid), carries_(grid.elements.size()), used_(grid.elements.size()), coveringPins_(grid.elements.size()) {
  chooseWidth();
  chooseNets();
  joinLinks();
  keepSpaces();
  supportNodes();
  keepAreas();
  connectNets();
}

LinearExpr RouteModel::carry(int element, int net) const {
  auto found = carries_[size_t(element)].find(net);
  return found == carries_[size_t(element)].end() ? LinearExpr(0) : LinearExpr(found->second);
}

// One width option, and from it the widest option each element needs
void RouteModel::chooseWidth() {
  size_t options = g_.optionWidth.size();
  for (size_t option = 0; option < options; ++option)
    pick_.push_back(model_.NewBoolVar());
  model_.AddExactlyOne(pick_);
  allows_.assign(options, LinearExpr());
  for (size_t k = 0; k < options; ++k) {
    for (size_t option = k; option < options; ++option)
      allows_[k] += pick_[option];
    sites_ += int64_t(g_.baseSites + k) * pick_[k];
  }
}

// One net at most on each element
void RouteModel::chooseNets() {
  for (size_t e = 0; e < g_.elements.size(); ++e) {
    const Element &element = g_.elements[e];
    if (!g_.live[e])
      continue;
    std::vector<BoolVar> choices;
    for (int net : element.nets) {
      BoolVar var = model_.NewBoolVar();
      carries_[e][net] = var;
      choices.push_back(var);
      used_[e] += var;
    }
    model_.AddAtMostOne(choices);
    if (element.minOption > 0)
      model_.AddLessOrEqual(used_[e], allows_[size_t(element.minOption)]);
  }
}

// Links need their ends on the same net
void RouteModel::joinLinks() {
  for (size_t e = 0; e < g_.elements.size(); ++e) {
    if (!g_.live[e] || g_.elements[e].from < 0)
      continue;
    for (auto &[net, var] : carries_[e]) {
      for (int end : {g_.elements[e].from, g_.elements[e].to}) {
        auto found = carries_[size_t(end)].find(net);
        if (found == carries_[size_t(end)].end() || !g_.live[size_t(end)])
          model_.AddEquality(var, 0);
        else
          model_.AddImplication(var, found->second);
      }
    }
  }
}

// Spacing between elements
void RouteModel::keepSpaces() {
  const auto &elements = g_.elements;
  for (const auto &relation : g_.relations) {
    int a = relation.a, b = relation.b;
    bool fixedA = elements[a].kind == Kind::Fixed, fixedB = elements[b].kind == Kind::Fixed;
    if ((!fixedA && !g_.live[a]) || (!fixedB && !g_.live[b]))
      continue;
    if (fixedA && fixedB)
      continue;
    LinearExpr usedA = fixedA ? LinearExpr(1) : used_[a];
    LinearExpr usedB = fixedB ? LinearExpr(1) : used_[b];
    if (excludes(relation, g_.live)) {
      model_.AddLessOrEqual(usedA + usedB, 1);
    } else if (relation.type == Relation::Close) {
      LinearExpr bridges;
      for (int c : relation.bridges)
        if (g_.live[c])
          bridges += used_[c];
      model_.AddLessOrEqual(usedA + usedB, LinearExpr(1) + bridges);
    } else if (!fixedA && !fixedB) {
      bool link = elements[a].from == b || elements[a].to == b || elements[b].from == a || elements[b].to == a;
      if (link)
        continue;
      for (auto &[net, var] : carries_[a])
        model_.AddLessOrEqual(LinearExpr(var) + usedB - carry(b, net), 1);
    }
  }
}

// No lone Metal1 nodes
void RouteModel::supportNodes() {
  const auto &elements = g_.elements;
  std::vector<std::vector<int>> incident(elements.size());
  for (size_t e = 0; e < elements.size(); ++e)
    if (g_.live[e] && elements[e].kind == Kind::Edge) {
      incident[elements[e].from].push_back(int(e));
      incident[elements[e].to].push_back(int(e));
    }
  for (const auto &relation : g_.relations)
    if (relation.type == Relation::Touch)
      for (auto [p, n] : {std::pair{relation.a, relation.b}, std::pair{relation.b, relation.a}})
        if (elements[p].kind == Kind::Pin && g_.live[p] && elements[n].kind == Kind::Node)
          coveringPins_[n].push_back(p);
  for (size_t e = 0; e < elements.size(); ++e) {
    const Element &element = elements[e];
    if (!g_.live[e] || element.kind != Kind::Node || element.layer != Lay::Metal1 || g_.standAlone.count(int(e)))
      continue;
    LinearExpr support;
    for (int edge : incident[e])
      support += used_[edge];
    for (int pin : coveringPins_[e])
      support += used_[pin];
    model_.AddLessOrEqual(used_[e], support);
  }
}

// A run too small for M1_d, with neither extension used, needs enough Metal1 from its nodes' attachments
void RouteModel::keepAreas() {
  for (const auto &run : g_.shortRuns) {
    LinearExpr added, exact;
    for (auto [element, area] : run.attachments)
      added += area * used_[size_t(element)];
    for (int edge : run.edges)
      exact += used_[size_t(edge)];
    for (int extension : {run.left, run.right})
      if (extension >= 0)
        exact -= used_[size_t(extension)];
    int64_t others = int64_t(run.edges.size()) - 1;
    model_.AddGreaterOrEqual(added - run.need * exact, -run.need * others);
  }
}

void RouteModel::connectNets() {
  const auto &elements = g_.elements;

  // each net's connection holds under an assumption, so that a failure names the nets
  for (const auto &terminal : g_.terminals)
    if (!connected_.count(terminal.net))
      connected_[terminal.net] = model_.NewBoolVar();
  for (const auto &choice : g_.pinChoices)
    if (!connected_.count(choice.first))
      connected_[choice.first] = model_.NewBoolVar();
  std::vector<BoolVar> assumptions;
  for (auto &[net, var] : connected_)
    assumptions.push_back(var);
  model_.AddAssumptions(assumptions);

  // one pin shape for each signal port
  for (const auto &choice : g_.pinChoices) {
    std::vector<BoolVar> chosen;
    for (int candidate : choice.second)
      if (g_.live[candidate])
        chosen.push_back(carries_[candidate].at(choice.first));
    if (chosen.empty())
      throw RouteError("net " + g_.netNames[choice.first] + ": no pin place survives the rules");
    model_.AddExactlyOne(chosen).OnlyEnforceIf(connected_.at(choice.first));
  }

  // one flow per net from its first terminal to each of the others
  for (size_t i = 0; i < g_.terminals.size(); ++i)
    terminalsOf_[g_.terminals[i].net].push_back(int(i));
  for (const auto &[net, list] : terminalsOf_) {
    int64_t capacity = int64_t(list.size()) - 1;
    std::map<int, LinearExpr> balance;  // node -> inflow minus outflow
    std::vector<LinearExpr> terminalBalance(list.size());
    auto arc = [&](LinearExpr enable, std::function<void(IntVar, IntVar)> attach) {
      IntVar forward = model_.NewIntVar(Domain(0, capacity));
      IntVar backward = model_.NewIntVar(Domain(0, capacity));
      model_.AddLessOrEqual(forward + backward, capacity * enable);
      attach(forward, backward);
      return std::pair{forward, backward};
    };
    for (size_t e = 0; e < elements.size(); ++e) {
      if (!g_.live[e] || elements[e].from < 0 || !carries_[e].count(net))
        continue;
      int from = elements[e].from, to = elements[e].to;
      auto [forward, backward] = arc(carries_[e][net], [&](IntVar forward, IntVar backward) {
        balance[to] += forward - backward;
        balance[from] += backward - forward;
      });
      linkFlows_[{int(e), net}] = {forward, backward};
    }
    for (size_t i = 0; i < list.size(); ++i) {
      const Terminal &terminal = g_.terminals[list[i]];
      int open = 0;
      for (int node : terminal.access)
        open += g_.live[node] && carries_[node].count(net);
      if (open == 0) {
        std::string what = terminal.pin ? std::string("pin") : layName(elements[terminal.fixed.front()].layer);
        Rect box = terminal.pin ? Rect{} : elements[terminal.fixed.front()].box;
        throw RouteError("net " + g_.netNames[net] + ": no grid node can reach its " + what + " terminal at (" +
                         std::to_string(box.x0) + ", " + std::to_string(box.y0) + ") nm");
      }
      std::vector<BoolVar> opens;
      for (int node : terminal.access) {
        if (!g_.live[node] || !carries_[node].count(net))
          continue;
        BoolVar open = model_.NewBoolVar();
        opens.push_back(open);
        model_.AddImplication(open, carries_[node][net]);
        if (terminal.pin) {
          LinearExpr covering;
          for (int pin : coveringPins_[node])
            covering += carry(pin, net);
          model_.AddLessOrEqual(open, covering);
        }
        auto [forward, backward] = arc(open, [&](IntVar forward, IntVar backward) {
          balance[node] += forward - backward;
          terminalBalance[i] += backward - forward;
        });
        accessFlows_[{list[i], node}] = {open, forward, backward};
      }

      // the flow implies this, but the clause lets the search see it without the LP
      model_.AddBoolOr(opens).OnlyEnforceIf(connected_.at(net));
    }
    for (auto &[node, flow] : balance)
      model_.AddEquality(flow, 0).OnlyEnforceIf(connected_.at(net));
    for (size_t i = 1; i < list.size(); ++i)
      model_.AddEquality(terminalBalance[i], 1).OnlyEnforceIf(connected_.at(net));
    model_.AddEquality(terminalBalance[0], -capacity).OnlyEnforceIf(connected_.at(net));
  }
}

std::vector<int64_t> RouteModel::assignment(const Negotiation &routing) const {
  const auto &elements = g_.elements;
  std::vector<int64_t> values(size_t(model_.Proto().variables_size()), 0);
  auto set = [&](const IntVar &var, int64_t value) { values[size_t(var.index())] = value; };
  auto setBool = [&](const BoolVar &var, bool value) {
    int index = var.index();
    values[size_t(index >= 0 ? index : -index - 1)] = index >= 0 ? value : !value;
  };

  // width, element nets and the connection of every net
  for (size_t k = 0; k < pick_.size(); ++k)
    setBool(pick_[k], int(k) == routing.option);
  for (size_t e = 0; e < elements.size(); ++e)
    for (auto &[net, var] : carries_[e])
      setBool(var, routing.nets[e] == net);
  for (auto &[net, var] : connected_)
    setBool(var, true);

  // each net's flow along a tree of its links from the first terminal's entry node
  std::vector<std::vector<int>> links(elements.size());
  for (size_t e = 0; e < elements.size(); ++e)
    if (g_.live[e] && elements[e].from >= 0) {
      links[elements[e].from].push_back(int(e));
      links[elements[e].to].push_back(int(e));
    }
  for (const auto &[net, list] : terminalsOf_) {
    std::vector<int> entry(list.size(), -1);
    for (size_t i = 0; i < list.size(); ++i) {
      const Terminal &terminal = g_.terminals[list[i]];
      for (int node : terminal.access) {
        bool covered = !terminal.pin;
        for (int pin : coveringPins_[node])
          covered = covered || routing.nets[pin] == net;
        if (routing.nets[node] == net && covered) {
          entry[i] = node;
          break;
        }
      }
    }
    if (std::count(entry.begin(), entry.end(), -1) > 0)
      return {};
    std::map<int, std::pair<int, int>> parent;  // node -> (link, node nearer the root)
    std::vector<int> queue{entry[0]};
    parent[entry[0]] = {-1, -1};
    for (size_t head = 0; head < queue.size(); ++head)
      for (int link : links[queue[head]]) {
        if (routing.nets[link] != net)
          continue;
        int other = elements[link].from == queue[head] ? elements[link].to : elements[link].from;
        if (!parent.count(other)) {
          parent[other] = {link, queue[head]};
          queue.push_back(other);
        }
      }
    std::map<int, int64_t> forward, backward;
    for (size_t i = 1; i < list.size(); ++i)
      for (int node = entry[i]; parent.count(node) && parent[node].first >= 0; node = parent[node].second) {
        auto [link, nearer] = parent[node];
        (elements[link].from == nearer ? forward : backward)[link] += 1;
      }
    for (auto &[key, flows] : linkFlows_)
      if (key.second == net) {
        set(flows.first, forward.count(key.first) ? forward[key.first] : 0);
        set(flows.second, backward.count(key.first) ? backward[key.first] : 0);
      }
    for (size_t i = 0; i < list.size(); ++i)
      for (auto &[key, access] : accessFlows_)
        if (key.first == list[i]) {
          bool entered = key.second == entry[i];
          setBool(access.open, entered);
          set(access.forward, entered && i == 0 ? int64_t(list.size()) - 1 : 0);
          set(access.backward, entered && i > 0 ? 1 : 0);
        }
  }
  return values;
}

std::vector<int64_t> RouteModel::assignment(const CpSolverResponse &solution) const {
  std::vector<int64_t> values(solution.solution().begin(), solution.solution().end());

  // strips added by the objective after the solve are used where any of their nodes is
  values.resize(size_t(model_.Proto().variables_size()), 0);
  for (const auto &[strip, nodes] : strips_) {
    bool used = false;
    for (int node : nodes)
      for (const auto &[net, var] : carries_[size_t(node)])
        used = used || values[size_t(var.index())] != 0;
    values[size_t(strip.index())] = used;
  }
  return values;
}

void RouteModel::hintNets(const Negotiation &routing) {
  model_.ClearHints();
  for (size_t k = 0; k < pick_.size(); ++k)
    model_.AddHint(pick_[k], int(k) == routing.option);
  for (size_t e = 0; e < g_.elements.size(); ++e)
    for (auto &[net, var] : carries_[e])
      model_.AddHint(var, routing.nets[e] == net);
}

void RouteModel::minimizeCost() {
  LinearExpr cost;
  int64_t wiring = 1;
  for (size_t e = 0; e < g_.elements.size(); ++e)
    if (g_.live[e] && g_.elements[e].cost) {
      cost += g_.elements[e].cost * used_[e];
      wiring += g_.elements[e].cost;
    }

  // a Metal2 strip is a column of the block's Metal2 grid that any node of it uses
  std::map<int, std::vector<int>> columns;
  for (size_t e = 0; e < g_.elements.size(); ++e)
    if (g_.live[e] && g_.elements[e].kind == Kind::Node && g_.elements[e].layer == Lay::Metal2)
      columns[g_.elements[e].column].push_back(int(e));
  LinearExpr strips;
  for (const auto &[column, nodes] : columns) {
    BoolVar strip = model_.NewBoolVar();
    for (int node : nodes)
      model_.AddLessOrEqual(used_[size_t(node)], strip);
    strips += strip;
    strips_.push_back({strip, nodes});
  }

  // fewest sites, then fewest strips, then the least wiring
  costBound_ = wiring * int64_t(columns.size() + 1);
  model_.Minimize(costBound_ * sites_ + wiring * strips + cost);
}

int RouteModel::option(const CpSolverResponse &solution) const {
  int option = 0;
  for (size_t k = 0; k < pick_.size(); ++k)
    if (SolutionBooleanValue(solution, pick_[k]))
      option = int(k);
  return option;
}

std::vector<int> RouteModel::chosen(const CpSolverResponse &solution) const {
  std::vector<int> nets(g_.elements.size(), -1);
  for (size_t e = 0; e < g_.elements.size(); ++e) {
    if (g_.elements[e].kind == Kind::Fixed)
      nets[e] = g_.elements[e].fixedNet;
    else if (g_.live[e])
      for (auto &[candidate, var] : carries_[e])
        if (SolutionBooleanValue(solution, var))
          nets[e] = candidate;
  }
  return nets;
}

std::string RouteModel::blamedNets(const std::vector<int> &core) const {
  std::vector<int> nets;
  for (int variable : core)
    for (auto &[net, var] : connected_)
      if (var.index() == variable)
        nets.push_back(net);
  std::sort(nets.begin(), nets.end());
  nets.erase(std::unique(nets.begin(), nets.end()), nets.end());
  bool blamed = !nets.empty();
  if (!blamed)
    for (const auto &entry : terminalsOf_)
      nets.push_back(entry.first);
  std::string text;
  for (int net : nets)
    text += (text.empty() ? "" : ", ") + g_.netNames[size_t(net)];
  return (blamed ? "nets that cannot all connect: " : "nets ") + text;
}

} // namespace drape::grid
