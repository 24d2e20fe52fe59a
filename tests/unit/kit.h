// PDK root for the tests
#pragma once

#include <cstdlib>
#include <string>

inline std::string kitRoot() {
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root && *root ? root : "/opt/pdk") + "/ihp-sg13g2";
}
