// GDS, LEF and report writers
#pragma once

#include <string>

#include "cell.h"
#include "draw/draw.h"

namespace drape {

std::string gdsBytes(const Drawn &drawn, const Rules &rules);
std::string lefText(const Drawn &drawn, const Template &tmpl);
std::string reportJson(const CellContext &cell, const Drawn *drawn, const std::string &error, double seconds,
                       const std::map<std::string, int> &usage);

} // namespace drape
