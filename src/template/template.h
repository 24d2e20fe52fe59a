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
  double deterministicTime = 0, findDeterministicTime = 0;
  int extraSites = 0;
  int routeRounds = 0;  // negotiation iterations for each width
  int attempts = 0;     // placements tried before the solver alone decides

  int64_t trackY(int track) const { return track * trackPitch; }
  int topTrack() const { return vddTrack; }
};

Template readTemplate(const std::string &path);

} // namespace drape
