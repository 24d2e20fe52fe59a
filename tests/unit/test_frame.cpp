// Column compaction tests
#include <cstdio>
#include <cstdlib>
#include <string>

#include "cell.h"
#include "template/template.h"
#include "kit.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using namespace drape;

namespace {

const std::string kSource = DRAPE_SOURCE_DIR;

Finger finger(DeviceType type, const std::string &source, const std::string &gate, const std::string &drain, int slot,
              int64_t width = 300) {
  Finger result;
  result.type = type;
  result.source = source;
  result.gate = gate;
  result.drain = drain;
  result.width = width;
  result.length = 130;
  result.slot = slot;
  return result;
}

// Two series NMOS gated by A, their middle node N1 in one shared diffusion
struct Stack {
  Stack() : rules(Rules::fromKitRoot(kitRoot())), tmpl(readTemplate(kSource + "/template/drape.toml")),
            cell{rules, tmpl, netlist, {}, false, {}, {}, 0, {}, {}} {
    netlist.cell = "stack";
    netlist.ports = {"A", "Y", "VDD", "VSS"};
    cell.frame = makeFrame(cell);
    cell.fingers = {finger(DeviceType::Nmos, "Y", "A", "N1", 0), finger(DeviceType::Nmos, "N1", "A", "VSS", 1)};
  }
  std::vector<int64_t> gaps() {
    auto x = compactColumns(cell);
    std::vector<int64_t> result;
    for (size_t column = 1; column < x.size(); ++column)
      result.push_back(x[column] - x[column - 1]);
    std::printf("frame: column gaps");
    for (auto gap : result)
      std::printf(" %lld", (long long)gap);
    std::printf("\n");
    return result;
  }
  Rules rules;
  Template tmpl;
  Netlist netlist;
  CellContext cell;
};

} // namespace

TEST_CASE("a bare series diffusion brings its two gates to the poly space", "[frame]") {
  Stack stack;
  const Frame &frame = stack.cell.frame;
  auto gaps = stack.gaps();
  REQUIRE(gaps.size() == 4);
  CHECK(gaps[0] == frame.halfPitch);
  CHECK(gaps[1] == frame.bareHalfPitch);
  CHECK(gaps[2] == frame.bareHalfPitch);
  CHECK(gaps[3] == frame.halfPitch);

  // the two gates' poly edges are exactly Gat_b apart
  CHECK(2 * frame.bareHalfPitch - 130 == stack.rules.length("Gat_b"));
  CHECK(frame.bareHalfPitch < frame.halfPitch);
}

TEST_CASE("a row with no finger at the column lets the other row narrow it", "[frame]") {
  Stack stack;
  const Frame &frame = stack.cell.frame;

  // PMOS fingers end one slot before and start one slot after the NMOS stack's bare column
  stack.cell.fingers[0].slot = 1;
  stack.cell.fingers[1].slot = 2;
  stack.cell.fingers.push_back(finger(DeviceType::Pmos, "Y", "A", "VDD", 0, 800));
  stack.cell.fingers.push_back(finger(DeviceType::Pmos, "VDD", "A", "Y", 3, 800));
  auto gaps = stack.gaps();
  REQUIRE(gaps.size() == 8);
  CHECK(gaps[3] == frame.bareHalfPitch);
  CHECK(gaps[4] == frame.bareHalfPitch);

  // the two PMOS Activ runs still keep Act_b
  int64_t activHalf = upperHalf(stack.rules.length("Cnt_a"), stack.rules.grid()) + stack.rules.length("Cnt_c");
  int64_t apart = gaps[2] + gaps[3] + gaps[4] + gaps[5] - 2 * activHalf;
  std::printf("frame: PMOS Activ runs %lld nm apart\n", (long long)apart);
  CHECK(apart >= stack.rules.length("Act_b"));
}

TEST_CASE("a diffusion that needs a contact keeps the contacted pitch", "[frame]") {
  Stack stack;
  int64_t pitch = stack.cell.frame.halfPitch;

  SECTION("middle node is a port") {
    stack.netlist.ports.push_back("N1");
    for (auto gap : stack.gaps())
      CHECK(gap == pitch);
  }
  SECTION("the other row has a finger beside the column") {
    stack.cell.fingers.push_back(finger(DeviceType::Pmos, "Y", "A", "VDD", 1, 800));
    for (auto gap : stack.gaps())
      CHECK(gap == pitch);
  }
  SECTION("the two fingers differ in width, in either order") {
    stack.cell.fingers[0].width = 500;
    for (auto gap : stack.gaps())
      CHECK(gap == pitch);
    stack.cell.fingers[0].width = 300;
    stack.cell.fingers[1].width = 500;
    for (auto gap : stack.gaps())
      CHECK(gap == pitch);
  }
  SECTION("the middle node also reaches a third terminal") {
    stack.cell.fingers.push_back(finger(DeviceType::Nmos, "N1", "A", "VSS", 3));
    for (auto gap : stack.gaps())
      CHECK(gap == pitch);
  }
}
