// GDS writer: real8 encoding, record layout, determinism, and a round trip through KLayout's reader.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "unit_check.hpp"
#include "writers/gds_writer.hpp"

using namespace rulegrid;
using unit_check::throws;

namespace {



void test_real8() {
  // Values with an unambiguous encoding (GDSII Stream Format Manual examples and exact powers).
  CHECK(gds_real8(0.0) == 0ull);
  CHECK(gds_real8(1.0) == 0x4110000000000000ull);
  CHECK(gds_real8(0.5) == 0x4080000000000000ull);
  CHECK(gds_real8(-2.0) == 0xC120000000000000ull);
  CHECK(gds_real8(90.0) == 0x425A000000000000ull);
  CHECK(gds_real8(270.0) == 0x4310E00000000000ull);
  CHECK(gds_real8(1.0 / 16.0) == 0x4010000000000000ull);
  // UNITS of a 1 nm grid, 1 um user unit: exactly the bytes KLayout 0.29 writes (checked with
  // Layout.write on this machine): the double's 53-bit significand fits the 56-bit mantissa, no rounding.
  CHECK(gds_real8(1e-3) == 0x3E4189374BC6A7F0ull);
  CHECK(gds_real8(1e-9) == 0x3944B82FA09B5A54ull);
  // The patterns older tools (and the Stream Format manual) write for the same values differ in the last
  // mantissa units only: same exponent byte, at most 4 units of 2^-56 apart, relative error < 1e-15.
  const std::uint64_t manual_1e3 = 0x3E4189374BC6A7EFull, manual_1e9 = 0x3944B82FA09B5A51ull;
  CHECK((gds_real8(1e-3) >> 56) == (manual_1e3 >> 56));
  CHECK((gds_real8(1e-9) >> 56) == (manual_1e9 >> 56));
  CHECK(gds_real8(1e-3) - manual_1e3 <= 4);
  CHECK(gds_real8(1e-9) - manual_1e9 <= 4);
  CHECK(std::fabs(gds_real8_decode(manual_1e3) - 1e-3) / 1e-3 < 1e-15);
  CHECK(std::fabs(gds_real8_decode(manual_1e9) - 1e-9) / 1e-9 < 1e-15);
  // Exact inverse over a spread of magnitudes and signs.
  for (double v : {1e-3, 1e-9, 0.1, 1.0 / 3.0, 12345.678, -7.25e-20, 3.0e40, 180.0, -1e-70}) {
    CHECK(gds_real8_decode(gds_real8(v)) == v);
    const std::uint64_t mantissa = gds_real8(v) & 0x00FFFFFFFFFFFFFFull;
    CHECK(mantissa >= (1ull << 52));  // normalised: first hex digit non-zero
  }
  CHECK(throws([] { gds_real8(std::numeric_limits<double>::quiet_NaN()); }));
  CHECK(throws([] { gds_real8(std::numeric_limits<double>::infinity()); }));
  CHECK(throws([] { gds_real8(1e300); }));
}

Library sample_library() {
  Library lib;
  lib.name = "rgtest";  // even length
  Structure child;
  child.name = "rg_child";
  child.shapes.push_back({{8, 0}, {0, 0, 1200, 160}});
  child.shapes.push_back({{8, 0}, {-300, 420, 900, 580}});
  child.shapes.push_back({{10, 0}, {100, -1000, 300, 2000}});
  child.shapes.push_back({{19, 0}, {110, 10, 300, 200}});
  child.shapes.push_back({{189, 4}, {0, 0, 18900, 18900}});
  child.labels.push_back({{8, 25}, 600, 80, "D"});
  child.labels.push_back({{10, 25}, 200, 1500, "QN"});
  child.labels.push_back({{8, 25}, 300, 500, "VDD"});
  Structure top;
  top.name = "rg_top_odd";  // 10 chars; "rg_child" 8 chars; odd-length strings below
  top.shapes.push_back({{10, 0}, {0, 0, 50000, 200}});
  top.shapes.push_back({{30, 0}, {-2000000, -1000, 2000000, 1000}});
  top.labels.push_back({{10, 25}, 25000, 100, "CLK"});
  top.refs.push_back({"rg_child", 0, 0, false, 0});
  top.refs.push_back({"rg_child", 18900, 37800, true, 0});
  top.refs.push_back({"rg_child", 40000, 100, false, 90});
  top.refs.push_back({"rg_child", -5000, -7000, true, 270});
  top.refs.push_back({"rg_child", 60000, 0, false, 180});
  lib.structures.push_back(child);
  lib.structures.push_back(top);
  return lib;
}

// What KLayout must read back, in gds_readback.py's line format.
std::vector<std::string> expected_lines(const Library& lib) {
  std::vector<std::string> out;
  char buf[64];
  std::snprintf(buf, sizeof buf, "dbu %.9g", lib.user_units_per_dbu);
  out.push_back(buf);
  auto ld = [](const LayerPurpose& l) { return std::to_string(l.layer) + "/" + std::to_string(l.datatype); };
  for (const Structure& s : lib.structures) {
    out.push_back("cell " + s.name);
    for (const Shape& sh : s.shapes)
      out.push_back("box " + s.name + " " + ld(sh.layer) + " " + std::to_string(sh.box.x0) + " " +
                    std::to_string(sh.box.y0) + " " + std::to_string(sh.box.x1) + " " + std::to_string(sh.box.y1));
    for (const Label& l : s.labels)
      out.push_back("text " + s.name + " " + ld(l.layer) + " " + std::to_string(l.x) + " " + std::to_string(l.y) +
                    " " + l.text);
    for (const StructureRef& r : s.refs)
      out.push_back("inst " + s.name + " " + r.structure + " " + std::to_string(r.x) + " " + std::to_string(r.y) +
                    " r" + std::to_string(((r.rotation_degrees % 360) + 360) % 360) + " m" + (r.mirror_x ? "1" : "0"));
  }
  std::sort(out.begin(), out.end());
  return out;
}

// Runs tests/unit/gds_readback.py on `path` with KLayout's Python module (or the klayout binary).
bool read_back(const std::string& path, std::vector<std::string>& lines, std::string& how) {
  const std::string script = std::string(RULEGRID_SOURCE_DIR) + "/tests/unit/gds_readback.py";
  std::string python = "/opt/eda/bin/python";
  if (const char* env = std::getenv("RULEGRID_KLAYOUT_PYTHON")) python = env;
  std::string command;
  if (std::system(("'" + python + "' -c 'import klayout.db' >/dev/null 2>&1").c_str()) == 0) {
    command = "'" + python + "' '" + script + "' '" + path + "'";
  } else {
    command = "klayout -zz -r '" + script + "' -rd gds='" + path + "'";
  }
  how = command;
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) return false;
  std::string text;
  char buf[4096];
  std::size_t n;
  while ((n = std::fread(buf, 1, sizeof buf, pipe)) > 0) text.append(buf, n);
  const int status = ::pclose(pipe);
  if (status != 0) return false;
  lines.clear();
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    if (!line.empty()) lines.push_back(line);
  return true;
}

void show_difference(const std::vector<std::string>& want, const std::vector<std::string>& got) {
  std::vector<std::string> missing, extra;
  std::set_difference(want.begin(), want.end(), got.begin(), got.end(), std::back_inserter(missing));
  std::set_difference(got.begin(), got.end(), want.begin(), want.end(), std::back_inserter(extra));
  for (const auto& l : missing) std::cerr << "  expected, not read back: " << l << "\n";
  for (const auto& l : extra) std::cerr << "  read back, not expected: " << l << "\n";
}

struct Record {
  std::size_t offset;
  std::uint16_t length, type;
};

// Walks the stream's records; checks every length is even and the walk ends exactly at ENDLIB.
std::vector<Record> records_of(const std::string& s, bool& well_formed) {
  std::vector<Record> out;
  well_formed = true;
  std::size_t pos = 0;
  while (pos + 4 <= s.size()) {
    const auto u = [&](std::size_t i) { return static_cast<unsigned char>(s[i]); };
    Record r{pos, static_cast<std::uint16_t>(u(pos) << 8 | u(pos + 1)),
             static_cast<std::uint16_t>(u(pos + 2) << 8 | u(pos + 3))};
    if (r.length < 4 || r.length % 2 != 0 || pos + r.length > s.size()) {
      well_formed = false;
      return out;
    }
    out.push_back(r);
    pos += r.length;
    if (r.type == 0x0400) break;
  }
  if (pos != s.size() || out.empty() || out.back().type != 0x0400) well_formed = false;
  return out;
}

void write_bytes(const std::string& path, const std::string& bytes) {
  FILE* f = std::fopen(path.c_str(), "wb");
  if (!f) throw std::runtime_error("cannot write " + path);
  std::fwrite(bytes.data(), 1, bytes.size(), f);
  std::fclose(f);
}

void test_records() {
  const Library lib = sample_library();
  const std::string s = gds_stream(lib);
  bool ok = false;
  const std::vector<Record> recs = records_of(s, ok);
  CHECK(ok);
  CHECK(s.size() % 2 == 0);
  // HEADER 600, then BGNLIB with the fixed date 2000-01-01 00:00:00 twice.
  CHECK(s.substr(0, 6) == std::string("\x00\x06\x00\x02\x02\x58", 6));
  const std::string date("\x00\x64\x00\x01\x00\x01\x00\x00\x00\x00\x00\x00", 12);
  CHECK(s.substr(6, 4) == std::string("\x00\x1C\x01\x02", 4));
  CHECK(s.substr(10, 24) == date + date);
  CHECK(s.substr(34, 10) == std::string("\x00\x0A\x02\x06rgtest", 10));
  CHECK(s.substr(44, 4) == std::string("\x00\x14\x03\x05", 4));
  CHECK(s.substr(48, 16) == std::string("\x3E\x41\x89\x37\x4B\xC6\xA7\xF0\x39\x44\xB8\x2F\xA0\x9B\x5A\x54", 16));
  // Odd-length strings are NUL padded: "VDD" -> STRING record of 8 bytes ending in NUL.
  CHECK(s.find(std::string("\x00\x08\x19\x06VDD\x00", 8)) != std::string::npos);
  // A boundary: BOUNDARY, LAYER 8, DATATYPE 0, XY of 5 closed points (44 bytes), ENDEL.
  const std::string first_boundary = std::string("\x00\x04\x08\x00", 4) + std::string("\x00\x06\x0D\x02\x00\x08", 6) +
                                     std::string("\x00\x06\x0E\x02\x00\x00", 6) + std::string("\x00\x2C\x10\x03", 4);
  const std::size_t b = s.find(first_boundary);
  CHECK(b != std::string::npos);
  if (b != std::string::npos) {
    const std::string xy = s.substr(b + 20, 40);
    const std::string x1200("\x00\x00\x04\xB0", 4), y160("\x00\x00\x00\xA0", 4), zero(4, '\0');
    CHECK(xy == zero + zero + x1200 + zero + x1200 + y160 + zero + y160 + zero + zero);
    CHECK(s.substr(b + 60, 4) == std::string("\x00\x04\x11\x00", 4));
  }
  // Negative coordinates in two's complement: the box from -300.
  CHECK(s.find(std::string("\xFF\xFF\xFE\xD4\x00\x00\x01\xA4", 8)) != std::string::npos);
  // SREF with mirror: STRANS 0x8000 and no ANGLE; with rotation 90: STRANS 0 and ANGLE 90.
  CHECK(s.find(std::string("\x00\x06\x1A\x01\x80\x00\x00\x0C\x10\x03", 10)) != std::string::npos);
  CHECK(s.find(std::string("\x00\x06\x1A\x01\x00\x00\x00\x0C\x1C\x05\x42\x5A\x00\x00\x00\x00\x00\x00", 18)) !=
        std::string::npos);
  // The unrotated, unmirrored SREF has no STRANS: SNAME directly followed by XY.
  CHECK(s.find(std::string("\x00\x0C\x12\x06rg_child\x00\x0C\x10\x03\x00\x00\x00\x00\x00\x00\x00\x00", 24)) !=
        std::string::npos);
  // Structures in the given order; texts carry TEXTTYPE (0x1602) = datatype 25.
  CHECK(s.find("rg_child") < s.find("rg_top_odd"));
  CHECK(s.find(std::string("\x00\x06\x16\x02\x00\x19", 6)) != std::string::npos);
  // Errors GDSII cannot hold.
  Library bad = lib;
  bad.structures[0].shapes[0].box = Box{0, 0, 0, 10};
  CHECK(throws([&] { gds_stream(bad); }));
  bad = lib;
  bad.structures[0].shapes[0].box.x1 = Coord(1) << 32;
  CHECK(throws([&] { gds_stream(bad); }));
  bad = lib;
  bad.structures[1].refs[0].rotation_degrees = 45;
  CHECK(throws([&] { gds_stream(bad); }));
}

void test_determinism_and_file() {
  const Library lib = sample_library();
  const std::string a = gds_stream(lib), b = gds_stream(lib);
  CHECK(a == b);
  const std::string path = std::string(RULEGRID_BINARY_DIR) + "/test_gds_writer_det.gds";
  write_gds(path, lib);
  FILE* f = std::fopen(path.c_str(), "rb");
  CHECK(f != nullptr);
  if (f) {
    std::string back;
    char buf[4096];
    std::size_t n;
    while ((n = std::fread(buf, 1, sizeof buf, f)) > 0) back.append(buf, n);
    std::fclose(f);
    CHECK(back == a);
  }
}

void test_round_trip() {
  const Library lib = sample_library();
  const std::vector<std::string> want = expected_lines(lib);
  const std::string path = std::string(RULEGRID_BINARY_DIR) + "/test_gds_writer_roundtrip.gds";
  write_gds(path, lib);
  std::vector<std::string> got;
  std::string how;
  const bool read = read_back(path, got, how);
  CHECK(read);
  if (!read) {
    std::cerr << "  KLayout read-back failed: " << how << "\n";
    return;
  }
  CHECK(want.size() == 7 + 4 + 5 + 2 + 1);  // 7 boxes, 4 texts, 5 instances, 2 cells, dbu (sanity of the expectation)
  CHECK(got == want);
  if (got != want) show_difference(want, got);

  // The comparison catches a damaged stream: flip one byte of the first boundary's first x coordinate
  // (0 -> 0x10 in the low byte, i.e. x0 = 16 instead of 0), KLayout must read something different.
  std::string damaged = gds_stream(lib);
  bool ok = false;
  const std::vector<Record> recs = records_of(damaged, ok);
  std::size_t xy_offset = 0;
  for (std::size_t i = 0; i + 1 < recs.size(); ++i)
    if (recs[i].type == 0x0800) {  // BOUNDARY: LAYER, DATATYPE, XY follow
      xy_offset = recs[i + 3].offset;
      CHECK(recs[i + 3].type == 0x1003);
      break;
    }
  CHECK(xy_offset != 0);
  damaged[xy_offset + 4 + 3] = static_cast<char>(damaged[xy_offset + 4 + 3] ^ 0x10);
  const std::string damaged_path = std::string(RULEGRID_BINARY_DIR) + "/test_gds_writer_damaged.gds";
  write_bytes(damaged_path, damaged);
  std::vector<std::string> got_damaged;
  CHECK(read_back(damaged_path, got_damaged, how));
  CHECK(!got_damaged.empty());
  CHECK(got_damaged != want);
  // ... and the damage shows as exactly that box differing (one line missing, one different line present).
  std::vector<std::string> missing;
  std::set_difference(want.begin(), want.end(), got_damaged.begin(), got_damaged.end(), std::back_inserter(missing));
  CHECK(missing.size() == 1 && !missing.empty() && missing[0] == "box rg_child 8/0 0 0 1200 160");

  // A damaged layer number is caught as well: Metal2 (10) written as 11 in the first LAYER 10 record.
  std::string layer_damaged = gds_stream(lib);
  const std::size_t layer_rec = layer_damaged.find(std::string("\x00\x06\x0D\x02\x00\x0A", 6));
  CHECK(layer_rec != std::string::npos);
  if (layer_rec != std::string::npos) {
    layer_damaged[layer_rec + 5] = 0x0B;
    write_bytes(damaged_path, layer_damaged);
    CHECK(read_back(damaged_path, got_damaged, how));
    CHECK(got_damaged != want);
  }
  std::remove(damaged_path.c_str());
}

}  // namespace

int main() {
  try {
    test_real8();
    test_records();
    test_determinism_and_file();
    test_round_trip();
  } catch (const std::exception& e) {
    std::cerr << "unexpected exception: " << e.what() << "\n";
    return 1;
  }
  return unit_check::finish("test_gds_writer");
}
