// Transistor placement as a CP-SAT model
#include "place/place.h"

#include <algorithm>
#include <map>
#include <set>
#include <string>

namespace drape {

using namespace operations_research::sat;
using operations_research::Domain;

namespace {

void foldDevices(CellContext &cell) {
  for (size_t index = 0; index < cell.netlist.devices.size(); ++index) {
    const Device &device = cell.netlist.devices[index];
    bool nmos = device.type == DeviceType::Nmos;
    std::string bulk = nmos ? "VSS" : "VDD";
    if (device.bulk != bulk)
      throw NetlistError("device " + device.name + " has bulk " + device.bulk + ", the template gives " + bulk);
    if (device.width % device.fingers != 0)
      throw NetlistError("device " + device.name + ": w does not split into " + std::to_string(device.fingers) +
                         " equal fingers");
    int64_t fingerWidth = device.width / device.fingers;
    if (fingerWidth % cell.rules.grid() != 0)
      throw NetlistError("device " + device.name + ": finger width is off the rule grid");
    int64_t limit = nmos ? cell.frame.maxNmosWidth : cell.frame.maxPmosWidth;
    if (fingerWidth > limit)
      throw NetlistError("device " + device.name + ": finger width " + std::to_string(fingerWidth) +
                         " nm exceeds the row's " + std::to_string(limit) + " nm (raise ng)");
    if (fingerWidth < cell.rules.length("Act_a"))
      throw NetlistError("device " + device.name + ": finger width is under Act_a");
    for (int finger = 0; finger < device.fingers; ++finger) {
      Finger f;
      f.device = int(index);
      f.type = device.type;
      f.gate = device.gate;
      f.source = device.source;
      f.drain = device.drain;
      f.width = fingerWidth;
      f.length = device.length;
      cell.fingers.push_back(f);
    }
  }
}

// Device permutation that exchanges every dual-rail port pair (P with P_N), with the
// devices whose source and drain trade places; empty when the schematic has no such symmetry
std::vector<std::pair<int, bool>> dualRailExchange(const Netlist &netlist) {
  std::map<std::string, std::string> swap;
  for (const auto &port : netlist.ports)
    for (const auto &other : netlist.ports)
      if (other == port + "_N") {
        swap[port] = other;
        swap[other] = port;
      }
  if (swap.empty())
    return {};
  auto swapped = [&](const std::string &net) {
    auto found = swap.find(net);
    return found == swap.end() ? net : found->second;
  };
  std::vector<std::pair<int, bool>> map(netlist.devices.size(), {-1, false});
  std::vector<bool> taken(netlist.devices.size(), false);
  for (size_t d = 0; d < netlist.devices.size(); ++d) {
    const Device &device = netlist.devices[d];
    for (size_t e = 0; e < netlist.devices.size(); ++e) {
      const Device &other = netlist.devices[e];
      if (taken[e] || other.type != device.type || other.width != device.width || other.length != device.length ||
          other.fingers != device.fingers || other.gate != swapped(device.gate))
        continue;
      bool straight = other.source == swapped(device.source) && other.drain == swapped(device.drain);
      bool turned = other.source == swapped(device.drain) && other.drain == swapped(device.source);
      if (!straight && !turned)
        continue;
      map[d] = {int(e), !straight};
      taken[e] = true;
      break;
    }
    if (map[d].first < 0)
      return {};
  }
  return map;
}

// Fingers of one row laid out as diffusion trails: each finger is an edge between its source and
// drain nets, and a trail is a run of fingers that share every diffusion with the next. The fewest
// trails that cover a connected part of the row is half its odd-degree nets, or one where it has
// none, and each trail after the first costs a diffusion break.
std::vector<std::vector<std::pair<int, bool>>> diffusionTrails(const std::vector<Finger> &fingers,
                                                               const std::vector<int> &row) {
  std::map<std::string, int> netIndex;
  for (int f : row)
    for (const std::string *net : {&fingers[f].source, &fingers[f].drain})
      netIndex.emplace(*net, int(netIndex.size()));
  int nets = int(netIndex.size());
  int joint = nets;  // a vertex joined to every odd-degree net, so that each part has an Euler circuit

  // edges: the fingers, then one to the joint from each odd-degree net
  struct Edge {
    int a, b, finger;
  };
  std::vector<Edge> edges;
  std::vector<int> degree(size_t(nets), 0);
  for (int f : row) {
    int a = netIndex.at(fingers[f].source), b = netIndex.at(fingers[f].drain);
    edges.push_back({a, b, f});
    degree[size_t(a)]++;
    degree[size_t(b)]++;
  }
  for (int net = 0; net < nets; ++net)
    if (degree[size_t(net)] % 2)
      edges.push_back({net, joint, -1});
  std::vector<std::vector<int>> incident(size_t(nets) + 1);
  for (size_t e = 0; e < edges.size(); ++e) {
    incident[size_t(edges[e].a)].push_back(int(e));
    incident[size_t(edges[e].b)].push_back(int(e));
  }

  // an Euler circuit of each part by Hierholzer's method, cut at every joint edge into trails
  std::vector<bool> usedEdge(edges.size(), false);
  std::vector<size_t> next(size_t(nets) + 1, 0);
  std::vector<std::vector<std::pair<int, bool>>> trails;
  auto circuit = [&](int from) {
    std::vector<std::pair<int, int>> stack{{from, -1}};  // vertex, edge that reached it
    std::vector<int> order;                             // edges of the circuit, last first
    while (!stack.empty()) {
      int vertex = stack.back().first;
      auto &position = next[size_t(vertex)];
      while (position < incident[size_t(vertex)].size() && usedEdge[size_t(incident[size_t(vertex)][position])])
        ++position;
      if (position == incident[size_t(vertex)].size()) {
        if (stack.back().second >= 0)
          order.push_back(stack.back().second);
        stack.pop_back();
        continue;
      }
      int e = incident[size_t(vertex)][position];
      usedEdge[size_t(e)] = true;
      stack.push_back({edges[size_t(e)].a == vertex ? edges[size_t(e)].b : edges[size_t(e)].a, e});
    }

    // walk the circuit from its start, splitting where it passes the joint
    std::reverse(order.begin(), order.end());
    int vertex = from;
    std::vector<std::pair<int, bool>> trail;
    for (int e : order) {
      const Edge &edge = edges[size_t(e)];
      int other = edge.a == vertex ? edge.b : edge.a;
      if (edge.finger < 0) {
        if (!trail.empty())
          trails.push_back(trail);
        trail.clear();
      } else {
        // a finger whose source faces the previous one is not flipped
        trail.push_back({edge.finger, edge.a != vertex});
      }
      vertex = other;
    }
    if (!trail.empty())
      trails.push_back(trail);
  };
  if (degree.size() > 0 && std::any_of(degree.begin(), degree.end(), [](int d) { return d % 2; }))
    circuit(joint);
  for (int net = 0; net < nets; ++net)
    if (next[size_t(net)] < incident[size_t(net)].size())
      circuit(net);
  return trails;
}

} // namespace

struct Placer::Model {
  CpModelBuilder model;
  CpModelBuilder priced;  // the model with the nets beyond the lanes priced, for the first proposal
  std::vector<IntVar> slot;
  std::vector<BoolVar> flip;
  std::map<std::pair<int, int>, BoolVar> at;  // (finger, slot) -> finger sits there
  std::vector<std::pair<int, bool>> exchange;  // finger -> twin finger, source and drain traded
  std::vector<std::pair<int, bool>> current;
  std::vector<std::pair<int, bool>> start;  // the trail layout of both rows, hinted to the first proposal
  IntVar used;                              // width in slots
  int firstWidth = 0;
  int proposals = 0;
};

Placer::Placer(CellContext &cell) : cell_(cell), model_(std::make_unique<Model>()) {
  foldDevices(cell);
  cell.slots = 0;
  if (cell.fingers.empty())
    return;

  std::vector<int> nmos, pmos;
  for (size_t i = 0; i < cell.fingers.size(); ++i)
    (cell.fingers[i].type == DeviceType::Nmos ? nmos : pmos).push_back(int(i));
  int perSlot = cell.frame.breakSlots + 1;
  int slots = int(std::max(nmos.size(), pmos.size())) * perSlot;

  CpModelBuilder &model = model_->model;
  Domain slotDomain(0, slots - 1);
  std::vector<IntVar> &slot = model_->slot;
  std::vector<BoolVar> &flip = model_->flip;
  for (size_t i = 0; i < cell.fingers.size(); ++i) {
    slot.push_back(model.NewIntVar(slotDomain));
    flip.push_back(model.NewBoolVar());
    for (int s = 0; s < slots; ++s) {
      BoolVar here = model.NewBoolVar();
      model.AddEquality(slot.back(), s).OnlyEnforceIf(here);
      model.AddNotEqual(slot.back(), s).OnlyEnforceIf(here.Not());
      model_->at[{int(i), s}] = here;
    }
  }
  // rows: distinct slots, shared diffusion only between equal nets
  for (const auto *row : {&nmos, &pmos}) {
    std::vector<IntVar> rowSlots;
    for (int i : *row)
      rowSlots.push_back(slot[i]);
    if (rowSlots.size() > 1)
      model.AddAllDifferent(rowSlots);
    for (int a : *row)
      for (int b : *row) {
        if (a == b)
          continue;
        BoolVar adjacent = model.NewBoolVar();
        model.AddEquality(slot[b], slot[a] + 1).OnlyEnforceIf(adjacent);
        model.AddNotEqual(slot[b], slot[a] + 1).OnlyEnforceIf(adjacent.Not());
        const Finger &fa = cell.fingers[a], &fb = cell.fingers[b];
        for (int flipA = 0; flipA < 2; ++flipA)
          for (int flipB = 0; flipB < 2; ++flipB) {
            const std::string &right = flipA ? fa.source : fa.drain;
            const std::string &left = flipB ? fb.drain : fb.source;
            if (right == left)
              continue;
            model.AddBoolOr({adjacent.Not(), flipA ? flip[a].Not() : BoolVar(flip[a]),
                             flipB ? flip[b].Not() : BoolVar(flip[b])});
          }
      }

    // a gap between two fingers of the row is no gap or a whole diffusion break; fingers in between
    // are a run, so the gap is judged on the row's occupied slots
    if (cell.frame.breakSlots < 2)
      continue;
    std::vector<BoolVar> occupied;
    for (int s = 0; s < slots; ++s) {
      BoolVar taken = model.NewBoolVar();
      std::vector<BoolVar> here;
      for (int f : *row) {
        here.push_back(model_->at[{f, s}]);
        model.AddImplication(model_->at[{f, s}], taken);
      }
      model.AddBoolOr(here).OnlyEnforceIf(taken);
      occupied.push_back(taken);
    }
    for (int s = 0; s < slots; ++s)
      for (int gap = 1; gap < cell.frame.breakSlots && s + gap + 1 < slots; ++gap) {
        std::vector<BoolVar> clause{occupied[size_t(s)].Not(), occupied[size_t(s + gap + 1)].Not()};
        for (int between = s + 1; between <= s + gap; ++between)
          clause.push_back(occupied[size_t(between)]);
        model.AddBoolOr(clause);
      }
  }

  // devices named together sit in consecutive slots, in their order or mirrored
  for (const auto &group : cell.adjacent) {
    std::vector<int> members;
    for (const std::string &name : group) {
      auto device = std::find_if(cell.netlist.devices.begin(), cell.netlist.devices.end(),
                                 [&](const Device &d) { return d.name == name; });
      if (device == cell.netlist.devices.end())
        throw NetlistError("adjacent device " + name + " is not in the cell");
      if (device->fingers != 1)
        throw NetlistError("adjacent device " + name + " has more than one finger");
      int index = int(device - cell.netlist.devices.begin());
      auto finger = std::find_if(cell.fingers.begin(), cell.fingers.end(), [&](const Finger &f) { return f.device == index; });
      int member = int(finger - cell.fingers.begin());
      if (std::find(members.begin(), members.end(), member) != members.end())
        throw NetlistError("adjacent device " + name + " is named twice");
      if (!members.empty()) {
        const Finger &before = cell.fingers[size_t(members.back())];
        const std::string &previous = cell.netlist.devices[size_t(before.device)].name;
        if (before.type != finger->type)
          throw NetlistError("adjacent devices " + previous + " and " + name + " lie in different rows");
        bool shared = false;
        for (const std::string *a : {&before.source, &before.drain})
          for (const std::string *b : {&finger->source, &finger->drain})
            shared = shared || *a == *b;
        if (!shared)
          throw NetlistError("adjacent devices " + previous + " and " + name + " share no diffusion net");
      }
      members.push_back(member);
    }
    BoolVar forward = model.NewBoolVar();
    for (size_t k = 0; k + 1 < members.size(); ++k) {
      model.AddEquality(slot[members[k + 1]], slot[members[k]] + 1).OnlyEnforceIf(forward);
      model.AddEquality(slot[members[k + 1]], slot[members[k]] - 1).OnlyEnforceIf(forward.Not());
    }
  }

  // width in slots, at least the trail layout of the wider row
  IntVar used = model.NewIntVar(Domain(1, slots));
  model_->used = used;
  std::vector<LinearExpr> ends;
  for (auto &s : slot)
    ends.push_back(s + 1);
  model.AddMaxEquality(used, ends);
  model_->start.assign(cell.fingers.size(), {0, false});
  int least = 1;
  for (const auto *row : {&nmos, &pmos}) {
    int next = 0;
    for (const auto &trail : diffusionTrails(cell.fingers, *row)) {
      if (next > 0)
        next += cell.frame.breakSlots;
      for (auto [finger, flipped] : trail)
        model_->start[size_t(finger)] = {next++, flipped};
    }
    least = std::max(least, next);
  }
  model.AddGreaterOrEqual(used, least);

  // gates of one net in one column
  LinearExpr unshared;
  int unsharedMax = 0;
  std::map<std::string, std::pair<int, int>> gateCounts;
  for (int n : nmos)
    gateCounts[cell.fingers[n].gate].first++;
  for (int p : pmos)
    gateCounts[cell.fingers[p].gate].second++;
  std::map<std::string, LinearExpr> aligned;
  for (int n : nmos)
    for (int p : pmos) {
      if (cell.fingers[n].gate != cell.fingers[p].gate)
        continue;
      BoolVar same = model.NewBoolVar();
      model.AddEquality(slot[n], slot[p]).OnlyEnforceIf(same);
      model.AddNotEqual(slot[n], slot[p]).OnlyEnforceIf(same.Not());
      aligned[cell.fingers[n].gate] += same;
    }
  for (const auto &[net, counts] : gateCounts) {
    unshared += counts.first + counts.second;
    unsharedMax += counts.first + counts.second;
    if (aligned.count(net))
      unshared -= 2 * aligned[net];
  }

  // routing estimate: each net's column span
  std::map<std::string, std::vector<LinearExpr>> terminals;
  for (size_t i = 0; i < cell.fingers.size(); ++i) {
    const Finger &f = cell.fingers[i];
    terminals[f.gate].push_back(2 * slot[i] + 1);
    terminals[f.source].push_back(2 * slot[i] + 2 * flip[i]);
    terminals[f.drain].push_back(2 * slot[i] + 2 - 2 * flip[i]);
  }
  LinearExpr spans;
  int spanMax = 0;
  std::vector<std::pair<IntVar, IntVar>> extents;
  for (auto &[net, xs] : terminals) {
    if (net == "VDD" || net == "VSS" || xs.size() < 2)
      continue;
    IntVar high = model.NewIntVar(Domain(0, 2 * slots));
    IntVar low = model.NewIntVar(Domain(0, 2 * slots));
    model.AddMaxEquality(high, xs);
    model.AddMinEquality(low, xs);
    spans += high - low;
    spanMax += 2 * slots;
    extents.push_back({low, high});
  }

  // lexicographic: width, then shared gate columns, then spans
  int64_t unsharedWeight = spanMax + 1;
  int64_t widthWeight = unsharedWeight * (unsharedMax + 1);
  model.Minimize(widthWeight * used + unsharedWeight * unshared + spans);

  // the first proposal also prices the nets beyond the lanes of each column, ahead of the shared gate
  // columns; later proposals do without, because the larger model ends UNKNOWN within their limit
  model_->priced = model;
  {
    CpModelBuilder &model = model_->priced;

    // nets across each inner diffusion column beyond its lanes, by an order encoding of every net's
    // extent: a net crosses column d where it starts left of d and ends right of it
    LinearExpr excess;
    int excessMax = 0;
    int lanes = boundaryLanes(cell);
    if (int(extents.size()) > lanes) {
      std::vector<std::vector<BoolVar>> startsBefore(extents.size()), endsAfter(extents.size());
      for (size_t n = 0; n < extents.size(); ++n)
        for (int column = 2; column < 2 * slots; column += 2) {
          // only the lower bounds are needed, since the objective keeps these low
          BoolVar before = model.NewBoolVar(), after = model.NewBoolVar();
          model.AddGreaterOrEqual(extents[n].first, column).OnlyEnforceIf(before.Not());
          model.AddLessOrEqual(extents[n].second, column).OnlyEnforceIf(after.Not());
          if (column > 2) {
            model.AddImplication(startsBefore[n].back(), before);
            model.AddImplication(after, endsAfter[n].back());
          }
          startsBefore[n].push_back(before);
          endsAfter[n].push_back(after);
        }
      for (int column = 2; column < 2 * slots; column += 2) {
        LinearExpr across;
        for (size_t n = 0; n < extents.size(); ++n) {
          BoolVar crosses = model.NewBoolVar();
          size_t at = size_t(column / 2 - 1);
          model.AddBoolOr({startsBefore[n][at].Not(), endsAfter[n][at].Not(), crosses});
          across += crosses;
        }
        IntVar over = model.NewIntVar(Domain(0, int64_t(extents.size()) - lanes));
        model.AddGreaterOrEqual(over, across - lanes);
        excess += over;
        excessMax += int(extents.size()) - lanes;
      }
    }
    int64_t excessWeight = unsharedWeight * (unsharedMax + 1);
    int64_t pricedWidthWeight = excessWeight * (excessMax + 1);
    model.Minimize(pricedWidthWeight * used + excessWeight * excess + unsharedWeight * unshared + spans);
  }


  // finger twins under the dual-rail exchange
  std::vector<std::pair<int, bool>> devices = dualRailExchange(cell.netlist);
  if (!devices.empty()) {
    std::map<std::pair<int, int>, int> fingerOf;  // (device, finger index) -> finger
    std::map<int, int> count;
    for (size_t i = 0; i < cell.fingers.size(); ++i)
      fingerOf[{cell.fingers[i].device, count[cell.fingers[i].device]++}] = int(i);
    std::map<int, int> seen;
    for (size_t i = 0; i < cell.fingers.size(); ++i) {
      int device = cell.fingers[i].device;
      auto [twin, turned] = devices[size_t(device)];
      model_->exchange.push_back({fingerOf.at({twin, seen[device]++}), turned});
    }
  }
}

Placer::~Placer() = default;

bool Placer::next() {
  if (cell_.fingers.empty())
    return model_->proposals++ == 0;
  StageReport report;
  report.attempt = ++model_->proposals;

  // the first proposal starts from the trail layout, each later one from the proposal before it
  bool first = report.attempt == 1;
  CpModelBuilder &model = model_->model;
  const auto &hint = first ? model_->start : model_->current;
  for (CpModelBuilder *hinted : {&model_->model, &model_->priced}) {
    hinted->ClearHints();
    for (size_t i = 0; i < hint.size(); ++i) {
      hinted->AddHint(model_->slot[i], hint[i].first);
      hinted->AddHint(model_->flip[i], hint[i].second);
    }
  }
  // a later proposal is held near the first one's width, because a small limit alone tends to end
  // on a much wider placement
  CpSolverResponse response;
  try {
    if (first) {
      // a priced model that finds nothing within its limit gives way to the unpriced one
      try {
        response = solveStage(model_->priced, cell_.solver, cell_.solver.placeTime, "place", report);
      } catch (StageError &error) {
        double spent = error.report.deterministicTime;
        response = solveStage(model, cell_.solver, cell_.solver.placeTime, "place", report);
        report.deterministicTime += spent;
        report.note = "lanes unpriced, since the priced model ended " + error.report.status;
      }
    } else {
      // the held width grows by a slot after each equal share of the attempts, up to the extra sites
      int share = std::max(1, cell_.tmpl.attempts / (cell_.tmpl.extraSites + 1));
      int width = model_->firstWidth + (report.attempt - 1) / share;
      CpModelBuilder held = model;
      held.AddLessOrEqual(model_->used, width);
      try {
        response = solveStage(held, cell_.solver, cell_.solver.nextPlaceTime, "place", report);
        report.note = "width held at " + std::to_string(width) + " slots";
      } catch (StageError &error) {
        double spent = error.report.deterministicTime;
        response = solveStage(model, cell_.solver, cell_.solver.nextPlaceTime, "place", report);
        report.deterministicTime += spent;
        report.note = "no placement of " + std::to_string(width) + " slots found, ended " + error.report.status;
      }
    }
  } catch (StageError &error) {
    // a later proposal that fails only ends the loop, since earlier ones may have routed
    error.report.attempt = report.attempt;
    cell_.stages.push_back(error.report);
    if (model_->proposals > 1)
      return false;
    throw;
  }
  cell_.stages.push_back(report);

  int width = 0;
  model_->current.clear();
  for (size_t i = 0; i < cell_.fingers.size(); ++i) {
    cell_.fingers[i].slot = int(SolutionIntegerValue(response, model_->slot[i]));
    cell_.fingers[i].flipped = SolutionBooleanValue(response, model_->flip[i]);
    width = std::max(width, cell_.fingers[i].slot + 1);
    model_->current.push_back({cell_.fingers[i].slot, cell_.fingers[i].flipped});
  }
  cell_.slots = width;
  if (first)
    model_->firstWidth = width;

  // say how crowded the busiest column is
  Boundary busiest = busiestBoundary(cell_);
  StageReport &placed = cell_.stages.back();
  placed.note += std::string(placed.note.empty() ? "" : ", ") + "busiest column crossed by " +
                 std::to_string(busiest.nets.size()) + " nets against " + std::to_string(boundaryLanes(cell_)) +
                 " lanes";
  return true;
}

std::vector<std::vector<std::pair<int, bool>>> Placer::twins(const std::vector<std::pair<int, bool>> &placement) const {
  int width = 0;
  for (auto [slot, flipped] : placement)
    width = std::max(width, slot + 1);
  std::vector<std::vector<std::pair<int, bool>>> found{placement};
  auto mirrored = [&](const std::vector<std::pair<int, bool>> &from) {
    std::vector<std::pair<int, bool>> to;
    for (auto [slot, flipped] : from)
      to.push_back({width - 1 - slot, !flipped});
    return to;
  };
  found.push_back(mirrored(placement));
  if (!model_->exchange.empty()) {
    std::vector<std::pair<int, bool>> exchanged(placement.size());
    for (size_t i = 0; i < placement.size(); ++i) {
      auto [twin, turned] = model_->exchange[i];
      exchanged[size_t(twin)] = {placement[i].first, placement[i].second != turned};
    }
    found.push_back(exchanged);
    found.push_back(mirrored(exchanged));
  }
  std::sort(found.begin(), found.end());
  found.erase(std::unique(found.begin(), found.end()), found.end());
  return found;
}

void Placer::exclude() {
  if (cell_.fingers.empty())
    return;
  for (const auto &placement : twins(model_->current)) {
    std::vector<BoolVar> differs;
    bool placeable = true;
    for (size_t i = 0; i < placement.size() && placeable; ++i) {
      auto [slot, flipped] = placement[i];
      auto found = model_->at.find({int(i), slot});
      placeable = found != model_->at.end();
      if (placeable) {
        differs.push_back(found->second.Not());
        differs.push_back(flipped ? model_->flip[i].Not() : BoolVar(model_->flip[i]));
      }
    }
    if (placeable)
      model_->model.AddBoolOr(differs);
  }
}

int boundaryLanes(const CellContext &cell) {
  return cell.tmpl.pmosAboveTrack - cell.tmpl.nmosBelowTrack + 1;
}

std::vector<Boundary> crossings(const CellContext &cell) {
  std::map<std::string, std::pair<int, int>> extent;
  std::map<std::string, int> count;
  int columns = 0;
  for (const Finger &finger : cell.fingers) {
    int left = 2 * finger.slot, gate = left + 1, right = left + 2;
    columns = std::max(columns, right + 1);
    for (auto [net, column] : {std::pair{&finger.gate, gate}, std::pair{&finger.left(), left},
                               std::pair{&finger.right(), right}}) {
      if (*net == "VDD" || *net == "VSS")
        continue;
      auto found = extent.find(*net);
      if (found == extent.end())
        extent[*net] = {column, column};
      else
        found->second = {std::min(found->second.first, column), std::max(found->second.second, column)};
      ++count[*net];
    }
  }
  std::vector<Boundary> boundaries;
  for (int column = 2; column + 2 < columns; column += 2) {
    Boundary boundary;
    boundary.column = column;
    for (const auto &[net, span] : extent)
      if (count[net] >= 2 && span.first < column && span.second > column)
        boundary.nets.push_back(net);
    boundaries.push_back(boundary);
  }
  return boundaries;
}

Boundary busiestBoundary(const CellContext &cell) {
  Boundary busiest;
  busiest.column = -1;
  for (const Boundary &boundary : crossings(cell))
    if (boundary.nets.size() > busiest.nets.size())
      busiest = boundary;
  return busiest;
}

LoopResult placementLoop(CellContext &cell, Placer &placer, int attempts, double reserve,
                         const std::function<std::optional<Probe>(int attempt)> &probe) {
  LoopResult first, best;
  int bestSites = 0, leastExtent = 0;
  for (int attempt = 1; attempt <= attempts; ++attempt) {
    const SolverSettings &solver = cell.solver;
    if (attempt > 1 && solver.cellTime - solver.spent - solver.nextPlaceTime < reserve)
      break;
    if (!placer.next())
      break;
    ++best.probed;
    best.tried.push_back({cell.fingers, cell.slots});
    if (first.fingers.empty()) {
      first.fingers = cell.fingers;
      first.slots = cell.slots;
    }
    std::optional<Probe> routed = probe(attempt);
    if (routed && (best.fingers.empty() || routed->sites < bestSites)) {
      best.fingers = cell.fingers;
      best.slots = cell.slots;
      best.attempt = attempt;
      bestSites = routed->sites;
    }
    // a routing as narrow as the least device extent of any placement routed so far ends the search;
    // compaction makes that extent differ between placements of one slot count
    if (routed) {
      int extent = routed->sites - routed->option;
      leastExtent = leastExtent == 0 ? extent : std::min(leastExtent, extent);
      if (routed->sites <= leastExtent)
        break;
    }
    placer.exclude();
  }
  LoopResult result = best.fingers.empty() ? first : best;
  result.probed = best.probed;
  result.tried = std::move(best.tried);
  return result;
}

} // namespace drape
