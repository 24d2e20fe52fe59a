// Routing graph
#pragma once

#include <set>
#include <utility>
#include <vector>

#include "cell.h"

namespace drape::grid {

enum class Kind { Fixed, Node, Edge, Contact, Pin };

struct Element {
  Kind kind = Kind::Node;
  Lay layer = Lay::Metal1;
  int column = 0, track = 0;
  int from = -1, to = -1;  // node ends of edges and contacts
  std::vector<Shape> shapes;
  int fixedNet = -1;       // fixed shapes only; -1 for Activ
  std::set<int> nets;      // nets a routing element may carry
  int cost = 0;
  int minOption = 0;       // narrowest width option that holds it
  bool dropped = false;
  Rect box;
  Rect gateBand;           // Activ only: the x-range of the finger's gate
};

struct Terminal {
  int net = 0;
  std::vector<int> fixed;     // fixed elements forming the terminal
  std::vector<int> access;    // routing nodes that touch it
  bool pin = false;
};

struct Relation {
  int a, b;
  enum Type { Touch, Close, Cross } type;
  std::vector<int> bridges;
};

using PinChoice = std::pair<int, std::vector<int>>;  // net, candidate pin elements

struct Graph {
  const std::vector<Element> &elements;
  const std::vector<Relation> &relations;
  const std::vector<Terminal> &terminals;
  const std::vector<PinChoice> &pinChoices;
  const std::vector<bool> &live;  // routing elements the model keeps
  const std::set<int> &standAlone;  // Metal1 nodes that need no wire of their own
};

struct Negotiation {
  bool routed = false;
  int option = 0;
  int iterations = 0;  // over every width tried
  std::vector<int> nets;  // net of each element, -1 where unused
};

// Route every net by negotiated congestion, trying each width option from the narrowest
Negotiation negotiate(const Graph &graph, int options, int iterations);

} // namespace drape::grid
