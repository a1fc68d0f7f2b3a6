// ------------------------------------------------------------------
// harness.cpp  Trains the slice on one lane table, writes its codes
// ------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <iostream>
#include <string>

#include "slice_run.h"

using namespace hardix;

namespace {

void usage() {
  std::cerr << "usage: harness --table FILE --codes OUT [--seed N]\n";
  std::exit(1);
}

std::string flag_list(uint32_t flags) {
  std::string list;
  for (int flag = 0; flag < FLAG_COUNT; flag++)
    if (flags & (1u << flag))
      list += (list.empty() ? "" : ",") + std::string(FLAG_NAMES[flag]);
  return list.empty() ? "none" : list;
}

}  // namespace

int main(int argc, char **argv) {
  std::string table_path, codes_path;
  uint64_t seed = 1;
  for (int i = 1; i < argc; i++) {
    std::string option = argv[i];
    if (i + 1 >= argc)
      usage();
    if (option == "--table")
      table_path = argv[++i];
    else if (option == "--codes")
      codes_path = argv[++i];
    else if (option == "--seed") {
      char *end = nullptr;
      seed = std::strtoull(argv[++i], &end, 10);
      if (*end != '\0')
        usage();
    } else
      usage();
  }
  if (table_path.empty() || codes_path.empty())
    usage();

  try {
    Table table = read_table(table_path);
    if (table.transfer[63] > 0 || table.transfer[31] < 0)
      std::cerr << "harness: " << table_path << " has bit 5 of the trim raising the vote, "
                << "where the slice takes it to lower it\n";
    Setup setup;
    setup.seed = seed;
    SliceRun run(table, setup);
    Codes codes = run.train();
    bool trained = codes.finished && !codes.failed && !codes.flags[0] && !codes.flags[1];

    std::ofstream out(codes_path);
    if (!out)
      throw std::runtime_error(codes_path + ": cannot write");
    out << "# codes written by build/logic/harness after training on " << table_path << "\n";
    out << "result     " << (trained ? "trained" : "failed") << "\n";
    for (int byte = 0; byte < BYTES; byte++)
      out << "flags      " << byte << " "
          << (codes.finished ? flag_list(codes.flags[byte]) : std::string("timeout")) << "\n";
    for (int byte = 0; byte < BYTES; byte++)
      out << "swap       " << byte << " " << codes.swap[byte] << "\n";
    for (int byte = 0; byte < BYTES; byte++)
      out << "strobe     " << byte << " " << codes.strobe[byte] << "\n";
    for (int byte = 0; byte < BYTES; byte++)
      out << "vref       " << byte << " " << codes.vref[byte] << "\n";
    for (int byte = 0; byte < BYTES; byte++)
      for (int wire = 0; wire < WIRES; wire++)
        for (int half = 0; half < HALVES; half++)
          out << "trim       " << byte << " " << wire << " " << (half ? 'f' : 'r') << " "
              << codes.trim[byte][wire][half] << "\n";
    out << "cycles     " << codes.cycles << "\n";
    out << "requests   " << codes.requests << "\n";
    out << "ack_cycles " << ACK_CYCLES << "\n";
    out.close();
    if (!out)
      throw std::runtime_error(codes_path + ": write failed");

    std::cout << "harness: " << (trained ? "trained" : "failed") << " in " << codes.cycles
              << " word cycles, " << codes.requests << " far-end requests\n";
    return trained ? 0 : 2;
  } catch (const std::exception &error) {
    std::cerr << "harness: " << error.what() << "\n";
    return 1;
  }
}
