// drape end-to-end tests
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <set>
#include <string>

#include <nlohmann/json.hpp>

#include "draw/draw.h"
#include "template/template.h"
#include "kit.h"
#include "phased.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

namespace {

const fs::path kSource = DRAPE_SOURCE_DIR;

// Run directory in the build tree, one per test case
fs::path runDirectory(const std::string &name) {
  return fs::path(DRAPE_BINARY).parent_path().parent_path() / "unit_runs" / name;
}

// Empty run directory in the build tree, one per test case
fs::path freshDirectory(const std::string &name) {
  fs::path directory = runDirectory(name);
  fs::remove_all(directory);
  fs::create_directories(directory);
  return directory;
}

std::string readBytes(const fs::path &path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

struct Run {
  int status = -1;
  std::string log;
};

std::string drapeCommand(const fs::path &directory, const std::string &label, const std::string &kit,
                         const fs::path &netlist, const std::string &cell, const std::string &extra) {
  return "cd '" + directory.string() + "' && PDK=ihp-sg13g2 '" + DRAPE_BINARY + "' --rules '" + kit +
         "' --template '" + (kSource / "template/drape.toml").string() + "' --netlist '" + netlist.string() +
         "' --cell " + cell + " --gds " + label + ".gds --lef " + label + ".lef " + extra + " > " + label +
         ".log 2>&1";
}

Run finished(const fs::path &directory, const std::string &label, int status) {
  Run run;
  run.status = status;
  run.log = readBytes(directory / (label + ".log"));
  std::printf("draw:   %s exit %d\n%s", label.c_str(), run.status, run.log.c_str());
  return run;
}

// Run drape in a directory, naming its outputs and log after the label
Run drapeRun(const fs::path &directory, const std::string &label, const std::string &kit, const fs::path &netlist,
          const std::string &cell, const std::string &extra = "") {
  REQUIRE(fs::exists(DRAPE_BINARY));
  std::string command = drapeCommand(directory, label, kit, netlist, cell, extra);
  std::printf("draw:   %s\n", command.c_str());
  int status = std::system(command.c_str());
  return finished(directory, label, WIFEXITED(status) ? WEXITSTATUS(status) : -1);
}

// Draw a cell twice at once and compare the outputs byte for byte
void drawTwice(const std::string &name, const fs::path &netlist, const std::string &cell) {
  REQUIRE(fs::exists(DRAPE_BINARY));
  fs::path directory = freshDirectory(name);
  std::string both;
  for (const char *label : {"first", "second"})
    both += "(" + drapeCommand(directory, label, kitRoot(), netlist, cell, std::string("--report ") + label + ".json") +
            "; echo $? > '" +
            (directory / label).string() + ".status') & ";
  both += "wait";
  std::printf("draw: %s, two runs side by side\n", cell.c_str());
  std::system(both.c_str());
  for (const char *label : {"first", "second"}) {
    std::string status = readBytes(directory / (std::string(label) + ".status"));
    Run run = finished(directory, label, status.empty() ? -1 : std::atoi(status.c_str()));
    INFO(run.log);
    REQUIRE(run.status == 0);
  }

  for (const char *extension : {".gds", ".lef"}) {
    std::printf("draw: comparing the %s files\n", extension);
    std::string first = readBytes(directory / (std::string("first") + extension));
    std::string second = readBytes(directory / (std::string("second") + extension));
    CHECK(!first.empty());
    CHECK(first == second);
  }
}

// Rules that a report names as binding
std::set<std::string> bindingRules(const fs::path &report) {
  std::ifstream in(report);
  REQUIRE(in);
  auto json = nlohmann::json::parse(in);
  std::set<std::string> rules;
  for (const auto &binding : json.at("binding_rules"))
    rules.insert(binding.at("rule").get<std::string>());
  return rules;
}

} // namespace

TEST_CASE("drape_inv_1 is drawn the same twice", "[draw]") {
  drawTwice("inv_twice", kSource / "cells/drape_inv_1.spice", "drape_inv_1");

  // its only gate contact is on track 6, so Cnt_e does not bind
  std::printf("draw: binding rules of drape_inv_1\n");
  auto rules = bindingRules(runDirectory("inv_twice") / "first.json");
  CHECK(rules.count("Gat_c") == 1);
  CHECK(rules.count("Cnt_c") == 1);
  CHECK(rules.count("Cnt_e") == 0);
}

TEST_CASE("the LPAL inverter with the PMOS mode switch is drawn without Metal2", "[draw]") {
  fs::path directory = freshDirectory("lpal_pmos_head");
  std::printf("draw: LPAL inverter with the paper's PMOS mode switch, kept as a drawn case\n");
  Run run = drapeRun(directory, "pmos_head", kitRoot(), kSource / "tests/cases/netlist/lpal_inv_pmos_head.spice",
                     "lpal_inv_pmos_head_vpc", "--report pmos_head.json");
  REQUIRE(run.status == 0);
  std::ifstream in(directory / "pmos_head.json");
  REQUIRE(in);
  auto report = nlohmann::json::parse(in);
  std::printf("draw: %d sites, %d Metal2 shapes\n", report.at("sites").get<int>(),
              report.at("metal2_shapes").get<int>());
  CHECK(report.at("metal2_shapes").get<int>() == 0);
  CHECK(report.at("result").get<std::string>() == "drawn");
}

// A diffusion contact on the NMOS gate-contact track, its Activ a given distance below it
std::set<std::string> rowBindings(int64_t below) {
  using namespace drape;
  Rules rules = Rules::fromKitRoot(kitRoot());
  Template tmpl = readTemplate((kSource / "template/drape.toml").string());
  Netlist netlist;
  netlist.cell = "row_contact";
  netlist.ports = {"VDD", "VSS"};
  CellContext cell{rules, tmpl, netlist, {}, false, {}, {}, 0, {}, {}};
  cell.frame = makeFrame(cell);

  int64_t half = rules.length("Cnt_a") / 2;
  int64_t y = tmpl.trackY(tmpl.nmosBelowTrack);
  Routed routed;
  routed.sites = 3;
  routed.width = 3 * tmpl.siteWidth;
  routed.shapes.push_back({Lay::Cont, {720 - half, y - half, 720 + half, y + half}, "A"});
  routed.shapes.push_back({Lay::Activ, {400, y - half - below - 500, 1040, y - half - below}, ""});
  drawCell(cell, routed);
  std::set<std::string> found;
  for (const auto &binding : cell.bindings)
    found.insert(binding.rule);
  return found;
}

TEST_CASE("Cnt_e binds only where a row contact sits exactly Cnt_e from the Activ", "[draw]") {
  drape::Rules rules = drape::Rules::fromKitRoot(kitRoot());
  std::printf("draw: contact Cnt_e above the Activ\n");
  CHECK(rowBindings(rules.length("Cnt_e")).count("Cnt_e") == 1);
  std::printf("draw: contact one grid step further away\n");
  CHECK(rowBindings(rules.length("Cnt_e") + rules.grid()).count("Cnt_e") == 0);
}

TEST_CASE("a starved solver stage leaves its log and a report that names the failing stage", "[draw]") {
  fs::path directory = freshDirectory("starved");

  // leave stale outputs from an earlier run
  for (const char *name : {"starved.gds", "starved.lef", "starved.json"})
    std::ofstream(directory / name) << "stale\n";

  // the inverter's models are decided in presolve, so a starved run needs the PAL inverter
  std::printf("draw: drape_pal_inv_vpcb with 0.0001 s of solver time\n");
  fs::path netlist = phasedNetlist(directory, "drape_pal_inv", "VPCB");
  Run run = drapeRun(directory, "starved", kitRoot(), netlist, "drape_pal_inv_vpcb",
                     "--report starved.json --deterministic-time 0.0001");
  CHECK(run.status == 1);
  CHECK_THAT(run.log, ContainsSubstring("failed in stage"));

  std::printf("draw: checking that only the log and the report are left\n");
  for (const auto &entry : fs::directory_iterator(directory)) {
    INFO(entry.path().filename().string());
    CHECK((entry.path().filename() == "starved.log" || entry.path().filename() == "starved.json" ||
           entry.path().filename() == "drape_pal_inv_vpcb.spice"));
  }
  std::ifstream in(directory / "starved.json");
  REQUIRE(in);
  auto report = nlohmann::json::parse(in);
  std::printf("draw: report %s\n", report.at("failure").dump().c_str());
  CHECK(report.at("result") == "failed");
  CHECK(report.at("failure").at("stage") == "place");
  CHECK(report.at("failure").at("solver_stage") == "place");
  CHECK(report.at("failure").at("status") == "UNKNOWN");
  CHECK(!report.at("stages").empty());
}

TEST_CASE("a kit root without the deck leaves no layout and a report of the rule stage", "[draw]") {
  fs::path directory = freshDirectory("nokit");

  std::printf("draw: drape_inv_1 with kit root nokit\n");
  Run run = drapeRun(directory, "nokit", "nokit", kSource / "cells/drape_inv_1.spice", "drape_inv_1",
                     "--report nokit.json");
  CHECK(run.status == 1);
  CHECK_THAT(run.log, ContainsSubstring("no SG13G2 rule deck"));
  CHECK_FALSE(fs::exists(directory / "nokit.gds"));
  CHECK_FALSE(fs::exists(directory / "nokit.lef"));
  std::ifstream in(directory / "nokit.json");
  REQUIRE(in);
  auto report = nlohmann::json::parse(in);
  CHECK(report.at("failure").at("stage") == "rules");
  CHECK_THAT(report.at("failure").at("message").get<std::string>(), ContainsSubstring("no SG13G2 rule deck"));
}

TEST_CASE("a length of an odd number of grid steps keeps its size on the grid", "[draw]") {
  using drape::centred;
  std::printf("draw: 0.145 um and 0.16 um squares about a grid point\n");
  drape::Rect odd = centred(1000, 2000, 145, 145, 5);
  CHECK(odd == drape::Rect{930, 1930, 1075, 2075});
  drape::Rect even = centred(1000, 2000, 160, 160, 5);
  CHECK(even == drape::Rect{920, 1920, 1080, 2080});
  CHECK(drape::lowerHalf(145, 5) + drape::upperHalf(145, 5) == 145);
}

// Kit root whose rule values differ from the PDK's in one rule, the deck's other files linked
fs::path loweredKit(const fs::path &directory, const std::string &rule, double value) {
  fs::path decks = "libs.tech/klayout/tech/drc/rule_decks";
  fs::path source = fs::path(kitRoot()) / decks;
  fs::path target = directory / "kit" / decks;
  fs::create_directories(target);
  for (const auto &entry : fs::directory_iterator(source))
    if (entry.path().filename() != "sg13g2_tech_default.json")
      fs::create_symlink(entry.path(), target / entry.path().filename());
  std::ifstream in(source / "sg13g2_tech_default.json");
  REQUIRE(in);
  auto json = nlohmann::json::parse(in);
  REQUIRE(json.at("drc_rules").contains(rule));
  json["drc_rules"][rule] = value;
  std::ofstream(target / "sg13g2_tech_default.json") << json.dump(1) << "\n";
  return directory / "kit";
}

// Draw a cell with one rule lowered and run the kit's deck with that value; a lone cell has no
// substrate tie, so only the latch-up rules may report
void loweredRuleIsClean(const std::string &label, const fs::path &netlist, const std::string &cell,
                        const std::string &rule, double value) {
  fs::path directory = freshDirectory(label);
  fs::path kit = loweredKit(directory, rule, value);

  // take the drape options of the schematic's "* drape:" line, as the build does
  std::string options, line;
  std::ifstream schematic(netlist);
  while (std::getline(schematic, line))
    if (line.rfind("* drape: ", 0) == 0)
      options = line.substr(9);

  std::printf("draw: %s with %s %.3f um\n", cell.c_str(), rule.c_str(), value);
  Run run = drapeRun(directory, "cell", kit.string(), netlist, cell, options);
  REQUIRE(run.status == 0);

  // the deck reads its values from the lowered file, given as both of its rule files
  fs::path json = kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
  fs::path deck = fs::path(kitRoot()) / "libs.tech/klayout/tech/drc/ihp-sg13g2.drc";
  std::string command = "cd '" + directory.string() + "' && klayout -b -r '" + deck.string() +
                        "' -rd input=cell.gds -rd topcell=" + cell + " -rd report=cell.lyrdb -rd drc_json='" +
                        json.string() + "' -rd drc_json_default='" + json.string() +
                        "' -rd no_density=true > drc.log 2>&1";
  std::printf("draw:   %s\n", command.c_str());
  int status = std::system(command.c_str());
  REQUIRE(WIFEXITED(status));
  REQUIRE(WEXITSTATUS(status) == 0);
  std::string log = readBytes(directory / "drc.log");
  REQUIRE_THAT(log, ContainsSubstring("Loaded default DRC rules values from " + json.string()));

  std::string report = readBytes(directory / "cell.lyrdb");
  REQUIRE_THAT(report, ContainsSubstring("<report-database>"));
  std::set<std::string> violated;
  for (size_t at = report.find("<item>"); at != std::string::npos; at = report.find("<item>", at + 1)) {
    size_t open = report.find("<category>", at), close = report.find("</category>", at);
    REQUIRE(open != std::string::npos);
    REQUIRE(close != std::string::npos);
    violated.insert(report.substr(open + 10, close - open - 10));
  }
  for (const auto &rule : violated) {
    std::printf("draw: deck reports %s\n", rule.c_str());
    CHECK((rule == "'LU.a'" || rule == "'LU.b'"));
  }
}

TEST_CASE("drape_inv_1 with Cnt_a lowered to 0.145 um passes the kit's deck at that value", "[draw]") {
  loweredRuleIsClean("cnt_a_145", kSource / "cells/drape_inv_1.spice", "drape_inv_1", "Cnt_a", 0.145);
}

// The landed drape drew this cell with a poly contact pad that met a gate end along 55 nm, which the
// deck reports as Gat.a
TEST_CASE("drape_lpal_inv_vpc with Cnt_a lowered to 0.145 um passes the kit's deck at that value", "[draw]") {
  fs::path directory = freshDirectory("cnt_a_145_lpal_netlist");
  loweredRuleIsClean("cnt_a_145_lpal", phasedNetlist(directory, "drape_lpal_inv", "VPC"), "drape_lpal_inv_vpc", "Cnt_a",
                     0.145);
}

// A random draw of lowered rules broke the AND2 at these two values, one rule each
TEST_CASE("drape_lpal_and2_vpc with M1_c1 lowered to 0.045 um passes the kit's deck at that value", "[draw]") {
  fs::path directory = freshDirectory("m1_c1_045_and2_netlist");
  loweredRuleIsClean("m1_c1_045_and2", phasedNetlist(directory, "drape_lpal_and2", "VPC"), "drape_lpal_and2_vpc",
                     "M1_c1", 0.045);
}

TEST_CASE("drape_lpal_and2_vpc with Cnt_f lowered to 0.10 um passes the kit's deck at that value", "[draw]") {
  fs::path directory = freshDirectory("cnt_f_010_and2_netlist");
  loweredRuleIsClean("cnt_f_010_and2", phasedNetlist(directory, "drape_lpal_and2", "VPC"), "drape_lpal_and2_vpc",
                     "Cnt_f", 0.10);
}

// The smallest sequential netlist of the reach set, which the library does not hold
TEST_CASE("the transmission-gate latch of the reach set is drawn within the cell cap", "[draw]") {
  fs::path directory = freshDirectory("reach_tg_latch");
  std::printf("draw: reach_tg_latch\n");
  Run run = drapeRun(directory, "latch", kitRoot(), kSource / "tests/cases/reach/reach_tg_latch.spice", "reach_tg_latch",
                     "--report latch.json");
  INFO(run.log);
  REQUIRE(run.status == 0);
  auto report = nlohmann::json::parse(readBytes(directory / "latch.json"));
  std::printf("draw: %d sites, %d Metal2 strips, %.1f units\n", report.at("sites").get<int>(),
              report.at("metal2_strips").get<int>(), report.at("units").get<double>());
  CHECK(report.at("result") == "drawn");
  CHECK(report.at("units").get<double>() <= 30.0);
}
