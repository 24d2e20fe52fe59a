// Transistor netlist reader
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace drape {

struct NetlistError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class DeviceType { Nmos, Pmos };

struct Device {
  std::string name;
  DeviceType type = DeviceType::Nmos;
  std::string drain, gate, source, bulk;
  int64_t width = 0;   // nm, all fingers together
  int64_t length = 0;  // nm
  int fingers = 1;
  int line = 0;
};

struct Netlist {
  std::string cell;
  std::vector<std::string> ports;
  std::vector<Device> devices;
};

Netlist readNetlist(const std::string &path, const std::string &cell);

// SPICE number with scale suffix, in nanometres
int64_t spiceLengthToNm(const std::string &text, bool &ok);

} // namespace drape
