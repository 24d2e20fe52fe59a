// Pin access tests
#include <cstdio>
#include <cstdlib>
#include <string>

#include "draw/access.h"
#include "kit.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using namespace drape;

namespace {

// A 3-site cell whose pin A spans the landings at 0.48 and 0.96 um on track 6
Drawn pinCell() {
  Drawn drawn;
  drawn.cell = "access";
  drawn.width = 1440;
  drawn.height = 5040;
  drawn.ports = {"A", "VDD", "VSS"};
  Rect bar{335, 2415, 1105, 2625};
  drawn.shapes.push_back({Lay::Metal1, bar, "A"});
  drawn.pins.push_back({"A", bar});
  drawn.shapes.push_back({Lay::Metal1, {0, -220, 1440, 220}, "VSS"});
  drawn.shapes.push_back({Lay::Metal1, {0, 4820, 1440, 5260}, "VDD"});
  return drawn;
}

// Another net's strip, its left edge at x nm
Shape strip(int64_t x) {
  return {Lay::Metal1, {x, 2000, x + 160, 3000}, "Y"};
}

// Left edge of a strip a given distance right of the second landing's Metal1 enclosure
int64_t beyondSecondLanding(const Rules &rules, int64_t distance) {
  return 960 + rules.length("V1_a") / 2 + rules.length("V1_c1") + distance;
}

std::vector<int64_t> landings(const Drawn &drawn, const Rules &rules) {
  auto found = pinAccess(drawn, rules, 480, 0);
  REQUIRE(found.size() == 1);
  std::printf("access: pin %s lands at", found.front().net.c_str());
  for (int64_t x : found.front().landings)
    std::printf(" %lld", (long long)x);
  std::printf("\n");
  return found.front().landings;
}

} // namespace

TEST_CASE("a pin whose landings keep M1_b from another net has two", "[access]") {
  Rules rules = Rules::fromKitRoot(kitRoot());
  std::printf("access: another net exactly M1_b from the second landing\n");
  Drawn drawn = pinCell();
  drawn.shapes.push_back(strip(beyondSecondLanding(rules, rules.length("M1_b"))));
  CHECK((landings(drawn, rules) == std::vector<int64_t>{480, 960}));
  CHECK_NOTHROW(requireAccess(drawn, rules, 480, 0));
}

TEST_CASE("a pin whose second landing is one grid step too close is refused", "[access]") {
  Rules rules = Rules::fromKitRoot(kitRoot());
  std::printf("access: another net one grid step inside M1_b of the second landing\n");
  Drawn drawn = pinCell();
  drawn.shapes.push_back(strip(beyondSecondLanding(rules, rules.length("M1_b") - rules.grid())));
  CHECK(landings(drawn, rules) == std::vector<int64_t>{480});
  CHECK_THROWS_AS(requireAccess(drawn, rules, 480, 0), DrawError);
}

TEST_CASE("the closest other net decides, in either order", "[access]") {
  Rules rules = Rules::fromKitRoot(kitRoot());
  Shape clear = strip(beyondSecondLanding(rules, rules.length("M1_b")));
  Shape close = strip(beyondSecondLanding(rules, rules.length("M1_b") - rules.grid()));
  close.net = "Z";

  for (bool closeFirst : {false, true}) {
    std::printf("access: clear and close strips, close one %s\n", closeFirst ? "first" : "second");
    Drawn drawn = pinCell();
    drawn.shapes.push_back(closeFirst ? close : clear);
    drawn.shapes.push_back(closeFirst ? clear : close);
    CHECK(landings(drawn, rules) == std::vector<int64_t>{480});
  }
}

TEST_CASE("a landing must lie on the pin's own metal", "[access]") {
  Rules rules = Rules::fromKitRoot(kitRoot());

  std::printf("access: a bar 5 nm short of the second landing's enclosure\n");
  Drawn drawn = pinCell();
  drawn.shapes[0].rect.x1 -= rules.grid();
  drawn.pins[0].rect.x1 -= rules.grid();
  CHECK(landings(drawn, rules) == std::vector<int64_t>{480});
}

TEST_CASE("missing or garbled pins fail", "[access]") {
  Rules rules = Rules::fromKitRoot(kitRoot());

  std::printf("access: a port with no pin\n");
  Drawn missing = pinCell();
  missing.ports.push_back("B");
  CHECK_THROWS_AS(requireAccess(missing, rules, 480, 0), DrawError);

  std::printf("access: a pin with an empty shape\n");
  Drawn empty = pinCell();
  empty.pins[0].rect = Rect{335, 2415, 335, 2625};
  CHECK_THROWS_AS(pinAccess(empty, rules, 480, 0), DrawError);

  std::printf("access: no Metal2 pitch\n");
  CHECK_THROWS_AS(pinAccess(pinCell(), rules, 0, 0), DrawError);
}
