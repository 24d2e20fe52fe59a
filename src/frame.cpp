// Cell frame from template and rules
#include "cell.h"

#include <algorithm>
#include <set>

namespace drape {

const char *layName(Lay lay) {
  switch (lay) {
  case Lay::Activ: return "Activ";
  case Lay::Poly: return "GatPoly";
  case Lay::Cont: return "Cont";
  case Lay::Metal1: return "Metal1";
  case Lay::Via1: return "Via1";
  case Lay::Metal2: return "Metal2";
  case Lay::PSD: return "pSD";
  case Lay::NWell: return "NWell";
  case Lay::Metal1Pin: return "Metal1.pin";
  case Lay::Boundary: return "prBoundary";
  }
  return "?";
}

Frame makeFrame(CellContext &cell) {
  const Rules &r = cell.rules;
  const Template &t = cell.tmpl;
  int64_t grid = r.grid();
  Frame frame;

  // column pitch: contact to gate, and Metal1 between neighbouring strips
  int64_t longest = 0;
  for (const auto &device : cell.netlist.devices)
    longest = std::max(longest, device.length);
  if (longest == 0)
    longest = r.length("Gat_a");
  struct Candidate {
    int64_t value;
    const char *rule;
  };
  std::vector<Candidate> pitch = {
      {upperHalf(r.length("Cnt_a"), grid) + r.length("Cnt_f") + upperHalf(longest, grid), "Cnt_f"},
      {ceilTo((r.length("M1_a") + r.length("M1_b") + 1) / 2, grid), "M1_b"},
      {ceilTo((r.length("Cnt_a") + r.length("Cnt_b") + 1) / 2, grid), "Cnt_b"},
  };
  auto widest = std::max_element(pitch.begin(), pitch.end(),
                                 [](const Candidate &a, const Candidate &b) { return a.value < b.value; });
  frame.halfPitch = widest->value;
  cell.bindings.push_back({widest->rule, "diffusion contact column to gate column"});
  frame.bareHalfPitch = std::min(frame.halfPitch, ceilTo(upperHalf(r.length("Gat_b"), grid) + upperHalf(longest, grid), grid));

  // diffusion breaks: empty gate slots between two Activ runs
  int64_t activHalf = upperHalf(r.length("Cnt_a"), grid) + r.length("Cnt_c");
  int64_t contactActiv = 2 * activHalf;
  while (2 * frame.breakSlots * frame.halfPitch - contactActiv < r.length("Act_b"))
    ++frame.breakSlots;
  if (2 * frame.breakSlots * frame.halfPitch - contactActiv == r.length("Act_b"))
    cell.bindings.push_back({"Act_b", "Activ runs across one empty gate slot"});

  // side clearance of the first column: every inner shape a full space from the side
  std::vector<Candidate> side = {
      {activHalf + r.length("Act_b"), "Act_b"},
      {upperHalf(r.length("M1_a"), grid) + r.length("M1_b"), "M1_b"},
      {upperHalf(r.length("Cnt_a") + 2 * r.length("Cnt_d"), grid) + r.length("Gat_b"), "Gat_b"},
  };
  auto sideWidest = std::max_element(side.begin(), side.end(),
                                     [](const Candidate &a, const Candidate &b) { return a.value < b.value; });
  frame.firstColumnX = ceilTo(sideWidest->value, grid);
  cell.bindings.push_back({sideWidest->rule, "inner shapes to the cell side"});
  cell.bindings.push_back({"Cnt_c", "Activ enclosure of diffusion contacts"});
  cell.bindings.push_back({"Gat_c", "gate extension over Activ"});
  cell.bindings.push_back({"M1_c1", "Metal1 endcap over contacts"});

  // rows: a gate contact on the row's own track keeps Cnt_e from the Activ
  int64_t contactReach = r.length("Cnt_e") + upperHalf(r.length("Cnt_a"), grid);
  frame.nmosTop = t.trackY(t.nmosBelowTrack) - contactReach;
  frame.pmosBottom = t.trackY(t.pmosAboveTrack) + contactReach;
  cell.bindings.push_back({"Cnt_e", "Activ rows to the gate-contact tracks"});

  // ties stay inside the cell, their pSD half a pSD_b from the rail edge so that rows abut, and
  // their Activ half an Act_b from the sides so that taps abut in a row
  int64_t halfPsdSpace = ceilTo((r.length("pSD_b") + 1) / 2, grid);
  frame.tieInset = halfPsdSpace + r.length("pSD_c1");
  frame.tieReach = frame.tieInset + r.length("Cnt_a") + 2 * r.length("Cnt_c");
  frame.tieSide = ceilTo((r.length("Act_b") + 1) / 2, grid);
  int64_t top = t.siteHeight;
  frame.psdBottom = t.nwellFrom;
  // PMOS pSD stops half a pSD_b short of the top edge, for the mirrored row's band. A tap's N+ tie
  // beside it sits half an Act_b in from the tap's side, which keeps pSD_d1.
  frame.psdTop = top - halfPsdSpace;
  if (frame.tieSide < r.length("pSD_d1"))
    throw TemplateError("a tap's N+ tie comes closer than pSD_d1 to its neighbour's pSD");
  frame.nwellBottom = t.nwellFrom;
  frame.nwellTop = top - frame.tieInset + r.length("NW_e");
  frame.nwellOverhang = std::max<int64_t>(0, r.length("NW_c") - (frame.firstColumnX - activHalf));

  // largest device widths that keep contacts off the rails and Activ inside pSD
  int64_t railEdge = upperHalf(t.railWidth, grid);
  int64_t lowestContact = railEdge + r.length("M1_b") + r.length("M1_c1");
  frame.maxNmosWidth = frame.nmosTop - (lowestContact - r.length("Cnt_c"));
  frame.maxPmosWidth = frame.psdTop - std::max(r.length("pSD_c"), r.length("pSD_i")) - frame.pmosBottom;

  // template and rules must agree
  if (frame.nwellBottom - frame.nmosTop < r.length("NW_d"))
    throw TemplateError("NWell band starts closer to the NMOS row than NW_d");
  if (frame.pmosBottom - frame.nwellBottom < r.length("NW_c"))
    throw TemplateError("PMOS row starts closer to the NWell edge than NW_c");
  if (halfPsdSpace + (frame.nmosTop - frame.maxNmosWidth - r.length("Gat_c")) < r.length("pSD_j"))
    throw TemplateError("a tie's pSD in the next row comes closer than pSD_j to the lowest NMOS gate");
  if (frame.psdBottom - (frame.nmosTop + r.length("Gat_c")) < r.length("pSD_j"))
    throw TemplateError("pSD band starts closer to the NMOS gates than pSD_j");
  if (frame.pmosBottom - r.length("Gat_c") - frame.psdBottom < r.length("pSD_i"))
    throw TemplateError("pSD band does not enclose the PMOS gates by pSD_i");
  return frame;
}

std::map<std::string, int> netAppearances(const CellContext &cell) {
  std::map<std::string, int> appearances;
  for (const auto &port : cell.netlist.ports)
    appearances[port] += 2;
  std::set<std::pair<int, int>> seen;
  for (const auto &finger : cell.fingers) {
    int row = finger.type == DeviceType::Nmos ? 0 : 1;
    appearances[finger.gate] += 1;
    for (int side = 0; side < 2; ++side)
      if (seen.insert({row, 2 * finger.slot + 2 * side}).second)
        appearances[side == 0 ? finger.left() : finger.right()] += 1;
  }
  return appearances;
}

std::vector<int64_t> compactColumns(const CellContext &cell) {
  const Frame &f = cell.frame;
  int columns = 0;
  for (const auto &finger : cell.fingers)
    columns = std::max(columns, 2 * finger.slot + 3);

  // fingers by row and slot
  std::map<std::pair<int, int>, const Finger *> at;
  for (const auto &finger : cell.fingers)
    at[{finger.type == DeviceType::Nmos ? 0 : 1, finger.slot}] = &finger;
  auto appearances = netAppearances(cell);

  // Activ runs on both sides of a clear column come closer by the narrowing
  const Rules &r = cell.rules;
  int64_t activHalf = upperHalf(r.length("Cnt_a"), r.grid()) + r.length("Cnt_c");
  bool runsApart = 2 * (f.halfPitch + f.bareHalfPitch) - 2 * activHalf >= r.length("Act_b");

  // a diffusion column is bare in a row when two fingers of one width share it without a contact,
  // and clear when no finger of the row reaches it
  auto narrows = [&](int column) {
    int slot = column / 2;
    bool bare = false;
    for (int row = 0; row < 2; ++row) {
      auto left = at.find({row, slot - 1}), right = at.find({row, slot});
      bool hasLeft = left != at.end(), hasRight = right != at.end();
      if (!hasLeft && !hasRight) {
        if (!runsApart && (at.count({row, slot - 2}) || at.count({row, slot + 1})))
          return false;
        continue;
      }
      if (!hasLeft || !hasRight)
        return false;
      const Finger &a = *left->second, &b = *right->second;
      if (a.right() != b.left() || a.width != b.width || appearances[a.right()] >= 2)
        return false;
      bare = true;
    }
    return bare;
  };

  std::vector<int64_t> x(columns, f.firstColumnX);
  for (int column = 1; column < columns; ++column) {
    int diffusion = column % 2 == 0 ? column : column - 1;
    bool narrow = diffusion > 0 && narrows(diffusion);
    x[column] = x[column - 1] + (narrow ? f.bareHalfPitch : f.halfPitch);
  }
  return x;
}

} // namespace drape
