// Kit rule reader
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace drape {

struct RuleError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class RuleKind { Length, Area, Count };

struct RuleSpec {
  const char *name;
  RuleKind kind;
};

// Every rule value drape uses, by the deck's own name. Lengths are integer
// nanometres, areas square nanometres, counts plain numbers.
extern const std::vector<RuleSpec> kNeededRules;

struct Layer {
  int layer = 0;
  int datatype = 0;
};

class Rules {
public:
  static Rules fromKitRoot(const std::string &kitRoot);
  static Rules fromFiles(const std::string &jsonPath, const std::string &layersPath);

  int64_t length(const std::string &name) const;
  int64_t area(const std::string &name) const;
  int64_t count(const std::string &name) const;
  Layer layer(const std::string &name) const;
  int64_t grid() const { return grid_; }

  // Every value read, for the report
  const std::map<std::string, int64_t> &values() const { return values_; }


private:
  int64_t get(const std::string &name, RuleKind kind) const;
  std::map<std::string, int64_t> values_;
  std::map<std::string, RuleKind> kinds_;
  std::map<std::string, Layer> layers_;
  int64_t grid_ = 0;
};

// Layers drape draws, by their names in the deck's layer definitions
extern const std::vector<const char *> kNeededLayers;

} // namespace drape
