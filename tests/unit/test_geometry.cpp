// Union check tests
#include <cstdio>
#include <stdexcept>
#include <vector>

#include "geometry.h"

// OR-Tools brings absl's CHECK, which would abort instead of reporting
#undef CHECK
#include <catch2/catch_test_macros.hpp>

using drape::Rect;
using drape::unionArea;
using drape::unionIsClean;

namespace {

// Metal1 and GatPoly values of the kit, in nanometres
constexpr int64_t kSpace = 180, kWidth = 160, kGateWidth = 130;

bool clean(std::vector<Rect> rects, int64_t space, int64_t width) {
  bool forward = unionIsClean(rects, space, width);
  std::vector<Rect> backward(rects.rbegin(), rects.rend());
  bool reversed = unionIsClean(backward, space, width);
  std::printf("geometry: %zu rectangles, space %lld, width %lld: %s\n", rects.size(), (long long)space,
              (long long)width, forward ? "clean" : "not clean");
  CHECK(forward == reversed);
  return forward;
}

} // namespace

// The poly contact pad and gate end that the kit's deck reported as Gat.a with Cnt_a at 0.145 um
TEST_CASE("a pad that meets a gate end along 55 nm is a neck under the gate width", "[geometry]") {
  Rect pad{1120, 700, 1405, 985}, gate{1350, 985, 1480, 1645};
  CHECK_FALSE(clean({pad, gate}, kSpace, kGateWidth));
}

TEST_CASE("a joint of exactly the width is clean and one grid step less is not", "[geometry]") {
  Rect gate{1350, 985, 1480, 1645};
  CHECK(clean({{1050, 700, 1480, 985}, gate}, kSpace, kGateWidth));
  CHECK(clean({{1000, 700, 1350 + kGateWidth, 985}, gate}, kSpace, kGateWidth));
  CHECK_FALSE(clean({{1000, 700, 1350 + kGateWidth - 5, 985}, gate}, kSpace, kGateWidth));
}

TEST_CASE("a straight gap of exactly the space is clean and one step less is not", "[geometry]") {
  CHECK(clean({{0, 0, 160, 500}, {160 + kSpace, 0, 500 + kSpace, 500}}, kSpace, kWidth));
  CHECK_FALSE(clean({{0, 0, 160, 500}, {160 + kSpace - 5, 0, 500 + kSpace, 500}}, kSpace, kWidth));
}

TEST_CASE("corners closer than the space along the diagonal are not clean", "[geometry]") {
  // 130 nm both ways is 184 nm apart, 125 nm both ways is 177 nm
  CHECK(clean({{0, 0, 160, 160}, {290, 290, 450, 450}}, kSpace, kWidth));
  CHECK_FALSE(clean({{0, 0, 160, 160}, {285, 285, 445, 445}}, kSpace, kWidth));
}

TEST_CASE("a notch of one shape keeps the space like a gap between two", "[geometry]") {
  std::vector<Rect> notch{{0, 0, 600, 160}, {0, 0, 160, 500}, {160 + kSpace, 0, 600, 500}};
  CHECK(clean(notch, kSpace, kWidth));
  notch[2].x0 -= 5;
  CHECK_FALSE(clean(notch, kSpace, kWidth));
}

TEST_CASE("two shapes that meet only at a corner are not clean", "[geometry]") {
  CHECK_FALSE(clean({{0, 0, 200, 200}, {200, 200, 400, 400}}, kSpace, kWidth));
}

TEST_CASE("wires that overlap along their width, and a T joint, are clean", "[geometry]") {
  CHECK(clean({{0, 0, 415, 160}, {255, 0, 670, 160}}, kSpace, kWidth));
  CHECK(clean({{0, 500, 1000, 660}, {420, 0, 580, 1200}}, kSpace, kWidth));
}

TEST_CASE("union areas count overlaps once", "[geometry]") {
  CHECK(unionArea({{0, 0, 160, 160}, {80, 0, 240, 160}}) == 240 * 160);
  CHECK(unionArea({}) == 0);
}

TEST_CASE("a rectangle without area is refused", "[geometry]") {
  CHECK_THROWS_AS(unionIsClean({{0, 0, 160, 160}, {300, 0, 200, 160}}, kSpace, kWidth), std::invalid_argument);
  CHECK_THROWS_AS(unionArea({{0, 0, 0, 160}}), std::invalid_argument);
}
