// drape command line
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "drape.h"

namespace {

void usage() {
  std::fprintf(stderr,
               "usage: drape --rules KIT_ROOT --template TOML --netlist SPICE --cell NAME --gds OUT.gds --lef OUT.lef\n"
               "             [--report OUT.json] [--deterministic-time SECONDS] [--ties] [--sites N]\n"
               "             [--adjacent DEVICE,DEVICE,...]...\n");
}

} // namespace

int main(int argc, char **argv) {
  drape::Options options;
  for (int i = 1; i < argc; ++i) {
    std::string flag = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) {
        std::fprintf(stderr, "drape: %s needs a value\n", flag.c_str());
        std::exit(2);
      }
      return argv[++i];
    };
    if (flag == "--rules") options.kitRoot = value();
    else if (flag == "--template") options.templatePath = value();
    else if (flag == "--netlist") options.netlistPath = value();
    else if (flag == "--cell") options.cell = value();
    else if (flag == "--gds") options.gdsPath = value();
    else if (flag == "--lef") options.lefPath = value();
    else if (flag == "--report") options.reportPath = value();
    else if (flag == "--deterministic-time") {
      std::string text = value();
      char *end = nullptr;
      options.deterministicTime = std::strtod(text.c_str(), &end);
      if (!end || *end || options.deterministicTime < 0) {
        std::fprintf(stderr, "drape: --deterministic-time takes a number of seconds\n");
        return 2;
      }
    } else if (flag == "--sites") {
      std::string text = value();
      char *end = nullptr;
      long sites = std::strtol(text.c_str(), &end, 10);
      if (!end || *end || sites < 1) {
        std::fprintf(stderr, "drape: --sites takes a whole number of sites\n");
        return 2;
      }
      options.sites = int(sites);
    } else if (flag == "--adjacent") {
      std::vector<std::string> group;
      std::string text = value(), name;
      for (size_t at = 0; at <= text.size(); ++at) {
        if (at == text.size() || text[at] == ',') {
          group.push_back(name);
          name.clear();
        } else {
          name += text[at];
        }
      }
      if (group.size() < 2 || std::any_of(group.begin(), group.end(), [](const std::string &n) { return n.empty(); })) {
        std::fprintf(stderr, "drape: --adjacent takes two or more device names separated by commas\n");
        return 2;
      }
      options.adjacent.push_back(group);
    } else if (flag == "--ties") options.ties = true;
    else {
      usage();
      return 2;
    }
  }
  if (options.kitRoot.empty() || options.templatePath.empty() || options.netlistPath.empty() || options.cell.empty() ||
      options.gdsPath.empty() || options.lefPath.empty()) {
    usage();
    return 2;
  }
  return drape::runDrape(options);
}
