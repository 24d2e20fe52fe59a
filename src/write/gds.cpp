// GDSII stream writer
#include "write/write.h"

#include <cmath>
#include <cstring>

namespace drape {

namespace {

class Stream {
public:
  void record(int type, int dataType, const std::string &payload) {
    size_t length = 4 + payload.size();
    bytes_ += char((length >> 8) & 0xff);
    bytes_ += char(length & 0xff);
    bytes_ += char(type);
    bytes_ += char(dataType);
    bytes_ += payload;
  }
  void shorts(int type, std::initializer_list<int> values) {
    std::string payload;
    for (int value : values) {
      payload += char((value >> 8) & 0xff);
      payload += char(value & 0xff);
    }
    record(type, 0x02, payload);
  }
  void empty(int type) { record(type, 0x00, ""); }
  void text(int type, std::string value) {
    if (value.size() % 2)
      value += '\0';
    record(type, 0x06, value);
  }
  void points(const std::vector<std::pair<int64_t, int64_t>> &xy) {
    std::string payload;
    for (const auto &[x, y] : xy)
      for (int64_t value : {x, y}) {
        uint32_t word = uint32_t(int32_t(value));
        for (int shift = 24; shift >= 0; shift -= 8)
          payload += char((word >> shift) & 0xff);
      }
    record(0x10, 0x03, payload);
  }
  void reals(int type, std::initializer_list<double> values) {
    std::string payload;
    for (double value : values)
      payload += real8(value);
    record(type, 0x05, payload);
  }
  const std::string &bytes() const { return bytes_; }

private:
  // excess-64 base-16 eight-byte real
  static std::string real8(double value) {
    std::string out(8, '\0');
    if (value == 0)
      return out;
    bool negative = value < 0;
    value = std::fabs(value);
    int exponent = 64;
    while (value >= 1.0) {
      value /= 16.0;
      ++exponent;
    }
    while (value < 1.0 / 16.0) {
      value *= 16.0;
      --exponent;
    }
    uint64_t mantissa = uint64_t(std::llround(value * std::pow(2.0, 56)));
    out[0] = char((negative ? 0x80 : 0) | exponent);
    for (int i = 1; i < 8; ++i)
      out[i] = char((mantissa >> (8 * (7 - i))) & 0xff);
    return out;
  }
  std::string bytes_;
};

} // namespace

std::string gdsBytes(const Drawn &drawn, const Rules &rules) {
  auto layerOf = [&](Lay lay) {
    switch (lay) {
    case Lay::Activ: return rules.layer("activ_drw");
    case Lay::Poly: return rules.layer("gatpoly_drw");
    case Lay::Cont: return rules.layer("cont_drw");
    case Lay::Metal1: return rules.layer("metal1_drw");
    case Lay::Via1: return rules.layer("via1_drw");
    case Lay::Metal2: return rules.layer("metal2_drw");
    case Lay::PSD: return rules.layer("psd_drw");
    case Lay::NWell: return rules.layer("nwell_drw");
    case Lay::Metal1Pin: return rules.layer("metal1_pin");
    case Lay::Boundary: {
      Layer boundary = rules.layer("prboundary_drw");
      boundary.datatype = 4;  // the kit's cells carry their outline on 189/4
      return boundary;
    }
    }
    return Layer{};
  };

  // fixed time stamps keep two runs byte-equal
  Stream stream;
  stream.shorts(0x00, {600});
  stream.shorts(0x01, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
  stream.text(0x02, "drape");
  stream.reals(0x03, {0.001, 1e-9});
  stream.shorts(0x05, {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0});
  stream.text(0x06, drawn.cell);
  for (const auto &shape : drawn.shapes) {
    Layer layer = layerOf(shape.lay);
    const Rect &r = shape.rect;
    stream.empty(0x08);
    stream.shorts(0x0d, {layer.layer});
    stream.shorts(0x0e, {layer.datatype});
    stream.points({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}});
    stream.empty(0x11);
  }
  Layer text = rules.layer("metal1_text");
  for (const auto &label : drawn.labels) {
    stream.empty(0x0c);
    stream.shorts(0x0d, {text.layer});
    stream.shorts(0x16, {text.datatype});
    stream.points({{label.x, label.y}});
    stream.text(0x19, label.text);
    stream.empty(0x11);
  }
  stream.empty(0x07);
  stream.empty(0x04);
  return stream.bytes();
}

} // namespace drape
