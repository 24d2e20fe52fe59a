// Cell template reader
#include "template/template.h"

#include <cmath>
#include <set>

#include <toml++/toml.hpp>

namespace drape {

namespace {

const std::map<std::string, std::set<std::string>> kKeys = {
    {"site", {"name", "width", "height"}},
    {"tracks", {"pitch", "signal"}},
    {"rails", {"width", "VSS", "VDD"}},
    {"clocks", {"VPC", "VPCB"}},
    {"rows", {"nmos_below_track", "pmos_above_track", "nwell_from"}},
    {"metal2", {"pitch", "offset"}},
    {"solver",
     {"seed", "place_deterministic_time", "next_place_deterministic_time", "find_deterministic_time",
      "route_deterministic_time", "cell_deterministic_time", "extra_sites", "rounds", "stall_rounds", "attempts"}},
    {"costs", {"metal1_across", "metal1_along", "poly_across", "poly_along", "poly_stub", "poly_contact", "metal2",
               "via1", "passes", "pressure", "growth", "pressure_limit", "history"}},
};

} // namespace

Template readTemplate(const std::string &path) {
  toml::table table;
  try {
    table = toml::parse_file(path);
  } catch (const toml::parse_error &error) {
    throw TemplateError("template " + path + " does not parse: " + std::string(error.description()));
  }

  // refuse unknown and missing keys
  for (const auto &[section, node] : table) {
    std::string name(section.str());
    auto known = kKeys.find(name);
    if (known == kKeys.end())
      throw TemplateError("template " + path + ": unknown section [" + name + "]");
    if (!node.is_table())
      throw TemplateError("template " + path + ": " + name + " is not a section");
    for (const auto &[key, value] : *node.as_table())
      if (!known->second.count(std::string(key.str())))
        throw TemplateError("template " + path + ": unknown key " + name + "." + std::string(key.str()));
  }
  for (const auto &[section, keys] : kKeys)
    for (const auto &key : keys)
      if (!table[section][key])
        throw TemplateError("template " + path + ": missing key " + section + "." + key);

  auto microns = [&](const char *section, const char *key) {
    auto value = table[section][key].value<double>();
    if (!value)
      throw TemplateError("template " + path + ": " + section + "." + key + " is not a number");
    return int64_t(std::llround(*value * 1000.0));
  };
  auto integer = [&](const char *section, const char *key) {
    auto value = table[section][key].value<int64_t>();
    if (!value)
      throw TemplateError("template " + path + ": " + section + "." + key + " is not a whole number");
    return int(*value);
  };
  auto positive = [&](const char *section, const char *key) {
    auto value = table[section][key].value<double>();
    if (!value || !std::isfinite(*value) || *value <= 0)
      throw TemplateError("template " + path + ": " + section + "." + key + " must be a positive number");
    return *value;
  };
  auto cost = [&](const char *key) {
    int value = integer("costs", key);
    if (value <= 0)
      throw TemplateError("template " + path + ": costs." + key + " must be positive");
    return value;
  };

  Template result;
  result.siteName = table["site"]["name"].value_or(std::string());
  result.siteWidth = microns("site", "width");
  result.siteHeight = microns("site", "height");
  result.trackPitch = microns("tracks", "pitch");
  auto signal = table["tracks"]["signal"].as_array();
  if (!signal || signal->size() != 2 || !(*signal)[0].value<int64_t>() || !(*signal)[1].value<int64_t>())
    throw TemplateError("template " + path + ": tracks.signal must be [first, last]");
  result.firstSignalTrack = int(*(*signal)[0].value<int64_t>());
  result.lastSignalTrack = int(*(*signal)[1].value<int64_t>());
  result.railWidth = microns("rails", "width");
  result.vssTrack = integer("rails", "VSS");
  result.vddTrack = integer("rails", "VDD");
  result.clockTracks["VPC"] = integer("clocks", "VPC");
  result.clockTracks["VPCB"] = integer("clocks", "VPCB");
  result.nmosBelowTrack = integer("rows", "nmos_below_track");
  result.pmosAboveTrack = integer("rows", "pmos_above_track");
  result.nwellFrom = microns("rows", "nwell_from");
  result.metal2Pitch = microns("metal2", "pitch");
  result.metal2Offset = microns("metal2", "offset");
  result.seed = integer("solver", "seed");
  result.placeTime = positive("solver", "place_deterministic_time");
  result.nextPlaceTime = positive("solver", "next_place_deterministic_time");
  result.findTime = positive("solver", "find_deterministic_time");
  result.routeTime = positive("solver", "route_deterministic_time");
  result.cellTime = positive("solver", "cell_deterministic_time");
  result.extraSites = integer("solver", "extra_sites");
  result.routeRounds = integer("solver", "rounds");
  result.stallRounds = integer("solver", "stall_rounds");
  result.attempts = integer("solver", "attempts");

  Costs &costs = result.costs;
  costs.metal1Across = cost("metal1_across");
  costs.metal1Along = cost("metal1_along");
  costs.polyAcross = cost("poly_across");
  costs.polyAlong = cost("poly_along");
  costs.polyStub = cost("poly_stub");
  costs.polyContact = cost("poly_contact");
  costs.metal2 = cost("metal2");
  costs.via1 = cost("via1");
  costs.passes = cost("passes");
  costs.pressure = positive("costs", "pressure");
  costs.growth = positive("costs", "growth");
  costs.pressureLimit = positive("costs", "pressure_limit");
  costs.history = positive("costs", "history");
  if (costs.growth < 1)
    throw TemplateError("template " + path + ": costs.growth must be at least 1");

  // check the track roles
  if (result.siteHeight != result.trackPitch * (result.vddTrack - result.vssTrack) || result.vssTrack != 0)
    throw TemplateError("template " + path + ": the rails must sit on track 0 and on the top edge");
  std::map<int, std::string> roles = {{result.vssTrack, "VSS"}, {result.vddTrack, "VDD"}};
  for (const auto &[net, track] : result.clockTracks) {
    if (roles.count(track))
      throw TemplateError("template " + path + ": track " + std::to_string(track) + " is given to both " +
                          roles[track] + " and " + net);
    roles[track] = net;
    if (track < result.firstSignalTrack || track > result.lastSignalTrack)
      throw TemplateError("template " + path + ": clock track of " + net + " is not a signal track");
  }
  if (!(result.nmosBelowTrack < result.pmosAboveTrack))
    throw TemplateError("template " + path + ": the NMOS row must lie below the PMOS row");
  if (result.routeRounds <= 0)
    throw TemplateError("template " + path + ": solver.rounds must be positive");
  if (result.stallRounds <= 0)
    throw TemplateError("template " + path + ": solver.stall_rounds must be positive");
  if (result.attempts <= 0)
    throw TemplateError("template " + path + ": solver.attempts must be positive");

  // the first placement and both routing stages must fit in the cell's cap together
  double least = result.placeTime + result.findTime + result.routeTime;
  if (least > result.cellTime)
    throw TemplateError("template " + path + ": the first placement and the routing stages need " +
                        std::to_string(least) + " units, over solver.cell_deterministic_time");
  return result;
}

} // namespace drape
