// rulegrid size: sizes every cell from the measured peak-fT densities (issue 3).
//   rulegrid size --inputs bench/ft/results --bias bench/bias/results --out build/sizing
// Writes <out>/sizing.md, headroom.md, sizes.csv (for layout) and budget.csv (for the stack benches).
#include <iostream>
#include <stdexcept>
#include <sys/stat.h>

#include "cli/command_registry.hpp"
#include "sizing/sizing.hpp"
#include "util/atomic_file.hpp"

namespace {

int run_size(const std::vector<std::string>& args) {
  std::string inputs = "bench/ft/results", bias = "bench/bias/results", wirecap = "bench/wirecap/results",
              out = "build/sizing";
  for (size_t i = 0; i < args.size(); ++i) {
    if ((args[i] == "--inputs" || args[i] == "--out" || args[i] == "--bias" || args[i] == "--wirecap") &&
        i + 1 < args.size()) {
      (args[i] == "--inputs" ? inputs : args[i] == "--bias" ? bias : args[i] == "--wirecap" ? wirecap : out) = args[i + 1];
      ++i;
    } else {
      std::cerr << "usage: rulegrid size [--inputs DIR] [--bias DIR] [--wirecap DIR] [--out DIR]\n";
      return 2;
    }
  }
  using namespace rulegrid::sizing;
  const Inputs in = load_inputs(inputs, bias, wirecap);
  const Design d = size_all(in);
  ::mkdir(out.c_str(), 0777);
  struct stat st {};
  if (::stat(out.c_str(), &st) != 0 || !S_ISDIR(st.st_mode)) throw std::runtime_error(out + ": cannot create folder");
  rulegrid::write_file_atomically(out + "/sizing.md", sizing_markdown(in, d));
  rulegrid::write_file_atomically(out + "/headroom.md", headroom_markdown(in, d));
  rulegrid::write_file_atomically(out + "/sizes.csv", sizes_csv(d));
  rulegrid::write_file_atomically(out + "/budget.csv", budget_csv(in, d));
  std::cout << "size: VDD " << d.vdd << " V, tails " << d.i_drive_ma.begin()->second << " / "
            << d.i_drive_ma.rbegin()->second << " mA (_1 / _2); wrote " << out
            << "/{sizing.md,headroom.md,sizes.csv,budget.csv}\n";
  return 0;
}

const rulegrid::cli::RegisterCommand registration("size", "size every cell from the measured peak-fT densities",
                                                 run_size);

}  // namespace
