// GDS, LEF and report writers
#pragma once

#include <optional>
#include <string>

#include "cell.h"
#include "draw/draw.h"

namespace drape {

std::string gdsBytes(const Drawn &drawn, const Rules &rules);
std::string lefText(const Drawn &drawn, const Template &tmpl);
// Why a run failed: drape's stage, the message, and the solver stage that ended it where there is one
struct Failure {
  std::string stage;
  std::string message;
  std::optional<StageReport> solver;
};

std::string reportJson(const CellContext &cell, const Drawn *drawn, const std::optional<Failure> &failure,
                       double seconds, const std::map<std::string, int> &usage);

// Vertical Metal2 runs of a cell: shapes of one x extent that overlap or touch in y form one strip
int metal2Strips(const std::vector<Shape> &shapes);

// Report of a run that failed before its cell was read
std::string failureJson(const std::string &cell, const Failure &failure, double seconds);

} // namespace drape
