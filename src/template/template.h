// Cell template
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

namespace drape {

struct TemplateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Routing costs of each candidate step and the negotiation's constants
struct Costs {
  int metal1Across = 0, metal1Along = 0;  // Metal1 step to the next column and to the next track
  int polyAcross = 0, polyAlong = 0;
  int polyStub = 0;     // poly from a gate end out to the next track
  int polyContact = 0;  // poly contact with its Metal1 pad
  int metal2 = 0, via1 = 0;
  int passes = 0;  // rounds of support and bridging for one net
  double pressure = 0, growth = 0, pressureLimit = 0;  // present-congestion weight, its growth and cap
  double history = 0;  // added to a candidate's history at each conflict
};

struct Template {
  std::string siteName;
  int64_t siteWidth = 0, siteHeight = 0;
  int64_t trackPitch = 0;
  int firstSignalTrack = 0, lastSignalTrack = 0;
  int64_t railWidth = 0;
  int vssTrack = 0, vddTrack = 0;
  std::map<std::string, int> clockTracks;  // net name to its pin track
  int nmosBelowTrack = 0, pmosAboveTrack = 0;
  int64_t nwellFrom = 0;
  int64_t metal2Pitch = 0, metal2Offset = 0;
  int seed = 0;
  double placeTime = 0, nextPlaceTime = 0, findTime = 0, routeTime = 0;  // work limits of the stages
  double cellTime = 0;  // work of every stage of one cell together
  int extraSites = 0;
  int routeRounds = 0;  // negotiation iterations for each width
  int stallRounds = 0;  // iterations without fewer conflicts after which a width is given up
  int attempts = 0;     // placements tried before the solver alone decides
  Costs costs;

  int64_t trackY(int track) const { return track * trackPitch; }
  int topTrack() const { return vddTrack; }
};

Template readTemplate(const std::string &path);

} // namespace drape
