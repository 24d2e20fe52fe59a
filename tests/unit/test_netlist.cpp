// Netlist reader tests
#include <cstdio>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "netlist/netlist.h"

using Catch::Matchers::ContainsSubstring;

namespace {

std::string netlistCase(const std::string &file) {
  return std::string(DRAPE_SOURCE_DIR) + "/tests/cases/netlist/" + file;
}

// Read a netlist and expect the reader to refuse it
std::string refusal(const std::string &file) {
  try {
    drape::readNetlist(netlistCase(file), "inv");
  } catch (const drape::NetlistError &error) {
    std::printf("netlist:   refused with: %s\n", error.what());
    return error.what();
  }
  FAIL("the reader accepted " << file);
  return "";
}

} // namespace

TEST_CASE("an inverter is read", "[netlist]") {
  std::printf("netlist: reading inv.spice\n");
  drape::Netlist netlist = drape::readNetlist(netlistCase("inv.spice"), "inv");

  CHECK(netlist.cell == "inv");
  CHECK(netlist.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
  REQUIRE(netlist.devices.size() == 2);

  const auto &nmos = netlist.devices[0];
  CHECK(nmos.name == "XN");
  CHECK(nmos.type == drape::DeviceType::Nmos);
  CHECK(nmos.drain == "Y");
  CHECK(nmos.gate == "A");
  CHECK(nmos.source == "VSS");
  CHECK(nmos.width == 740);
  CHECK(nmos.length == 130);
  CHECK(nmos.fingers == 1);
  CHECK(nmos.line == 3);

  const auto &pmos = netlist.devices[1];
  CHECK(pmos.type == drape::DeviceType::Pmos);
  CHECK(pmos.bulk == "VDD");
  CHECK(pmos.width == 960);
  CHECK(pmos.line == 4);
}

TEST_CASE("faulty netlists are refused at their line", "[netlist]") {
  SECTION("unknown device model") {
    std::printf("netlist: sg13_hv_nmos on line 3\n");
    CHECK_THAT(refusal("unknown_model.spice"),
               ContainsSubstring("unknown_model.spice:3:") && ContainsSubstring("unknown device sg13_hv_nmos"));
  }
  SECTION("missing width") {
    std::printf("netlist: no w= on line 4\n");
    CHECK_THAT(refusal("no_width.spice"),
               ContainsSubstring("no_width.spice:4:") && ContainsSubstring("instance XP has no w"));
  }
  SECTION("multiplier on an instance") {
    std::printf("netlist: m=2 on line 3\n");
    CHECK_THAT(refusal("multiplier.spice"),
               ContainsSubstring("multiplier.spice:3:") && ContainsSubstring("m= on instance XN"));
  }
  SECTION("line of text") {
    std::printf("netlist: stray text on line 5\n");
    CHECK_THAT(refusal("garbage.spice"),
               ContainsSubstring("garbage.spice:5:") && ContainsSubstring("unparsed line: this line is not SPICE"));
  }
}

TEST_CASE("finger count is checked at one", "[netlist]") {
  std::printf("netlist: ng=1 is read\n");
  auto netlist = drape::readNetlist(netlistCase("fingers_one.spice"), "inv");
  REQUIRE(netlist.devices.size() == 2);
  CHECK(netlist.devices[0].fingers == 1);

  std::printf("netlist: ng=0 is refused\n");
  CHECK_THAT(refusal("fingers_zero.spice"),
             ContainsSubstring("fingers_zero.spice:3:") && ContainsSubstring("unreadable ng=0"));
}

TEST_CASE("lengths are read to the nanometre", "[netlist]") {
  std::printf("netlist: SPICE lengths to nm\n");
  bool ok = false;
  CHECK(drape::spiceLengthToNm("0.74u", ok) == 740);
  CHECK(ok);
  CHECK(drape::spiceLengthToNm("130n", ok) == 130);
  CHECK(ok);
  drape::spiceLengthToNm("0.7405u", ok);
  CHECK_FALSE(ok);
  drape::spiceLengthToNm("0.74x", ok);
  CHECK_FALSE(ok);
}

TEST_CASE("a cell is read from a file of several cells", "[netlist]") {
  std::printf("netlist: inv after buf in two_cells.spice\n");
  auto netlist = drape::readNetlist(netlistCase("two_cells.spice"), "inv");
  CHECK(netlist.devices.size() == 2);
}
