// Negotiated-congestion routing on the grid
#include "route/graph.h"

#include <algorithm>
#include <limits>
#include <map>
#include <queue>

namespace drape::grid {

namespace {

constexpr double kUnreached = std::numeric_limits<double>::infinity();

struct Partner {
  int element;
  Relation::Type type;
  int relation;
  bool excluded;  // never used together, whatever the nets
};

class Negotiator {
public:
  Negotiator(const Graph &graph, const Costs &costs);
  bool run(int option, int iterations, int stall, int &spent);
  std::vector<int> assignment() const;

  // the iteration with the fewest conflicts and unfinished nets over every width, for a hint
  std::vector<int> closest;
  int closestOption = 0;
  int closestCount = std::numeric_limits<int>::max();
  std::map<int, int> closestConflicts;  // net -> elements in conflict

private:
  bool allowed(int e, int net) const;
  int present(int e, int net) const;
  double cost(int e, int net) const;
  void use(int e, int net);
  void ripUp(int net);
  void claim(int e, int net, int change);
  bool routeNet(int net);
  bool supportLoneNodes(int net);
  bool growShortRuns(int net);
  bool bridgeCloseShapes(int net);
  bool bridge(const Relation &relation, int net);
  bool usedBy(int e, int net) const;
  int conflicts();

  const Graph &g_;
  const Costs &costs_;
  int option_ = 0;
  double pressure_ = 0;
  std::vector<double> history_;
  std::vector<std::vector<int>> users_;    // nets using each element
  std::vector<std::vector<int>> usage_;    // elements used by each net
  std::vector<std::vector<Partner>> partners_;
  std::vector<std::vector<std::pair<int, int>>> links_;  // node -> (link, other node)
  std::vector<std::vector<int>> covering_;  // node -> pin candidates over it
  std::vector<std::set<int>> banned_;       // nets an element may not carry beside a fixed shape
  std::map<int, std::vector<int>> terminalsOf_;
  int netCount_ = 0;

  // Kept as nets are used and ripped up, so that allowed() and present() need no walk over partners
  std::vector<char> carries_;          // element * netCount_ + net: live, one of its nets and not banned
  std::vector<int> partnerClaims_;     // element -> nets using its partners that are not fixed
  std::vector<int> ownPartnerClaims_;  // element * netCount_ + net: partners of a pair that is not excluded,
                                       // used by that net

  // Buffers of the path search, one entry per element and one for the pin vertex, kept between searches;
  // each search resets only the entries that it wrote
  std::vector<double> distance_;
  std::vector<int> viaLink_, previous_;
  std::vector<char> target_;
  std::vector<int> written_, targeted_;
};

Negotiator::Negotiator(const Graph &graph, const Costs &costs) : g_(graph), costs_(costs) {
  size_t count = g_.elements.size();
  history_.assign(count, 0);
  users_.assign(count, {});
  partners_.assign(count, {});
  links_.assign(count, {});
  covering_.assign(count, {});
  banned_.assign(count, {});

  auto present = [&](int e) {
    return g_.elements[e].kind == Kind::Fixed ? g_.elements[e].fixedNet >= 0 : bool(g_.live[e]);
  };
  for (size_t index = 0; index < g_.relations.size(); ++index) {
    const Relation &relation = g_.relations[index];
    int a = relation.a, b = relation.b;
    if (!present(a) || !present(b))
      continue;
    bool fixedA = g_.elements[a].kind == Kind::Fixed, fixedB = g_.elements[b].kind == Kind::Fixed;
    if (fixedA || fixedB) {
      // a fixed neighbour closer than its space leaves only its own net, and that with a bridge
      int fixed = fixedA ? a : b, other = fixedA ? b : a;
      bool excluded = excludes(relation, g_.live);
      if (relation.type == Relation::Close) {
        for (int net : g_.elements[other].nets)
          if (excluded || net != g_.elements[fixed].fixedNet)
            banned_[other].insert(net);
        partners_[other].push_back({fixed, relation.type, int(index), excluded});
      }
      continue;
    }
    bool excluded = excludes(relation, g_.live);
    partners_[a].push_back({b, relation.type, int(index), excluded});
    partners_[b].push_back({a, relation.type, int(index), excluded});
    if (relation.type == Relation::Touch) {
      if (g_.elements[a].kind == Kind::Pin && g_.elements[b].kind == Kind::Node)
        covering_[b].push_back(a);
      if (g_.elements[b].kind == Kind::Pin && g_.elements[a].kind == Kind::Node)
        covering_[a].push_back(b);
    }
  }
  for (size_t e = 0; e < count; ++e) {
    const Element &element = g_.elements[e];
    if (!g_.live[e] || element.from < 0)
      continue;
    links_[element.from].push_back({int(e), element.to});
    links_[element.to].push_back({int(e), element.from});
  }
  for (size_t i = 0; i < g_.terminals.size(); ++i) {
    const Terminal &terminal = g_.terminals[i];
    terminalsOf_[terminal.net].push_back(int(i));
    netCount_ = std::max(netCount_, terminal.net + 1);
  }
  for (const auto &choice : g_.pinChoices)
    netCount_ = std::max(netCount_, choice.first + 1);
  usage_.assign(size_t(netCount_), {});

  size_t width = size_t(netCount_);
  carries_.assign(count * width, 0);
  for (size_t e = 0; e < count; ++e) {
    if (!g_.live[e])
      continue;
    for (int net : g_.elements[e].nets)
      if (net >= 0 && net < netCount_ && !banned_[e].count(net))
        carries_[e * width + size_t(net)] = 1;
  }
  partnerClaims_.assign(count, 0);
  ownPartnerClaims_.assign(count * width, 0);

  distance_.assign(count + 1, kUnreached);
  viaLink_.assign(count + 1, -1);
  previous_.assign(count + 1, -1);
  target_.assign(count + 1, 0);
}

bool Negotiator::allowed(int e, int net) const {
  if (net < 0 || net >= netCount_)
    return false;
  return carries_[size_t(e) * size_t(netCount_) + size_t(net)] && g_.elements[e].minOption <= option_;
}

bool Negotiator::usedBy(int e, int net) const {
  if (g_.elements[e].kind == Kind::Fixed)
    return g_.elements[e].fixedNet == net;
  return std::find(users_[e].begin(), users_[e].end(), net) != users_[e].end();
}

// Other nets' claims on an element and on the shapes it may not meet: every net on a partner that is not
// fixed, except this net on a partner of a pair that is not excluded
int Negotiator::present(int e, int net) const {
  int count = 0;
  for (int user : users_[e])
    count += user != net;
  count += partnerClaims_[size_t(e)];
  if (net >= 0 && net < netCount_)
    count -= ownPartnerClaims_[size_t(e) * size_t(netCount_) + size_t(net)];
  return count;
}

double Negotiator::cost(int e, int net) const {
  double base = std::max(1, g_.elements[e].cost);
  return (base + history_[e]) * (1.0 + pressure_ * present(e, net));
}

void Negotiator::use(int e, int net) {
  if (usedBy(e, net))
    return;
  users_[e].push_back(net);
  usage_[net].push_back(e);
  claim(e, net, 1);
}

void Negotiator::ripUp(int net) {
  for (int e : usage_[net]) {
    auto &list = users_[e];
    list.erase(std::find(list.begin(), list.end(), net));
    claim(e, net, -1);
  }
  usage_[net].clear();
}

// Count a net's use of an element on the elements that have it as a partner. A pair of two elements that
// are not fixed is listed both ways with one flag, and a fixed partner never counts, so the used element's
// own list names every element whose counts change.
void Negotiator::claim(int e, int net, int change) {
  if (g_.elements[e].kind == Kind::Fixed)
    return;
  for (const Partner &partner : partners_[e]) {
    if (g_.elements[partner.element].kind == Kind::Fixed)
      continue;
    size_t other = size_t(partner.element);
    partnerClaims_[other] += change;
    if (!partner.excluded && net >= 0 && net < netCount_)
      ownPartnerClaims_[other * size_t(netCount_) + size_t(net)] += change;
  }
}

// Grow a tree from the first terminal, each time to the nearest terminal not yet reached
bool Negotiator::routeNet(int net) {
  const std::vector<int> &list = terminalsOf_.at(net);
  size_t count = g_.elements.size();
  int pinVertex = int(count);
  std::vector<bool> reached(list.size(), false);
  std::vector<bool> inTree(count, false);

  auto touchesTree = [&](const Terminal &terminal) {
    for (int node : terminal.access)
      if (inTree[node])
        return true;
    return false;
  };

  std::vector<int> sources;
  for (int node : g_.terminals[list.front()].access)
    if (allowed(node, net))
      sources.push_back(node);
  if (sources.empty())
    return false;

  bool first = true;
  for (;;) {
    bool open = false;
    int pinTerminal = -1;
    for (size_t i = 0; i < list.size(); ++i) {
      const Terminal &terminal = g_.terminals[list[i]];
      if (!reached[i] && !first && !terminal.pin && touchesTree(terminal))
        reached[i] = true;
      if (!reached[i] && terminal.pin)
        pinTerminal = int(i);
      open = open || !reached[i];
    }
    if (!first && !open)
      return true;

    // targets: access nodes of terminals not yet reached, and nodes under a pin place
    std::vector<char> &target = target_;
    for (size_t i = 0; i < list.size(); ++i) {
      const Terminal &terminal = g_.terminals[list[i]];
      if (reached[i] || terminal.pin || (first && i == 0))
        continue;
      for (int node : terminal.access) {
        target[node] = 1;
        targeted_.push_back(node);
      }
    }

    std::vector<double> &distance = distance_;
    std::vector<int> &viaLink = viaLink_, &previous = previous_;
    auto reach = [&](int vertex, double value) {
      distance[vertex] = value;
      written_.push_back(vertex);
    };
    auto reset = [&]() {
      for (int vertex : written_) {
        distance[vertex] = kUnreached;
        viaLink[vertex] = -1;
        previous[vertex] = -1;
      }
      for (int node : targeted_)
        target[node] = 0;
      written_.clear();
      targeted_.clear();
    };
    int pinChoice = -1;
    using Item = std::pair<double, int>;
    std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
    for (int node : sources) {
      double start = inTree[node] ? 0.0 : cost(node, net);
      if (start < distance[node]) {
        reach(node, start);
        queue.push({start, node});
      }
    }
    int goal = -1;
    while (!queue.empty()) {
      auto [d, v] = queue.top();
      queue.pop();
      if (d > distance[v])
        continue;
      if (v == pinVertex || target[v]) {
        goal = v;
        break;
      }
      for (auto [link, other] : links_[v]) {
        if (!allowed(link, net) || !allowed(other, net))
          continue;
        double next = d + cost(link, net) + (inTree[other] ? 0.0 : cost(other, net));
        if (next < distance[other]) {
          reach(other, next);
          viaLink[other] = link;
          previous[other] = v;
          queue.push({next, other});
        }
      }
      if (pinTerminal >= 0 && g_.elements[v].layer == Lay::Metal1)
        for (int candidate : covering_[v]) {
          if (!allowed(candidate, net))
            continue;
          double next = d + cost(candidate, net);
          if (next < distance[pinVertex]) {
            reach(pinVertex, next);
            previous[pinVertex] = v;
            pinChoice = candidate;
            queue.push({next, pinVertex});
          }
        }
    }
    if (goal < 0) {
      reset();
      return false;
    }

    // take the path into the tree
    int v = goal;
    if (goal == pinVertex) {
      use(pinChoice, net);
      reached[size_t(pinTerminal)] = true;
      v = previous[pinVertex];
    }
    while (v >= 0) {
      use(v, net);
      inTree[v] = true;
      if (viaLink[v] >= 0)
        use(viaLink[v], net);
      v = previous[v];
    }
    reset();
    if (first) {
      reached[0] = true;
      first = false;
    }
    sources.clear();
    for (int e : usage_[net])
      if (g_.elements[e].kind == Kind::Node)
        sources.push_back(e);
  }
}

// A Metal1 node needs a wire or a pin of its own unless the fixed Metal1 it meets is large
bool Negotiator::supportLoneNodes(int net) {
  bool clean = true;
  std::vector<int> nodes;
  for (int e : usage_[net])
    if (g_.elements[e].kind == Kind::Node && g_.elements[e].layer == Lay::Metal1 && !g_.standAlone.count(e))
      nodes.push_back(e);
  for (int node : nodes) {
    bool supported = false;
    for (auto [link, other] : links_[node])
      supported = supported || (g_.elements[link].kind == Kind::Edge && usedBy(link, net));
    for (int candidate : covering_[node])
      supported = supported || usedBy(candidate, net);
    if (supported)
      continue;
    int best = -1, bestOther = -1;
    double bestCost = kUnreached;
    for (auto [link, other] : links_[node]) {
      if (g_.elements[link].kind != Kind::Edge || !allowed(link, net) || !allowed(other, net))
        continue;
      double c = cost(link, net) + (usedBy(other, net) ? 0.0 : cost(other, net));
      if (c < bestCost) {
        bestCost = c;
        best = link;
        bestOther = other;
      }
    }
    if (best < 0) {
      clean = false;
      history_[node] += costs_.history;
      continue;
    }
    use(best, net);
    use(bestOther, net);
  }
  return clean;
}

// Add a bridge between two shapes of one net that are closer than their space
// A Metal1 run too small for M1_d grows by an extension or a wire to another track
bool Negotiator::growShortRuns(int net) {
  bool clean = true;
  for (const ShortRun &run : g_.shortRuns) {
    bool exact = std::all_of(run.edges.begin(), run.edges.end(), [&](int edge) { return usedBy(edge, net); });
    for (int extension : {run.left, run.right})
      exact = exact && (extension < 0 || !usedBy(extension, net));
    if (!exact)
      continue;
    int64_t added = 0;
    for (auto [element, area] : run.attachments)
      added += usedBy(element, net) ? area : 0;
    if (added >= run.need)
      continue;

    // the cheapest extension or attachment that ends in a link, with its far end
    int best = -1;
    double bestCost = kUnreached;
    std::vector<int> options{run.left, run.right};
    for (auto [element, area] : run.attachments)
      if (area >= run.need)
        options.push_back(element);
    for (int option : options) {
      if (option < 0 || !allowed(option, net) || g_.elements[option].from < 0)
        continue;
      const Element &link = g_.elements[option];
      if (!allowed(link.from, net) || !allowed(link.to, net))
        continue;
      double total = cost(option, net);
      for (int end : {link.from, link.to})
        total += usedBy(end, net) ? 0.0 : cost(end, net);
      if (total < bestCost) {
        bestCost = total;
        best = option;
      }
    }
    if (best < 0) {
      clean = false;
      for (int edge : run.edges)
        history_[edge] += costs_.history;
      continue;
    }
    use(best, net);
    use(g_.elements[best].from, net);
    use(g_.elements[best].to, net);
  }
  return clean;
}

bool Negotiator::bridge(const Relation &relation, int net) {
  int best = -1;
  double bestCost = kUnreached;
  for (int c : relation.bridges) {
    if (!allowed(c, net))
      continue;
    if (usedBy(c, net))
      return true;
    const Element &element = g_.elements[c];

    // a port has one pin shape, so another pin place never serves as a bridge
    if (element.kind == Kind::Pin)
      continue;
    if (element.from >= 0 && (!allowed(element.from, net) || !allowed(element.to, net)))
      continue;
    double total = cost(c, net);
    if (element.from >= 0)
      for (int end : {element.from, element.to})
        total += usedBy(end, net) ? 0.0 : cost(end, net);
    if (total < bestCost) {
      bestCost = total;
      best = c;
    }
  }
  if (best < 0)
    return false;
  use(best, net);
  if (g_.elements[best].from >= 0) {
    use(g_.elements[best].from, net);
    use(g_.elements[best].to, net);
  }
  return true;
}

bool Negotiator::bridgeCloseShapes(int net) {
  bool clean = true;
  std::set<int> done;

  // read the net's list as it grows, since a bridge can bring close shapes of its own
  for (size_t i = 0; i < usage_[net].size(); ++i) {
    int e = usage_[net][i];
    for (const Partner &partner : partners_[e]) {
      if (partner.type != Relation::Close || !usedBy(partner.element, net) || !done.insert(partner.relation).second)
        continue;
      if (!bridge(g_.relations[size_t(partner.relation)], net)) {
        clean = false;
        history_[e] += costs_.history;
      }
    }
  }
  return clean;
}

int Negotiator::conflicts() {
  int count = 0;
  for (size_t e = 0; e < g_.elements.size(); ++e)
    for (int net : users_[e])
      if (present(int(e), net) > 0) {
        ++count;
        history_[e] += costs_.history;
      }
  return count;
}

bool Negotiator::run(int option, int iterations, int stall, int &spent) {
  option_ = option;
  std::fill(history_.begin(), history_.end(), 0.0);
  for (int net = 0; net < netCount_; ++net)
    ripUp(net);
  pressure_ = costs_.pressure;
  int fewest = std::numeric_limits<int>::max(), sinceFewer = 0;
  for (int iteration = 0; iteration < iterations; ++iteration) {
    ++spent;
    bool complete = true;
    for (const auto &[net, list] : terminalsOf_) {
      ripUp(net);
      if (!routeNet(net)) {
        complete = false;
        break;
      }
    }
    if (!complete)
      return false;
    // support and bridges each add shapes that may need the other, so repeat while the net grows
    bool clean = true;
    int unfinished = 0;
    for (const auto &[net, list] : terminalsOf_) {
      bool supported = true, bridged = true;
      size_t before = 0;
      for (int pass = 0; pass < costs_.passes && usage_[net].size() != before; ++pass) {
        before = usage_[net].size();
        supported = supportLoneNodes(net);
        supported = growShortRuns(net) && supported;
        bridged = bridgeCloseShapes(net);
      }
      bool finished = supported && bridged && usage_[net].size() == before;
      clean = clean && finished;
      unfinished += !finished;
    }
    int count = conflicts();
    if (count == 0 && clean)
      return true;
    if (count + unfinished < closestCount) {
      closestCount = count + unfinished;
      closest = assignment();
      closestOption = option;
      closestConflicts.clear();
      for (size_t e = 0; e < g_.elements.size(); ++e)
        for (int net : users_[e])
          if (present(int(e), net) > 0)
            ++closestConflicts[net];
    }

    // give the width up once conflicts and unfinished nets have not fallen for a while
    if (count + unfinished < fewest) {
      fewest = count + unfinished;
      sinceFewer = 0;
    } else if (++sinceFewer >= stall) {
      return false;
    }
    pressure_ = std::min(pressure_ * costs_.growth, costs_.pressureLimit);
  }
  return false;
}

std::vector<int> Negotiator::assignment() const {
  std::vector<int> nets(g_.elements.size(), -1);
  for (size_t e = 0; e < g_.elements.size(); ++e)
    if (!users_[e].empty())
      nets[e] = users_[e].front();
  return nets;
}

} // namespace

Negotiation negotiate(const Graph &graph, int options, int iterations, int stall, const Costs &costs) {
  Negotiation result;
  Negotiator negotiator(graph, costs);
  for (int option = 0; option < options; ++option) {
    if (negotiator.run(option, iterations, stall, result.iterations)) {
      result.routed = true;
      result.option = option;
      result.nets = negotiator.assignment();
      return result;
    }
  }
  result.nets = negotiator.closest;
  result.option = negotiator.closestOption;
  result.conflicts = negotiator.closestConflicts;
  return result;
}

} // namespace drape::grid
