#pragma once
// A minimal Liberty (.lib) writer for rulegrid's CML cells: library header (units, nominal corner,
// operating conditions, voltage maps), cells with area, pg_pins, pins (direction, capacitance, function,
// clock), an optional latch/ff group, and the static (tail) current as cell_leakage_power plus a comment.
// No timing tables: CML timing is characterised elsewhere. Deterministic text; numbers in the C locale.
#include <optional>
#include <string>
#include <vector>

namespace rulegrid {

struct LibertyPin {
  std::string name;
  std::string direction;        // input, output, inout
  double capacitance_ff = 0.0;  // written for input and inout pins
  std::string function;         // boolean function of an output, e.g. "IQ", "(A&B)"; empty: none written
  bool clock = false;           // writes "clock : true"
};

struct LibertyPgPin {
  std::string name;     // also its voltage_map name
  std::string pg_type;  // primary_power or primary_ground
};

struct LibertySequential {
  std::string kind;                     // "latch" (enable, data_in) or "ff" (clocked_on, next_state)
  std::string var1 = "IQ", var2 = "IQN";
  std::string clock;                    // enable (latch) or clocked_on (ff), e.g. "CK"
  std::string data;                     // data_in (latch) or next_state (ff), e.g. "D"
};

struct LibertyCell {
  std::string name;
  double area_um2 = 0.0;
  double static_current_ma = 0.0;  // the cell's DC supply current (tail currents)
  std::vector<LibertyPgPin> pg_pins;
  std::optional<LibertySequential> sequential;
  std::vector<LibertyPin> pins;
};

struct LibertyLibrary {
  std::string name;
  double nom_process = 1.0;
  double nom_voltage = 1.2;      // V
  double nom_temperature = 25.0; // degC
  std::string operating_conditions = "typ";
  std::vector<LibertyCell> cells;
};

// The library's text. Leakage power unit is 1uW: cell_leakage_power = static current x nom_voltage.
// Throws std::invalid_argument on an empty name, an unknown direction / pg_type / sequential kind,
// a negative capacitance, area or current.
std::string liberty_text(const LibertyLibrary& library);

}  // namespace rulegrid
