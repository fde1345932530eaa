#include "writers/gds_writer.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "util/atomic_file.hpp"

namespace rulegrid {
namespace {

// Record types (record type << 8 | data type).
enum : std::uint16_t {
  kHeader = 0x0002,
  kBgnLib = 0x0102,
  kLibName = 0x0206,
  kUnits = 0x0305,
  kEndLib = 0x0400,
  kBgnStr = 0x0502,
  kStrName = 0x0606,
  kEndStr = 0x0700,
  kBoundary = 0x0800,
  kSref = 0x0A00,
  kText = 0x0C00,
  kLayer = 0x0D02,
  kDatatype = 0x0E02,
  kXy = 0x1003,
  kEndEl = 0x1100,
  kSname = 0x1206,
  kTextType = 0x1602,
  kPresentation = 0x1701,
  kString = 0x1906,
  kStrans = 0x1A01,
  kAngle = 0x1C05,
};

constexpr std::size_t kMaxRecordBytes = 0xFFFE;  // even, fits the 16-bit length field

class RecordWriter {
 public:
  void record(std::uint16_t type, const std::string& payload) {
    std::string body = payload;
    if (body.size() % 2 != 0) body.push_back('\0');
    if (body.size() + 4 > kMaxRecordBytes) throw std::invalid_argument("GDS record too long");
    put16(static_cast<std::uint16_t>(body.size() + 4));
    put16(type);
    out_ += body;
  }
  void empty(std::uint16_t type) { record(type, std::string()); }
  void int16s(std::uint16_t type, std::initializer_list<int> values) {
    std::string p;
    for (int v : values) append16(p, static_cast<std::uint16_t>(static_cast<std::int16_t>(v)));
    record(type, p);
  }
  void text(std::uint16_t type, const std::string& s) { record(type, s); }
  void real8s(std::uint16_t type, std::initializer_list<double> values) {
    std::string p;
    for (double v : values) {
      const std::uint64_t b = gds_real8(v);
      for (int shift = 56; shift >= 0; shift -= 8) p.push_back(static_cast<char>((b >> shift) & 0xFF));
    }
    record(type, p);
  }
  void xy(const std::vector<std::pair<Coord, Coord>>& points) {
    std::string p;
    for (const auto& [x, y] : points) {
      append32(p, checked32(x));
      append32(p, checked32(y));
    }
    record(kXy, p);
  }
  const std::string& bytes() const { return out_; }

 private:
  static std::int32_t checked32(Coord c) {
    if (c < std::numeric_limits<std::int32_t>::min() || c > std::numeric_limits<std::int32_t>::max())
      throw std::invalid_argument("GDS coordinate " + std::to_string(c) + " outside int32");
    return static_cast<std::int32_t>(c);
  }
  static void append16(std::string& s, std::uint16_t v) {
    s.push_back(static_cast<char>(v >> 8));
    s.push_back(static_cast<char>(v & 0xFF));
  }
  static void append32(std::string& s, std::int32_t v) {
    const auto u = static_cast<std::uint32_t>(v);
    for (int shift = 24; shift >= 0; shift -= 8) s.push_back(static_cast<char>((u >> shift) & 0xFF));
  }
  void put16(std::uint16_t v) { append16(out_, v); }
  std::string out_;
};

// Fixed modification/access time: 2000-01-01 00:00:00 (year as years since 1900, as most writers do).
constexpr int kYear = 100, kMonth = 1, kDay = 1;

void write_layer_datatype(RecordWriter& w, const LayerPurpose& lp, std::uint16_t datatype_record) {
  if (lp.layer < 0 || lp.layer > 32767 || lp.datatype < 0 || lp.datatype > 32767)
    throw std::invalid_argument("GDS layer/datatype out of range: " + std::to_string(lp.layer) + "/" +
                                std::to_string(lp.datatype));
  w.int16s(kLayer, {lp.layer});
  w.int16s(datatype_record, {lp.datatype});
}

}  // namespace

std::uint64_t gds_real8(double value) {
  if (!std::isfinite(value)) throw std::invalid_argument("GDS real8: not a finite number");
  if (value == 0.0) return 0;
  std::uint64_t sign = 0;
  if (value < 0) {
    sign = 1ull << 63;
    value = -value;
  }
  int k = 0;
  const double f = std::frexp(value, &k);  // value = f * 2^k, f in [0.5, 1)
  // value = m * 16^e with m in [1/16, 1): e = ceil(k / 4), m = f * 2^(k - 4e), k - 4e in {0,-1,-2,-3}.
  const int e = (k >= 0) ? (k + 3) / 4 : -((-k) / 4);
  const int shift = k - 4 * e;
  if (e + 64 < 0 || e + 64 > 127) throw std::invalid_argument("GDS real8: magnitude out of range");
  // f * 2^53 is an integer; the mantissa f * 2^(56 + shift) = (f * 2^53) * 2^(3 + shift), 3 + shift >= 0.
  const auto f53 = static_cast<std::uint64_t>(std::ldexp(f, 53));
  const std::uint64_t mantissa = f53 << (3 + shift);
  return sign | (static_cast<std::uint64_t>(e + 64) << 56) | mantissa;
}

double gds_real8_decode(std::uint64_t bits) {
  const bool negative = (bits >> 63) != 0;
  const int e = static_cast<int>((bits >> 56) & 0x7F) - 64;
  const std::uint64_t mantissa = bits & 0x00FFFFFFFFFFFFFFull;
  const double v = std::ldexp(static_cast<double>(mantissa), 4 * e - 56);
  return negative ? -v : v;
}

std::string gds_stream(const Library& library) {
  RecordWriter w;
  w.int16s(kHeader, {600});
  w.int16s(kBgnLib, {kYear, kMonth, kDay, 0, 0, 0, kYear, kMonth, kDay, 0, 0, 0});
  w.text(kLibName, library.name);
  w.real8s(kUnits, {library.user_units_per_dbu, library.metres_per_dbu});
  for (const Structure& s : library.structures) {
    if (s.name.empty()) throw std::invalid_argument("GDS structure without a name");
    w.int16s(kBgnStr, {kYear, kMonth, kDay, 0, 0, 0, kYear, kMonth, kDay, 0, 0, 0});
    w.text(kStrName, s.name);
    for (const Shape& shape : s.shapes) {
      const Box& b = shape.box;
      if (!(b.x0 < b.x1 && b.y0 < b.y1))
        throw std::invalid_argument("GDS structure " + s.name + ": empty box on layer " +
                                    std::to_string(shape.layer.layer) + "/" + std::to_string(shape.layer.datatype) + " (" +
                                    std::to_string(b.x0) + "," + std::to_string(b.y0) + " " + std::to_string(b.x1) + "," + std::to_string(b.y1) + ")");
      w.empty(kBoundary);
      write_layer_datatype(w, shape.layer, kDatatype);
      w.xy({{b.x0, b.y0}, {b.x1, b.y0}, {b.x1, b.y1}, {b.x0, b.y1}, {b.x0, b.y0}});
      w.empty(kEndEl);
    }
    for (const Label& label : s.labels) {
      w.empty(kText);
      write_layer_datatype(w, label.layer, kTextType);
      // Font 0, vertical and horizontal justification centre (bits 0b0101): as pin labels usually are.
      w.int16s(kPresentation, {0x0005});
      w.xy({{label.x, label.y}});
      w.text(kString, label.text);
      w.empty(kEndEl);
    }
    for (const StructureRef& ref : s.refs) {
      if (ref.structure.empty()) throw std::invalid_argument("GDS structure " + s.name + ": SREF without a name");
      if (ref.rotation_degrees % 90 != 0)
        throw std::invalid_argument("GDS structure " + s.name + ": rotation " +
                                    std::to_string(ref.rotation_degrees) + " is not a multiple of 90");
      const int rotation = ((ref.rotation_degrees % 360) + 360) % 360;
      w.empty(kSref);
      w.text(kSname, ref.structure);
      if (ref.mirror_x || rotation != 0) {
        w.int16s(kStrans, {ref.mirror_x ? static_cast<int>(static_cast<std::int16_t>(0x8000)) : 0});
        if (rotation != 0) w.real8s(kAngle, {static_cast<double>(rotation)});
      }
      w.xy({{ref.x, ref.y}});
      w.empty(kEndEl);
    }
    w.empty(kEndStr);
  }
  w.empty(kEndLib);
  return w.bytes();
}

void write_gds(const std::string& path, const Library& library) {
  write_file_atomically(path, gds_stream(library));
}

}  // namespace rulegrid
