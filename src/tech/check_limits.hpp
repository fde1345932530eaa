#pragma once
// Limits of the project's own checks, as the mission states them: a figure outside fails its check. `rulegrid
// size` writes them into build/sizing/budget.csv, from where the benches read them (bench/char).
namespace rulegrid::tech {

struct CheckLimits {
  // Every Liberty entry CI compares with its own re-simulation of the extracted cell (delay, transition, pin
  // capacitance, leakage; bench/char/libverify.py) lies within this fraction of the table's entry (issue 1: "one
  // arc a cell re-simulates within 10% of its table").
  double liberty_resim_tolerance = 0.10;
  // A failed figure that UNMET.md lists is reported as known (not failed again) while it is re-measured within this
  // fraction of the listed value; worse, it fails (bench/char/unmet.py covers).
  double unmet_cover_tolerance = 0.03;
  // A data or toggle rate passes when every bit (every half cycle of a divider) reaches this fraction of the
  // stated swing (issues 11, 12: eye >= 90 % of the stated swing; bench/char/benches.py eye_ok).
  double eye_min_fraction = 0.90;
};

inline const CheckLimits& check_limits() {
  static const CheckLimits l;
  return l;
}

}  // namespace rulegrid::tech
