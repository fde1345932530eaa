// rulegrid: one command-line tool, one subcommand per step of the flow.
#include <exception>
#include <iostream>

#include "cli/command_registry.hpp"

namespace rulegrid::cli {
std::map<std::string, Command>& command_table() {
  static std::map<std::string, Command> table;
  return table;
}
}  // namespace rulegrid::cli

static void print_usage() {
  std::cerr << "usage: rulegrid <command> [arguments]\ncommands:\n";
  for (const auto& [name, command] : rulegrid::cli::command_table())
    std::cerr << "  " << name << "  " << command.summary << "\n";
}

int main(int argc, char** argv) {
  if (argc < 2) {
    print_usage();
    return 2;
  }
  const std::string name = argv[1];
  auto& table = rulegrid::cli::command_table();
  auto found = table.find(name);
  if (found == table.end()) {
    std::cerr << "rulegrid: unknown command '" << name << "'\n";
    print_usage();
    return 2;
  }
  std::vector<std::string> args(argv + 2, argv + argc);
  try {
    return found->second.run(args);
  } catch (const std::exception& error) {
    std::cerr << "rulegrid " << name << ": error: " << error.what() << "\n";
    return 1;
  }
}
