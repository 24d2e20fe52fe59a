// Transistor placement as a CP-SAT model
#include "place/place.h"

#include <algorithm>
#include <set>

namespace drape {

using namespace operations_research::sat;
using operations_research::Domain;

namespace {

void foldDevices(CellContext &cell) {
  const auto &rails = cell.tmpl;
  (void)rails;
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

} // namespace

void placeCell(CellContext &cell) {
  foldDevices(cell);
  if (cell.fingers.empty()) {
    cell.slots = 0;
    return;
  }

  std::vector<int> nmos, pmos;
  for (size_t i = 0; i < cell.fingers.size(); ++i)
    (cell.fingers[i].type == DeviceType::Nmos ? nmos : pmos).push_back(int(i));
  int perSlot = cell.frame.breakSlots + 1;
  int slots = int(std::max(nmos.size(), pmos.size())) * perSlot;

  CpModelBuilder model;
  Domain slotDomain(0, slots - 1);
  std::vector<IntVar> slot;
  std::vector<BoolVar> flip;
  for (size_t i = 0; i < cell.fingers.size(); ++i) {
    slot.push_back(model.NewIntVar(slotDomain));
    flip.push_back(model.NewBoolVar());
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
        for (int gap = 2; gap <= cell.frame.breakSlots; ++gap)
          model.AddNotEqual(slot[b], slot[a] + gap);
      }
  }

  // width in slots
  IntVar used = model.NewIntVar(Domain(1, slots));
  std::vector<LinearExpr> ends;
  for (auto &s : slot)
    ends.push_back(s + 1);
  model.AddMaxEquality(used, ends);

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
  for (auto &[net, xs] : terminals) {
    if (net == "VDD" || net == "VSS" || xs.size() < 2)
      continue;
    IntVar high = model.NewIntVar(Domain(0, 2 * slots));
    IntVar low = model.NewIntVar(Domain(0, 2 * slots));
    model.AddMaxEquality(high, xs);
    model.AddMinEquality(low, xs);
    spans += high - low;
    spanMax += 2 * slots;
  }

  // lexicographic: width, then shared gate columns, then spans
  int64_t unsharedWeight = spanMax + 1;
  int64_t widthWeight = unsharedWeight * (unsharedMax + 1);
  model.Minimize(widthWeight * used + unsharedWeight * unshared + spans);

  StageReport report;
  auto response = solveStage(model, cell.solver, "place", report);
  cell.stages.push_back(report);

  int width = int(SolutionIntegerValue(response, used));
  for (size_t i = 0; i < cell.fingers.size(); ++i) {
    cell.fingers[i].slot = int(SolutionIntegerValue(response, slot[i]));
    cell.fingers[i].flipped = SolutionBooleanValue(response, flip[i]);
  }
  cell.slots = width;
}

} // namespace drape
