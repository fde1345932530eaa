#pragma once
// Each subcommand lives in its own src/cli/cmd_<name>.cpp and registers itself here,
// so adding a command never touches another command's file.
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace rulegrid::cli {

using CommandFunction = std::function<int(const std::vector<std::string>& args)>;

struct Command {
  std::string summary;
  CommandFunction run;
};

std::map<std::string, Command>& command_table();

struct RegisterCommand {
  RegisterCommand(const std::string& name, const std::string& summary, CommandFunction run) {
    command_table()[name] = Command{summary, std::move(run)};
  }
};

}  // namespace rulegrid::cli
