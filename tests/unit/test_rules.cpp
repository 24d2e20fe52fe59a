// Rule reader tests
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include "rules/rules.h"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string kitRoot() {
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root && *root ? root : "/opt/pdk") + "/ihp-sg13g2";
}

std::string kitDeck(const std::string &file) {
  return kitRoot() + "/libs.tech/klayout/tech/drc/rule_decks/" + file;
}

std::string ruleCase(const std::string &file) {
  return std::string(DRAPE_SOURCE_DIR) + "/tests/cases/rules/" + file;
}

// Read a deck file and expect the reader to refuse it
std::string refusal(const std::string &json, const std::string &layers) {
  try {
    drape::Rules::fromFiles(json, layers);
  } catch (const drape::RuleError &error) {
    std::printf("rules:   refused with: %s\n", error.what());
    return error.what();
  }
  FAIL("the reader accepted " << json << " with " << layers);
  return "";
}

} // namespace

TEST_CASE("the kit's own deck is read", "[rules]") {
  std::printf("rules: reading the kit's own deck under %s\n", kitRoot().c_str());
  drape::Rules rules = drape::Rules::fromKitRoot(kitRoot());

  // read the deck again without drape
  std::ifstream in(kitDeck("sg13g2_tech_default.json"));
  REQUIRE(in);
  auto deck = nlohmann::json::parse(in)["drc_rules"];

  CHECK(rules.grid() == 5);
  CHECK(rules.length("M1_a") == std::llround(deck["M1_a"].get<double>() * 1000));
  CHECK(rules.length("Gat_a") == std::llround(deck["Gat_a"].get<double>() * 1000));
  CHECK(rules.area("M1_d") == std::llround(deck["M1_d"].get<double>() * 1e6));
  CHECK(rules.count("Cnt_b1_nr") == deck["Cnt_b1_nr"].get<int>());
  CHECK(rules.layer("metal1_drw").layer == 8);
  CHECK(rules.layer("metal1_pin").datatype == 2);
  CHECK(rules.values().size() == drape::kNeededRules.size());
}

TEST_CASE("a kit root without the SG13G2 deck is refused", "[rules]") {
  std::printf("rules: kit root nokit\n");
  CHECK_THROWS_AS(drape::Rules::fromKitRoot("nokit"), drape::RuleError);
  CHECK_THROWS_WITH(drape::Rules::fromKitRoot("nokit"), ContainsSubstring("no SG13G2 rule deck"));
}

TEST_CASE("a length on the grid next to an off-grid one is read", "[rules]") {
  std::printf("rules: M1_b = 0.185 um\n");
  drape::Rules rules = drape::Rules::fromFiles(ruleCase("on_grid.json"), kitDeck("layers_def.drc"));
  CHECK(rules.length("M1_b") == 185);
}

TEST_CASE("garbled decks are refused with the problem named", "[rules]") {
  std::string layers = kitDeck("layers_def.drc");

  SECTION("length off the grid") {
    std::printf("rules: M1_b = 0.181 um\n");
    auto message = refusal(ruleCase("off_grid.json"), layers);
    CHECK_THAT(message, ContainsSubstring("M1_b") && ContainsSubstring("off the 5 nm grid"));
  }
  SECTION("needed rule with no value") {
    std::printf("rules: V1_a = \"No value\"\n");
    auto message = refusal(ruleCase("no_value.json"), layers);
    CHECK_THAT(message, ContainsSubstring("V1_a is not a number") && ContainsSubstring("No value"));
  }
  SECTION("needed rule missing") {
    std::printf("rules: Gat_a left out\n");
    auto message = refusal(ruleCase("missing_rule.json"), layers);
    CHECK_THAT(message, ContainsSubstring("needed rule Gat_a is missing"));
  }
  SECTION("file that is not JSON") {
    std::printf("rules: deck cut off halfway\n");
    auto message = refusal(ruleCase("not_json.json"), layers);
    CHECK_THAT(message, ContainsSubstring("not_json.json is not JSON"));
  }
}

TEST_CASE("layer definitions lacking a drawn layer are refused", "[rules]") {
  std::string json = ruleCase("on_grid.json");

  std::printf("rules: layer file with every drawn layer\n");
  drape::Rules rules = drape::Rules::fromFiles(json, ruleCase("layers_complete.drc"));
  CHECK(rules.layer("via1_drw").layer == 19);

  std::printf("rules: layer file without via1_drw\n");
  auto message = refusal(json, ruleCase("layers_missing_via1.drc"));
  CHECK_THAT(message, ContainsSubstring("drawn layer via1_drw is not defined"));
}
