// Cell data shared by the stages
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry.h"
#include "netlist/netlist.h"
#include "rules/rules.h"
#include "stage.h"
#include "template/template.h"

namespace drape {

enum class Lay { Activ, Poly, Cont, Metal1, Via1, Metal2, PSD, NWell, Metal1Pin, Boundary };

const char *layName(Lay lay);

struct Shape {
  Lay lay;
  Rect rect;
  std::string net;  // empty for wells, implants and outline
};

struct Label {
  std::string text;
  int64_t x = 0, y = 0;
};

struct Finger {
  int device = 0;
  DeviceType type = DeviceType::Nmos;
  std::string gate, source, drain;
  int64_t width = 0, length = 0;
  // placement
  int slot = 0;
  bool flipped = false;
  const std::string &left() const { return flipped ? drain : source; }
  const std::string &right() const { return flipped ? source : drain; }
};

// Rule binding: which rule set a drawn distance exactly
struct Binding {
  std::string rule;
  std::string where;
};

// Geometry of the cell frame, from the template and rule values
struct Frame {
  int64_t halfPitch = 0;     // between a diffusion column and a gate column
  int64_t firstColumnX = 0;  // x of device column 0
  int64_t nmosTop = 0, pmosBottom = 0;
  int64_t tieInset = 0, tieReach = 0;  // tie Activ from the rail edge: its near and far side
  int64_t tieSide = 0;                 // tie Activ from the cell's left and right sides
  int64_t psdBottom = 0, psdTop = 0;
  int64_t nwellBottom = 0, nwellTop = 0, nwellOverhang = 0;
  int64_t maxNmosWidth = 0, maxPmosWidth = 0;
  int breakSlots = 1;
  int64_t bareHalfPitch = 0;          // beside a bare series diffusion, gate to gate at Gat_b
  std::vector<int64_t> compactedX;    // column x of the current placement, empty before one
  int64_t columnX(int column) const {
    if (compactedX.empty())
      return firstColumnX + column * halfPitch;
    int last = int(compactedX.size()) - 1;
    return column <= last ? compactedX[column] : compactedX[last] + (column - last) * halfPitch;
  }
};

struct CellContext {
  const Rules &rules;
  const Template &tmpl;
  const Netlist &netlist;
  SolverSettings solver;
  bool ties = false;
  Frame frame;
  std::vector<Finger> fingers;
  int slots = 0;  // gate slots used by the placement
  std::vector<StageReport> stages;
  std::vector<Binding> bindings;
  std::vector<std::vector<std::string>> adjacent;  // devices kept side by side, in order or mirrored
};

Frame makeFrame(CellContext &cell);

// Stage limits and the cell's cap from the template
SolverSettings solverSettings(const Template &tmpl);

// Times each net is reached by a port, a gate or a diffusion column; a net reached once needs no contact
std::map<std::string, int> netAppearances(const CellContext &cell);

// Column x of the current placement, with the gates on both sides of a bare series diffusion moved
// together to the poly space wherever both rows allow it
std::vector<int64_t> compactColumns(const CellContext &cell);

} // namespace drape
