// Routing graph
#pragma once

#include <map>
#include <set>
#include <string>
#include <tuple>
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

// Whether a related pair may never be used together, by one net or by two: a Cross, or a Close
// pair that no live candidate bridges. Negotiation and the CP-SAT model both ask this.
bool excludes(const Relation &relation, const std::vector<bool> &live);

// A horizontal Metal1 run whose shapes alone fall under M1_d. Where its edges are used and neither
// extension is, the Metal1 that its nodes' attachments bring must add at least need.
struct ShortRun {
  std::vector<int> edges;     // Metal1 edges of the run, left to right
  int left = -1, right = -1;  // edges that would extend it, -1 where there is none
  std::vector<std::pair<int, int64_t>> attachments;  // element and the area it adds, at most need
  int64_t need = 0;
};

struct Graph {
  const std::vector<Element> &elements;
  const std::vector<Relation> &relations;
  const std::vector<Terminal> &terminals;
  const std::vector<PinChoice> &pinChoices;
  const std::vector<bool> &live;  // routing elements the model keeps
  const std::set<int> &standAlone;  // Metal1 nodes that need no wire of their own
  const std::vector<ShortRun> &shortRuns;
};

// Candidate grid of one placement over its width window, with rule relations and terminals
struct Grid {
  std::vector<Element> elements;
  std::vector<Relation> relations;
  std::vector<Terminal> terminals;
  std::vector<PinChoice> pinChoices;
  std::vector<std::string> netNames;
  std::map<std::string, int> netIds;
  std::map<std::tuple<int, int, int>, int> nodeAt;  // (layer, column, track)
  std::vector<std::pair<int, int>> gates;  // fixed gate element, column
  std::vector<int> activs;                 // fixed Activ elements, one per finger
  int columns = 0;
  int baseSites = 0;
  std::vector<int64_t> optionWidth;
  std::vector<bool> live;
  std::set<int> standAlone;
  std::vector<ShortRun> shortRuns;

  int netIndex(const std::string &net);
  int add(Element element);
  int find(Lay layer, int column, int track) const;
  Graph view() const { return {elements, relations, terminals, pinChoices, live, standAlone, shortRuns}; }
};

// Space that a shape keeps from the cell sides and from other nets on its layer
int64_t sideSpace(const Rules &rules, Lay lay);

// Least width of a routing layer
int64_t leastWidth(const Rules &rules, Lay lay);

// Device shapes, rails, grid nodes and links, Metal2 strips on request, pin places and width options
Grid buildCandidates(const CellContext &cell, bool metal2);

// Relations between candidates by their drawn shapes; drops candidates that no routing may use
void relateCandidates(const Rules &rules, Grid &grid);

// Terminals of every routed net with the grid nodes that reach them
void findTerminals(Grid &grid);

// Candidates the model keeps, and the Metal1 nodes that may stand alone on a large fixed shape
void markLive(const Rules &rules, Grid &grid);

// Horizontal Metal1 runs between the rails that are too small for M1_d on their own
void findShortRuns(const Rules &rules, Grid &grid);

struct Negotiation {
  bool routed = false;
  int option = 0;
  int iterations = 0;  // over every width tried
  std::vector<int> nets;  // net of each element, -1 where unused; where not routed, the closest iteration's
  std::map<int, int> conflicts;  // where not routed, the closest iteration's elements in conflict by net
};

// Route every net by negotiated congestion, trying each width option from the narrowest. A width is
// given up after its iterations, or after stall iterations in a row without fewer conflicts.
Negotiation negotiate(const Graph &graph, int options, int iterations, int stall, const Costs &costs);

} // namespace drape::grid
