// drape entry point
#pragma once

#include <string>
#include <vector>

namespace drape {

struct Options {
  std::string kitRoot, templatePath, netlistPath, cell, gdsPath, lefPath, reportPath;
  double deterministicTime = -1;  // below zero: the template's
  bool ties = false;
  int sites = 0;  // width of a cell without devices; 0 for one site
  std::vector<std::vector<std::string>> adjacent;  // devices kept side by side, in order or mirrored
};

// Draw one cell; returns the process exit code
int runDrape(const Options &options);

} // namespace drape
