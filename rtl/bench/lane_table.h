// ------------------------------------------------------------------
// lane_table.h  Per-corner lane table of the model
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace hardix {

constexpr int BYTES   = 2;
constexpr int WIRES   = 9;   // 8 DQ and DBI
constexpr int HALVES  = 2;   // sampler R, sampler F
constexpr int CODES   = 128;
constexpr int LADDER  = 32;
constexpr int TRIMS   = 64;

struct Range {
  int low;
  int high;
};

using Ranges = std::vector<Range>;

struct Table {
  std::string corner;
  double      ui_ps        = 0;
  double      settle_ns    = 0;
  double      noise_mv     = 0;
  int         vref_mid     = 0;
  double      vref_step_mv = 0;
  int         data_centre  = 0;
  std::array<double, TRIMS> transfer{};
  double      offset[BYTES][WIRES][HALVES]{};
  Ranges      window[BYTES][WIRES][2][LADDER];

  bool inside(int byte, int wire, int swap, int vref, int code) const;
  // Bits the sampled stream has moved on by at a code: the gaps between
  // wire 0's windows below it, so that every wire of the byte agrees
  int  bit_slip(int byte, int swap, int vref, int code) const;
};

// Both throw std::runtime_error naming the line at fault.
Table parse_table(std::istream &input, const std::string &name);
Table read_table(const std::string &path);

}  // namespace hardix
