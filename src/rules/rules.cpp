// Kit rule reader
#include "rules/rules.h"

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace drape {

const std::vector<RuleSpec> kNeededRules = {
    {"Act_a", RuleKind::Length},  {"Act_b", RuleKind::Length},  {"Act_c", RuleKind::Length},
    {"Act_d", RuleKind::Area},    {"Gat_a", RuleKind::Length},  {"Gat_b", RuleKind::Length},
    {"Gat_c", RuleKind::Length},  {"Gat_d", RuleKind::Length},  {"Gat_e", RuleKind::Area},
    {"Cnt_a", RuleKind::Length},  {"Cnt_b", RuleKind::Length},  {"Cnt_c", RuleKind::Length},
    {"Cnt_d", RuleKind::Length},  {"Cnt_e", RuleKind::Length},  {"Cnt_f", RuleKind::Length},
    {"M1_a", RuleKind::Length},   {"M1_b", RuleKind::Length},   {"M1_c1", RuleKind::Length},
    {"M1_d", RuleKind::Area},     {"V1_a", RuleKind::Length},   {"V1_b", RuleKind::Length},
    {"V1_c", RuleKind::Length},   {"V1_c1", RuleKind::Length},  {"Mn_a", RuleKind::Length},
    {"Mn_b", RuleKind::Length},   {"Mn_c", RuleKind::Length},   {"Vn_c1", RuleKind::Length},
    {"Mn_d", RuleKind::Area},     {"NW_a", RuleKind::Length},   {"NW_c", RuleKind::Length},
    {"NW_d", RuleKind::Length},   {"NW_e", RuleKind::Length},   {"NW_f", RuleKind::Length},
    {"pSD_a", RuleKind::Length},  {"pSD_b", RuleKind::Length},  {"pSD_c", RuleKind::Length},  {"pSD_c1", RuleKind::Length},
    {"pSD_d", RuleKind::Length},  {"pSD_d1", RuleKind::Length}, {"pSD_i", RuleKind::Length},
    {"pSD_j", RuleKind::Length},  {"pSD_k", RuleKind::Area},    {"Cnt_b1_nr", RuleKind::Count},
};

const std::vector<const char *> kNeededLayers = {
    "activ_drw",  "gatpoly_drw", "cont_drw", "metal1_drw",  "metal1_pin", "metal1_text",
    "via1_drw",   "metal2_drw",  "psd_drw",  "nwell_drw",   "prboundary_drw"};

namespace {

std::string slurp(const std::string &path, const char *what) {
  std::ifstream in(path);
  if (!in)
    throw RuleError(std::string("cannot open the kit's ") + what + " " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

const char *kindName(RuleKind kind) {
  switch (kind) {
  case RuleKind::Length: return "length";
  case RuleKind::Area: return "area";
  case RuleKind::Count: return "count";
  }
  return "?";
}

} // namespace

Rules Rules::fromKitRoot(const std::string &kitRoot) {
  std::string decks = kitRoot + "/libs.tech/klayout/tech/drc/rule_decks/";
  std::ifstream probe(decks + "sg13g2_tech_default.json");
  if (!probe)
    throw RuleError("kit root " + kitRoot +
                    " has no SG13G2 rule deck (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)");
  return fromFiles(decks + "sg13g2_tech_default.json", decks + "layers_def.drc");
}

Rules Rules::fromFiles(const std::string &jsonPath, const std::string &layersPath) {
  Rules rules;

  // parse the rule values
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(slurp(jsonPath, "rule file"));
  } catch (const nlohmann::json::exception &error) {
    throw RuleError("rule file " + jsonPath + " is not JSON: " + error.what());
  }
  if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
    throw RuleError("rule file " + jsonPath + " has no drc_rules object");
  const auto &table = document["drc_rules"];

  // read the grid first, since every length is checked against it
  if (!table.contains("grid") || !table["grid"].is_number())
    throw RuleError("rule file " + jsonPath + ": rule grid is missing or not a number");
  double gridMicrons = table["grid"].get<double>();
  rules.grid_ = std::llround(gridMicrons * 1000.0);
  if (rules.grid_ <= 0)
    throw RuleError("rule file " + jsonPath + ": rule grid is not positive");

  for (const auto &spec : kNeededRules) {
    if (!table.contains(spec.name))
      throw RuleError("rule file " + jsonPath + ": needed rule " + spec.name + " is missing");
    const auto &entry = table[spec.name];
    if (!entry.is_number())
      throw RuleError("rule file " + jsonPath + ": needed rule " + spec.name + " is not a number (" +
                      entry.dump() + ")");
    double value = entry.get<double>();
    if (value < 0)
      throw RuleError("rule file " + jsonPath + ": needed rule " + spec.name + " is negative");
    int64_t stored = 0;
    if (spec.kind == RuleKind::Length) {
      double nanometres = value * 1000.0;
      stored = std::llround(nanometres);
      if (std::fabs(nanometres - double(stored)) > 1e-6 || stored % rules.grid_ != 0)
        throw RuleError("rule file " + jsonPath + ": needed length " + spec.name + " = " + entry.dump() +
                        " um is off the " + std::to_string(rules.grid_) + " nm grid");
    } else if (spec.kind == RuleKind::Area) {
      stored = std::llround(value * 1.0e6);
    } else {
      stored = std::llround(value);
      if (std::fabs(value - double(stored)) > 1e-9)
        throw RuleError("rule file " + jsonPath + ": needed count " + spec.name + " is not a whole number");
    }
    rules.values_[spec.name] = stored;
    rules.kinds_[spec.name] = spec.kind;
  }

  // read the layer definitions
  std::string layersText = slurp(layersPath, "layer definitions");
  std::regex definition(R"(^\s*([a-z0-9_]+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\))");
  std::istringstream lines(layersText);
  std::string line;
  while (std::getline(lines, line)) {
    std::smatch match;
    if (std::regex_search(line, match, definition))
      rules.layers_[match[1]] = Layer{std::stoi(match[2]), std::stoi(match[3])};
  }
  for (const char *name : kNeededLayers)
    if (!rules.layers_.count(name))
      throw RuleError("layer definitions " + layersPath + ": drawn layer " + name + " is not defined");
  return rules;
}

int64_t Rules::get(const std::string &name, RuleKind kind) const {
  auto found = kinds_.find(name);
  if (found == kinds_.end())
    throw RuleError("rule " + name + " is not in drape's list of needed rules");
  if (found->second != kind)
    throw RuleError("rule " + name + " is a " + kindName(found->second) + ", asked for as a " + kindName(kind));
  return values_.at(name);
}

int64_t Rules::length(const std::string &name) const { return get(name, RuleKind::Length); }
int64_t Rules::area(const std::string &name) const { return get(name, RuleKind::Area); }
int64_t Rules::count(const std::string &name) const { return get(name, RuleKind::Count); }

Layer Rules::layer(const std::string &name) const {
  auto found = layers_.find(name);
  if (found == layers_.end())
    throw RuleError("layer " + name + " is not in drape's list of drawn layers");
  return found->second;
}

} // namespace drape
