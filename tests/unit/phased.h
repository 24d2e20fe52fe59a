// Phase variants for the tests
#pragma once

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

// Phase variant of a power-clocked schematic in cells/, renamed as the build does, written into a folder
inline std::filesystem::path phasedNetlist(const std::filesystem::path &directory, const std::string &cell,
                                           const std::string &clock) {
  std::ifstream in(std::filesystem::path(DRAPE_SOURCE_DIR) / "cells" / (cell + ".spice"));
  if (!in)
    throw std::runtime_error("no schematic cells/" + cell + ".spice");
  std::stringstream text;
  text << in.rdbuf();
  std::string name = cell + "_" + (clock == "VPC" ? "vpc" : "vpcb");
  std::string renamed = std::regex_replace(text.str(), std::regex("\\bPC\\b"), clock);
  renamed = std::regex_replace(renamed, std::regex("\\.subckt " + cell + " "), ".subckt " + name + " ");
  std::filesystem::create_directories(directory);
  std::filesystem::path path = directory / (name + ".spice");
  std::ofstream(path) << renamed;
  return path;
}
