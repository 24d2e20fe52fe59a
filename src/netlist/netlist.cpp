// Transistor netlist reader
#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace drape {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<std::string> split(const std::string &line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  std::string word;
  while (in >> word)
    words.push_back(word);
  return words;
}

struct Line {
  int number;
  std::string text;
};

} // namespace

int64_t spiceLengthToNm(const std::string &text, bool &ok) {
  ok = false;
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (...) {
    return 0;
  }
  std::string suffix = lower(text.substr(used));
  double scale = 1.0;
  if (suffix == "" ) scale = 1.0;
  else if (suffix == "u" || suffix == "um") scale = 1e-6;
  else if (suffix == "n" || suffix == "nm") scale = 1e-9;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "m") scale = 1e-3;
  else return 0;
  double nanometres = value * scale * 1e9;
  int64_t rounded = std::llround(nanometres);
  if (std::fabs(nanometres - double(rounded)) > 1e-3)
    return 0;
  ok = true;
  return rounded;
}

Netlist readNetlist(const std::string &path, const std::string &cell) {
  std::ifstream in(path);
  if (!in)
    throw NetlistError("cannot open netlist " + path);

  // join continuation lines, keeping the first line number
  std::vector<Line> lines;
  std::string raw;
  int number = 0;
  while (std::getline(in, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r')
      raw.pop_back();
    std::string trimmed = raw;
    trimmed.erase(0, trimmed.find_first_not_of(" \t"));
    if (trimmed.empty() || trimmed[0] == '*')
      continue;
    if (trimmed[0] == '+') {
      if (lines.empty())
        throw NetlistError(path + ":" + std::to_string(number) + ": continuation with no line before it");
      lines.back().text += " " + trimmed.substr(1);
      continue;
    }
    lines.push_back({number, trimmed});
  }

  Netlist netlist;
  bool inside = false, inOther = false, found = false;
  auto fail = [&](int line, const std::string &what) {
    throw NetlistError(path + ":" + std::to_string(line) + ": " + what);
  };

  for (const auto &line : lines) {
    auto words = split(line.text);
    std::string head = lower(words[0]);
    if (head == ".subckt") {
      if (words.size() < 2)
        fail(line.number, ".subckt without a name");
      if (inside || inOther)
        fail(line.number, "nested .subckt");
      inside = words[1] == cell;
      inOther = !inside;
      if (inside) {
        if (found)
          fail(line.number, "cell " + cell + " is defined twice");
        found = true;
        netlist.cell = cell;
        netlist.ports.assign(words.begin() + 2, words.end());
      }
      continue;
    }
    if (head == ".ends") {
      inside = inOther = false;
      continue;
    }

    // other cells of the file are skipped
    if (inOther)
      continue;
    if (!inside) {
      if (head == ".end" || head[0] == '.' )
        continue;
      fail(line.number, "line outside any .subckt: " + line.text);
    }

    // read one device
    if (head[0] != 'x' && head[0] != 'm')
      fail(line.number, "unparsed line: " + line.text);
    std::vector<std::string> nodes;
    std::map<std::string, std::string> parameters;
    for (size_t i = 1; i < words.size(); ++i) {
      auto equals = words[i].find('=');
      if (equals == std::string::npos) {
        if (!parameters.empty())
          fail(line.number, "unparsed line: node after parameters in " + line.text);
        nodes.push_back(words[i]);
      } else {
        parameters[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
      }
    }
    if (nodes.size() != 5)
      fail(line.number, "unparsed line: a transistor needs drain, gate, source, bulk and a model: " + line.text);
    Device device;
    device.name = words[0];
    device.line = line.number;
    std::string model = lower(nodes[4]);
    if (model == "sg13_lv_nmos")
      device.type = DeviceType::Nmos;
    else if (model == "sg13_lv_pmos")
      device.type = DeviceType::Pmos;
    else
      fail(line.number, "unknown device " + nodes[4] + " (only sg13_lv_nmos and sg13_lv_pmos)");
    device.drain = nodes[0];
    device.gate = nodes[1];
    device.source = nodes[2];
    device.bulk = nodes[3];
    if (parameters.count("m"))
      fail(line.number, "m= on instance " + device.name + " (repeat the instance or use ng)");
    for (const char *needed : {"w", "l"})
      if (!parameters.count(needed))
        fail(line.number, std::string("instance ") + device.name + " has no " + needed);
    bool ok = false;
    device.width = spiceLengthToNm(parameters["w"], ok);
    if (!ok || device.width <= 0)
      fail(line.number, "instance " + device.name + " has an unreadable w=" + parameters["w"]);
    device.length = spiceLengthToNm(parameters["l"], ok);
    if (!ok || device.length <= 0)
      fail(line.number, "instance " + device.name + " has an unreadable l=" + parameters["l"]);
    if (parameters.count("ng")) {
      try {
        device.fingers = std::stoi(parameters["ng"]);
      } catch (...) {
        device.fingers = 0;
      }
      if (device.fingers < 1)
        fail(line.number, "instance " + device.name + " has an unreadable ng=" + parameters["ng"]);
    }
    for (const auto &parameter : parameters)
      if (parameter.first != "w" && parameter.first != "l" && parameter.first != "ng")
        fail(line.number, "unparsed parameter " + parameter.first + " on instance " + device.name);
    netlist.devices.push_back(device);
  }
  if (inside)
    throw NetlistError(path + ": .subckt " + cell + " has no .ends");
  if (!found)
    throw NetlistError(path + ": no .subckt " + cell);

  // every port must reach a device, unless the cell has none
  if (!netlist.devices.empty()) {
    std::set<std::string> reached;
    for (const auto &device : netlist.devices)
      for (const auto &node : {device.drain, device.gate, device.source, device.bulk})
        reached.insert(node);
    for (const auto &port : netlist.ports)
      if (!reached.count(port))
        throw NetlistError(path + ": port " + port + " of " + cell + " has no connection");
  }
  return netlist;
}

} // namespace drape
