// Template reader tests
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "template/template.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using namespace drape;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path kSource = DRAPE_SOURCE_DIR;

// Copy of the project's template with one line replaced, in the build tree
std::string changedTemplate(const std::string &name, const std::string &pattern, const std::string &replacement) {
  std::ifstream in(kSource / "template/drape.toml");
  REQUIRE(in);
  std::stringstream text;
  text << in.rdbuf();
  std::string changed = std::regex_replace(text.str(), std::regex(pattern), replacement);
  REQUIRE(changed != text.str());
  fs::path directory = fs::path(DRAPE_BINARY).parent_path().parent_path() / "unit_runs" / "template";
  fs::create_directories(directory);
  fs::path path = directory / (name + ".toml");
  std::ofstream(path) << changed;
  std::printf("template: %s with %s\n", name.c_str(), replacement.empty() ? "a line removed" : replacement.c_str());
  return path.string();
}

} // namespace

TEST_CASE("the project's template gives its routing costs", "[template]") {
  Template tmpl = readTemplate((kSource / "template/drape.toml").string());
  CHECK(tmpl.costs.metal1Across > 0);
  CHECK(tmpl.costs.metal2 > tmpl.costs.polyContact);
  CHECK(tmpl.costs.passes > 0);
  CHECK(tmpl.costs.growth >= 1.0);
}

TEST_CASE("a cost at the least allowed value is read, and one step below is refused", "[template]") {
  Template tmpl = readTemplate(changedTemplate("via1_one", "via1 = [0-9]+", "via1 = 1"));
  CHECK(tmpl.costs.via1 == 1);
  CHECK_THROWS_WITH(readTemplate(changedTemplate("via1_zero", "via1 = [0-9]+", "via1 = 0")),
                    ContainsSubstring("costs.via1 must be positive"));
  Template growing = readTemplate(changedTemplate("growth_one", "growth = [0-9.]+", "growth = 1.0"));
  CHECK(growing.costs.growth == 1.0);
  CHECK_THROWS_WITH(readTemplate(changedTemplate("growth_under_one", "growth = [0-9.]+", "growth = 0.99")),
                    ContainsSubstring("costs.growth must be at least 1"));
}

TEST_CASE("missing, unknown and garbled costs are refused", "[template]") {
  CHECK_THROWS_WITH(readTemplate(changedTemplate("no_history", "history = [0-9.]+\n", "")),
                    ContainsSubstring("missing key costs.history"));
  CHECK_THROWS_WITH(readTemplate(changedTemplate("extra_key", "history = ", "metal3 = 9\nhistory = ")),
                    ContainsSubstring("unknown key costs.metal3"));
  CHECK_THROWS_WITH(readTemplate(changedTemplate("text_pressure", "pressure = [0-9.]+", "pressure = \"high\"")),
                    ContainsSubstring("costs.pressure must be a positive number"));
  CHECK_THROWS_WITH(readTemplate(changedTemplate("fraction_cost", "poly_stub = [0-9]+", "poly_stub = 6.5")),
                    ContainsSubstring("costs.poly_stub is not a whole number"));
  CHECK_THROWS_AS(readTemplate(changedTemplate("cut_off", "\\[costs\\][\\s\\S]*", "[costs]\nmetal1_across = ")),
                  TemplateError);
}

TEST_CASE("a cell cap that just holds the first placement and the routing stages is read", "[template]") {
  Template tmpl = readTemplate((kSource / "template/drape.toml").string());
  double least = tmpl.placeTime + tmpl.findTime + tmpl.routeTime;
  char exact[64], under[64];
  std::snprintf(exact, sizeof exact, "cell_deterministic_time = %.2f", least);
  std::snprintf(under, sizeof under, "cell_deterministic_time = %.2f", least - 0.01);
  CHECK(readTemplate(changedTemplate("cap_exact", "cell_deterministic_time = [0-9.]+", exact)).cellTime == least);
  CHECK_THROWS_WITH(readTemplate(changedTemplate("cap_under", "cell_deterministic_time = [0-9.]+", under)),
                    ContainsSubstring("over solver.cell_deterministic_time"));
}

TEST_CASE("stage limits and negotiation counts must be positive", "[template]") {
  CHECK(readTemplate(changedTemplate("stall_one", "stall_rounds = [0-9]+", "stall_rounds = 1")).stallRounds == 1);
  CHECK_THROWS_WITH(readTemplate(changedTemplate("stall_zero", "stall_rounds = [0-9]+", "stall_rounds = 0")),
                    ContainsSubstring("solver.stall_rounds must be positive"));
  CHECK_THROWS_WITH(
      readTemplate(changedTemplate("next_zero", "next_place_deterministic_time = [0-9.]+", "next_place_deterministic_time = 0")),
      ContainsSubstring("solver.next_place_deterministic_time must be a positive number"));
  CHECK_THROWS_WITH(readTemplate(changedTemplate("old_key", "route_deterministic_time", "deterministic_time")),
                    ContainsSubstring("unknown key solver.deterministic_time"));
}
