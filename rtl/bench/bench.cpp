// ------------------------------------------------------------------
// bench.cpp  Self-checking bench of the slice logic
// ------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <exception>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "Vhardix_bench_top.h"
#include "bench_checks.h"
#include "slice_run.h"

using namespace hardix;

namespace {

const char *const CORNERS[] = {"typ", "slow_hot", "slow_cold", "fast_cold"};

// case names are printed in a column this wide
constexpr int NAME_WIDTH = 30;

void run_case(const std::string &name, const std::function<void()> &body) {
  hardix::run_case(name, body, NAME_WIDTH);
}

bool trained(const Codes &codes) {
  return codes.finished && !codes.failed && codes.flags[0] == 0 && codes.flags[1] == 0;
}

std::string describe(const Codes &codes) {
  return text("finished %d failed %d phase %d flags %02x/%02x strobe %d/%d vref %d/%d cycles %ld",
              codes.finished, codes.failed, codes.phase, codes.flags[0], codes.flags[1],
              codes.strobe[0], codes.strobe[1], codes.vref[0], codes.vref[1], codes.cycles);
}

void expect_trained(const Codes &codes, const std::string &where) {
  check(trained(codes), where + ": not trained (" + describe(codes) + ")");
}

void expect_flag(const Codes &codes, int byte, Flag flag, int phase, const std::string &where) {
  check(codes.finished && codes.failed, where + ": did not end failed (" + describe(codes) + ")");
  check(codes.flags[byte] & (1u << flag),
        where + ": byte " + std::to_string(byte) + " lacks " + FLAG_NAMES[flag] + " (" +
            describe(codes) + ")");
  if (phase >= 0)
    check(codes.phase == phase, where + text(": stopped in phase %d, not %d", codes.phase, phase));
}

// Byte window at one ladder code: the codes where all nine wires pass
std::vector<Range> byte_windows(const Table &table, int byte, int swap, int vref) {
  std::vector<Range> result;
  int low = -1;
  for (int code = 0; code <= CODES; code++) {
    bool all = code < CODES;
    for (int wire = 0; all && wire < WIRES; wire++)
      all = table.inside(byte, wire, swap, vref, code);
    if (all && low < 0)
      low = code;
    if (!all && low >= 0) {
      result.push_back({low, code - 1});
      low = -1;
    }
  }
  return result;
}

// The specification's rule: the whole window with the least delay
bool least_whole_window(const Table &table, int byte, int vref, Range *window) {
  for (const Range &range : byte_windows(table, byte, 0, vref))
    if (range.low > 0 && range.high < CODES - 1) {
      *window = range;
      return true;
    }
  return false;
}

// Largest step of the trim transfer within either sign
double largest_trim_step(const Table &table) {
  double step = std::fabs(table.transfer[1] - table.transfer[0]);
  for (int sign = 0; sign < 2; sign++)
    for (int magnitude = 0; magnitude < 31; magnitude++)
      step = std::max(step, std::fabs(table.transfer[32 * sign + magnitude + 1] -
                                      table.transfer[32 * sign + magnitude]));
  return step;
}

void check_trims(const Table &table, const Setup &setup, const Codes &codes,
                 const std::string &where) {
  double limit = largest_trim_step(table) + 2 * table.noise_mv;
  int outside = 0;
  double worst = 0;
  for (int byte = 0; byte < BYTES; byte++)
    for (int wire = 0; wire < WIRES; wire++)
      for (int half = 0; half < HALVES; half++) {
        double residual = table.offset[byte][wire][half] + setup.offset_extra[byte][wire][half] +
                          table.transfer[codes.trim[byte][wire][half]];
        worst = std::max(worst, std::fabs(residual));
        if (std::fabs(residual) > limit)
          outside++;
      }
  check(outside == 0, where + text(": %d samplers left beyond %.2f mV, worst %.2f mV", outside,
                                   limit, worst));
}

Table with_windows(const Table &base, const std::function<Ranges(int, int)> &windows) {
  Table table = base;
  for (int byte = 0; byte < BYTES; byte++)
    for (int wire = 0; wire < WIRES; wire++) {
      Ranges ranges = windows(byte, wire);
      for (int swap = 0; swap < 2; swap++)
        for (int vref = 0; vref < LADDER; vref++)
          table.window[byte][wire][swap][vref] = ranges;
    }
  return table;
}

// Windows every period codes, width codes wide, the first centred at phase
Ranges periodic(int phase, int period, int width) {
  Ranges ranges;
  for (int centre = phase - period; centre - width / 2 < CODES; centre += period) {
    int low = std::max(0, centre - width / 2), high = std::min(CODES - 1, centre + (width - 1) / 2);
    if (high >= 0 && low <= high)
      ranges.push_back({low, high});
  }
  return ranges;
}

// ------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------
void registers(const Table &table) {
  SliceRun run(table, Setup());
  bool error = false;

  check(run.apb_read(reg::ID, &error) == 0x48580002u && !error, "identity register");
  struct Reset { uint32_t address, value; } resets[] = {
    {reg::CONTROL, 0}, {reg::STATUS, 0}, {reg::FLAGS, 0}, {reg::REQUEST, 0},
    {reg::ACK, 0}, {reg::ACK_LIMIT, 3000}, {reg::MARGIN, 8},
    {reg::PHASE_LIMIT0, (512u << 16) | 128u}, {reg::PHASE_LIMIT1, (64u << 16) | 1024u},
    {reg::PHASE_LIMIT2, (256u << 16) | 128u}, {reg::CONFIG, 16u << 8},
    {reg::CYCLES, 0}, {reg::REQUESTS, 0}, {reg::BYTE0, 16u << 8}, {reg::BYTE1, 16u << 8},
    {reg::RANGE0, 0}, {reg::RANGE1, 0}};
  for (const Reset &reset : resets) {
    uint32_t value = run.apb_read(reset.address, &error);
    check(value == reset.value && !error,
          text("reset value at 0x%03x: 0x%08x, expected 0x%08x", reset.address, value, reset.value));
  }

  struct Write { uint32_t address, written, read; } writes[] = {
    {reg::ACK_LIMIT, 0xffff1234u, 0x1234u},
    {reg::MARGIN, 0xffffffffu, 0x7fu},
    {reg::PHASE_LIMIT0, 0xffffffffu, 0x0fff0fffu},
    {reg::PHASE_LIMIT1, 0x0123a456u, 0x01230456u},
    {reg::PHASE_LIMIT2, 0x00010002u, 0x00010002u},
    {reg::CONFIG, 0xffffffffu, 0x00031f07u},
    {reg::ID, 0u, 0x48580002u},
    {reg::STATUS, 0xffffffffu, 0u},
    {reg::CYCLES, 0xffffffffu, 0u}};
  for (const Write &write : writes) {
    run.apb_write(write.address, write.written, &error);
    check(!error, text("write to 0x%03x answered PSLVERR", write.address));
    uint32_t value = run.apb_read(write.address);
    check(value == write.read, text("0x%03x read 0x%08x after writing 0x%08x, expected 0x%08x",
                                    write.address, value, write.written, write.read));
  }

  for (uint32_t address : {0x050u, 0x07cu, 0x081u, 0x0a4u, 0xffcu}) {
    uint32_t value = run.apb_read(address, &error);
    check(error && value == 0, text("read at unmapped 0x%03x: 0x%08x, PSLVERR %d", address, value, error));
    run.apb_write(address, 0xffffffffu, &error);
    check(error, text("write at unmapped 0x%03x gave no PSLVERR", address));
  }

  // trims read back through all nine words after a training run
  SliceRun trained_run(table, Setup());
  Codes codes = trained_run.train();
  auto &top = trained_run.top();
  int differences = 0;
  for (int byte = 0; byte < BYTES; byte++)
    for (int wire = 0; wire < WIRES; wire++)
      for (int half = 0; half < HALVES; half++) {
        int bit = ((byte * WIRES + wire) * 2 + half) * 6;
        int port = 0;
        for (int i = 0; i < 6; i++)
          port |= ((top.trim[(bit + i) / 32] >> ((bit + i) % 32)) & 1) << i;
        if (port != codes.trim[byte][wire][half])
          differences++;
      }
  check(differences == 0, text("%d trim registers differ from the trim outputs", differences));
  uint32_t byte0 = trained_run.apb_read(reg::BYTE0);
  check(static_cast<int>(byte0 & 0x7f) == (top.strobe_code & 0x7f),
        "BYTE0 strobe field differs from the strobe code output");
}

void phase_timeouts(const Table &table) {
  const uint32_t limit_register[] = {reg::PHASE_LIMIT0, reg::PHASE_LIMIT0, reg::PHASE_LIMIT1,
                                     reg::PHASE_LIMIT1, reg::PHASE_LIMIT2};
  for (int phase = PHASE_CAL; phase <= PHASE_ALIGN; phase++) {
    SliceRun run(table, Setup());
    uint32_t address = limit_register[phase - 1];
    uint32_t value = run.apb_read(address);
    int shift = (phase - 1) % 2 ? 16 : 0;
    value = (value & ~(0xfffu << shift)) | (1u << shift);
    run.apb_write(address, value);
    Codes codes = run.train();
    for (int byte = 0; byte < BYTES; byte++)
      expect_flag(codes, byte, TIMEOUT, phase, text("time-out of phase %d", phase));
  }

  SliceRun run(table, Setup());
  Codes codes = run.train();
  expect_trained(codes, "training before the margin time-out");
  uint32_t value = run.apb_read(reg::PHASE_LIMIT2);
  run.apb_write(reg::PHASE_LIMIT2, (value & 0xfffu) | (1u << 16));
  codes = run.margin_check(4);
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(codes, byte, TIMEOUT, PHASE_MARGIN, "time-out of the margin check");
}

void far_end_requests(const Table &table) {
  Setup prompt;
  SliceRun run(table, prompt);
  Codes codes = run.train();
  expect_trained(codes, "acknowledge after 150 words");
  check(codes.requests == 3 && run.requests_seen() == 3,
        text("%d requests counted, %d seen by firmware, expected 3", codes.requests,
             run.requests_seen()));
  check(codes.cycles > 3 * ACK_CYCLES, text("cycles %ld do not include the acknowledge waits",
                                            codes.cycles));

  Setup late;
  late.ack_cycles = 2500;
  SliceRun late_run(table, late);
  Codes late_codes = late_run.train();
  expect_trained(late_codes, "acknowledge after 2500 words, inside the 3000-word limit");
  long added = late_codes.cycles - codes.cycles;
  check(std::abs(added - 3 * (2500 - ACK_CYCLES)) < 60,
        text("late acknowledges added %ld cycles, expected about %d", added,
             3 * (2500 - ACK_CYCLES)));

  Setup too_late;
  too_late.ack_cycles = 3500;
  SliceRun too_late_run(table, too_late);
  Codes too_late_codes = too_late_run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(too_late_codes, byte, FAR_END_NO_ACK, PHASE_CAL, "acknowledge after 3500 words");

  Setup missing;
  missing.acknowledge = false;
  SliceRun missing_run(table, missing);
  Codes missing_codes = missing_run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(missing_codes, byte, FAR_END_NO_ACK, PHASE_CAL, "missing acknowledge");
  check(!missing_run.top().irq, "interrupt still raised after the request timed out");
  check(missing_codes.requests == 1, text("%d requests after a missing acknowledge",
                                          missing_codes.requests));
}

void prbs_errors(const Table &table) {
  SliceRun run(table, Setup());
  auto &top = run.top();

  // generator against the polynomial, from a loaded seed
  uint8_t state = 0x5a;
  top.prbs_seed = state;
  top.prbs_seed_load = 1;
  run.step_words(1);
  top.prbs_seed_load = 0;
  top.prbs_advance = 1;
  std::vector<uint8_t> sent;
  int wrong_words = 0;
  for (int word = 0; word < 300; word++) {
    uint8_t expected = 0;
    for (int i = 0; i < 8; i++) {
      uint8_t value = ((state >> 6) ^ (state >> 5)) & 1;
      state = static_cast<uint8_t>(((state << 1) | value) & 0x7f);
      expected |= value << i;
    }
    if (top.prbs_pattern != expected)
      wrong_words++;
    sent.push_back(top.prbs_pattern);
    run.step_words(1);
  }
  top.prbs_advance = 0;
  check(wrong_words == 0, text("generator differs from x^7 + x^6 + 1 in %d words", wrong_words));

  // isolated errors: each one fails its own bit and the two predictions
  // that use it
  const int injected[] = {40, 301, 655, 1002, 1377, 1500, 1811, 2050, 2222, 2390};
  auto feed = [&](bool inject) {
    top.prbs_blank = 1;
    run.step_words(1);
    top.prbs_blank = 0;
    top.prbs_counting = 1;
    top.prbs_valid = 1;
    for (size_t word = 0; word < sent.size(); word++) {
      uint8_t value = sent[word];
      if (inject)
        for (int position : injected)
          if (position / 8 == static_cast<int>(word))
            value ^= static_cast<uint8_t>(1u << (position % 8));
      top.prbs_word = value;
      run.step_words(1);
    }
    top.prbs_valid = 0;
    run.step_words(1);
  };
  feed(false);
  check(top.prbs_errors == 0, text("clean stream counted %d errors", top.prbs_errors));
  check(top.prbs_words == sent.size() - 1,
        text("%d words counted of %zu, the first fills the history", top.prbs_words, sent.size()));
  double share = top.prbs_ones / (8.0 * top.prbs_words);
  check(std::fabs(share - 64.0 / 127) < 0.02, text("share of ones %.3f", share));
  feed(true);
  check(top.prbs_errors == 3 * 10, text("%d errors counted for 10 injected, expected 30",
                                        top.prbs_errors));
}

void dbi_transitions(const Table &table) {
  SliceRun run(table, Setup());
  auto &top = run.top();
  top.dbi_enable = 1;
  top.dbi_advance = 1;
  uint8_t last_sent = 0;
  int pairs = 0, too_many = 0, wrong_rule = 0, wrong_decode = 0;
  std::vector<bool> seen(65536, false);

  for (int first = 0; first < 256; first++)
    for (int group = 0; group < 64; group++) {
      uint8_t beats[8];
      for (int k = 0; k < 4; k++) {
        beats[2 * k] = static_cast<uint8_t>(first);
        beats[2 * k + 1] = static_cast<uint8_t>(group * 4 + k);
      }
      uint64_t data = 0;
      for (int lane = 0; lane < 8; lane++)
        for (int k = 0; k < 8; k++)
          data |= static_cast<uint64_t>((beats[k] >> lane) & 1) << (lane * 8 + k);
      top.dbi_data = data;
      top.eval();

      uint8_t sent[8], inverted[8];
      for (int k = 0; k < 8; k++) {
        sent[k] = 0;
        for (int lane = 0; lane < 8; lane++)
          sent[k] |= ((top.dbi_coded[(lane * 8 + k) / 32] >> ((lane * 8 + k) % 32)) & 1) << lane;
        inverted[k] = (top.dbi_coded[(64 + k) / 32] >> ((64 + k) % 32)) & 1;
        uint8_t previous = k ? sent[k - 1] : last_sent;
        bool should = __builtin_popcount(static_cast<unsigned>(previous ^ beats[k])) > 4;
        if (__builtin_popcount(static_cast<unsigned>(previous ^ sent[k])) > 4)
          too_many++;
        if (should != static_cast<bool>(inverted[k]))
          wrong_rule++;
        if (k % 2)
          seen[beats[k - 1] * 256 + beats[k]] = true;
        pairs++;
      }
      if (top.dbi_decoded != data)
        wrong_decode++;
      last_sent = sent[7];
      run.step_words(1);
    }
  int covered = static_cast<int>(std::count(seen.begin(), seen.end(), true));
  check(covered == 65536, text("%d of 65536 byte pairs covered", covered));
  check(too_many == 0, text("%d beats toggle more than 4 DQ of %d", too_many, pairs));
  check(wrong_rule == 0, text("%d beats against the inversion rule", wrong_rule));
  check(wrong_decode == 0, text("%d words decoded wrongly", wrong_decode));
}

void offset_calibration(const std::string &corner) {
  Table table = corner_table(corner);
  Setup setup;
  setup.seed = 11;
  SliceRun run(table, setup);
  Codes codes = run.train();
  expect_trained(codes, corner);
  check_trims(table, setup, codes, corner);
  int wrong = run.check_data(true);
  check(wrong == 0, text("%s: %d data words wrong after training, DBI on", corner.c_str(), wrong));
}

void far_end_lag(const Table &table) {
  Setup setup;
  setup.far_lag_words = 60;
  SliceRun run(table, setup);
  Codes codes = run.train();
  expect_trained(codes, "far end 60 words behind its acknowledge");
  check_trims(table, setup, codes, "far end 60 words behind its acknowledge");
}

void far_end_wrong(const Table &table) {
  Setup setup;
  setup.prbs_for_static = true;
  SliceRun run(table, setup);
  Codes codes = run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(codes, byte, FAR_END_NO_ACK, PHASE_CAL, "far end sending PRBS7 for static");
}

void beyond_range(const Table &table) {
  Setup setup;
  double largest = std::max(std::fabs(table.transfer[31]), std::fabs(table.transfer[63]));
  // both ends: byte 0 wire 3 high, byte 1 wire 5 low
  setup.offset_extra[0][3][0] = largest + 30 - table.offset[0][3][0];
  setup.offset_extra[1][5][1] = -largest - 30 - table.offset[1][5][1];
  SliceRun run(table, setup);
  Codes codes = run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(codes, byte, OUT_OF_TRIM_RANGE, PHASE_CAL, "sampler offset beyond trim range");
  check(codes.range_mask[0] == (1u << 6),
        text("byte 0 range mask 0x%05x, expected wire 3 rise only", codes.range_mask[0]));
  check(codes.range_mask[1] == (1u << 11),
        text("byte 1 range mask 0x%05x, expected wire 5 fall only", codes.range_mask[1]));
  check((codes.trim[0][3][0] & 31) == 31 && (codes.trim[1][5][1] & 31) == 31,
        "untrimmable samplers not at full magnitude");
  bool sign_high = table.transfer[63] < 0;
  check(((codes.trim[0][3][0] >> 5) & 1) == sign_high && ((codes.trim[1][5][1] >> 5) & 1) != sign_high,
        "untrimmable samplers trimmed the wrong way");
}

void vref_split(const std::string &name) {
  Table table = corner_table(name);
  SliceRun run(table, Setup());
  Codes codes = run.train();
  expect_trained(codes, name);
  for (int byte = 0; byte < BYTES; byte++)
    check(std::abs(codes.vref[byte] - table.data_centre) <= 1,
          text("%s: byte %d ladder code %d, data centre %d", name.c_str(), byte, codes.vref[byte],
               table.data_centre));
}

// The model's split tables put the data centre near the middle of the
// ladder, so the 60 mV case moves a corner's ladder axis by ten codes.
void vref_far_centre(const std::string &corner) {
  Table base = corner_table(corner);
  int shift_codes = static_cast<int>(std::lround(60.0 / base.vref_step_mv));
  for (int shift : {shift_codes, -shift_codes}) {
    Table table = base;
    for (int byte = 0; byte < BYTES; byte++)
      for (int wire = 0; wire < WIRES; wire++)
        for (int swap = 0; swap < 2; swap++)
          for (int vref = 0; vref < LADDER; vref++)
            table.window[byte][wire][swap][vref] =
                base.window[byte][wire][swap][std::clamp(vref - shift, 0, LADDER - 1)];
    table.data_centre = base.data_centre + shift;
    check(table.data_centre > 1 && table.data_centre < LADDER - 2,
          text("%s: data centre %d moved off the ladder", corner.c_str(), table.data_centre));
    SliceRun run(table, Setup());
    Codes codes = run.train();
    std::string where = text("%s, data centre %+d codes", corner.c_str(), shift);
    expect_trained(codes, where);
    for (int byte = 0; byte < BYTES; byte++)
      check(std::abs(codes.vref[byte] - table.data_centre) <= 1,
            text("%s: byte %d ladder code %d, data centre %d", where.c_str(), byte,
                 codes.vref[byte], table.data_centre));
  }
}

// Windows every 32 codes whose width peaks at ladder code 12, and whose
// position moves by lean codes for each ladder step. The window of
// eye training then runs past code 0 on one side of the middle code.
Table drifting_windows(const Table &base, int lean, int offset) {
  Table table = base;
  for (int vref = 0; vref < LADDER; vref++) {
    int start = offset + lean * (vref - 16);
    int extra = std::max(0, 6 - std::abs(vref - 12)) / 2;
    Ranges ranges;
    for (int low = start - extra; low < CODES; low += 32) {
      int high = std::min(CODES - 1, low + 19 + 2 * extra);
      if (high >= 0)
        ranges.push_back({std::max(0, low), high});
    }
    for (int byte = 0; byte < BYTES; byte++)
      for (int wire = 0; wire < WIRES; wire++)
        for (int swap = 0; swap < 2; swap++)
          table.window[byte][wire][swap][vref] = ranges;
  }
  table.data_centre = 12;
  return table;
}

void vref_cut_window(const Table &base) {
  // cut above the middle code and whole at the data centre, then cut at
  // the data centre
  struct Drift { int lean, offset; const char *what; } drifts[] = {
    {-1, 2, "cut above the middle"}, {1, 5, "cut at the data centre"}};
  for (const Drift &drift : drifts) {
    Table table = drifting_windows(base, drift.lean, drift.offset);
    SliceRun run(table, Setup());
    Codes codes = run.train();
    expect_trained(codes, drift.what);
    for (int byte = 0; byte < BYTES; byte++) {
      Range window{};
      bool whole = least_whole_window(table, byte, codes.vref[byte], &window);
      int centre = (window.low + window.high) / 2;
      check(std::abs(codes.vref[byte] - table.data_centre) <= 1,
            text("%s: byte %d ladder code %d, data centre %d", drift.what, byte,
                 codes.vref[byte], table.data_centre));
      check(whole && std::abs(codes.strobe[byte] - centre) <= 1,
            text("%s: byte %d strobe %d, least-delay whole window %d:%d", drift.what, byte,
                 codes.strobe[byte], window.low, window.high));
    }
  }
}

void eye_every_phase(const Table &base) {
  const int period = 42, width = 24;
  for (int phase = 0; phase < period; phase += 3) {
    Table table = with_windows(base, [&](int byte, int wire) {
      return periodic(phase + (wire * 5 + byte * 3) % 3 - 1, period, width);
    });
    SliceRun run(table, Setup());
    Codes codes = run.train();
    expect_trained(codes, text("phase %d", phase));
    for (int byte = 0; byte < BYTES; byte++) {
      Range window{};
      bool whole = least_whole_window(table, byte, codes.vref[byte], &window);
      int centre = (window.low + window.high) / 2;
      check(whole && std::abs(codes.strobe[byte] - centre) <= 1,
            text("phase %d byte %d: strobe %d, least-delay whole window %d:%d", phase, byte,
                 codes.strobe[byte], window.low, window.high));
    }
  }
}

void cut_windows(const Table &base) {
  Table table = with_windows(base, [](int, int) { return Ranges{{0, 20}, {45, 70}, {95, 127}}; });
  SliceRun run(table, Setup());
  Codes codes = run.train();
  expect_trained(codes, "windows cut at both ends");
  for (int byte = 0; byte < BYTES; byte++)
    check(std::abs(codes.strobe[byte] - 57) <= 1,
          text("byte %d strobe %d, expected 57 in the whole window 45:70", byte, codes.strobe[byte]));

  // crossings of two and three codes, narrower than the old coarse steps
  Table narrow = with_windows(base, [](int, int) { return Ranges{{0, 20}, {23, 47}, {51, 72}}; });
  SliceRun narrow_run(narrow, Setup());
  Codes narrow_codes = narrow_run.train();
  expect_trained(narrow_codes, "crossings of two and three codes");
  for (int byte = 0; byte < BYTES; byte++)
    check(std::abs(narrow_codes.strobe[byte] - 35) <= 1,
          text("byte %d strobe %d, expected 35 in the whole window 23:47", byte,
               narrow_codes.strobe[byte]));

  // a whole window high in the line, whose edges are bisected near 127
  Table late = with_windows(base, [](int, int) { return Ranges{{0, 62}, {70, 118}, {124, 127}}; });
  SliceRun late_run(late, Setup());
  Codes late_codes = late_run.train();
  expect_trained(late_codes, "whole window high in the line");
  for (int byte = 0; byte < BYTES; byte++)
    check(std::abs(late_codes.strobe[byte] - 94) <= 1,
          text("byte %d strobe %d, expected 94 in the whole window 70:118", byte,
               late_codes.strobe[byte]));

  Table open = with_windows(base, [](int, int) { return Ranges{{0, 127}}; });
  SliceRun open_run(open, Setup());
  Codes open_codes = open_run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(open_codes, byte, NO_EYE, PHASE_EYE, "one window over the whole line");
}

void dead_lanes(const Table &table) {
  Setup stuck;
  stuck.stuck[0][4] = 0;
  SliceRun stuck_run(table, stuck);
  expect_flag(stuck_run.train(), 0, NO_EYE, PHASE_EYE, "byte 0 DQ4 stuck low");

  Setup stopped;
  stopped.strobe_stop_word[1] = 900;
  SliceRun stopped_run(table, stopped);
  Codes codes = stopped_run.train();
  expect_flag(codes, 1, STROBE_LOST, -1, "byte 1 strobe stopped in training");
  check(!(codes.flags[0] & (1u << STROBE_LOST)), "byte 0 flagged for byte 1's strobe");

  Table blind = with_windows(table, [](int, int) { return Ranges{}; });
  SliceRun blind_run(blind, Setup());
  Codes blind_codes = blind_run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(blind_codes, byte, NO_EYE, PHASE_EYE, "no eye at any code");
}

void word_alignment(const Table &table) {
  for (int rotation = 0; rotation < 8; rotation++) {
    Setup setup;
    setup.seed = 100 + rotation;
    setup.latency_bits[0] = 24 + rotation;
    setup.latency_bits[1] = 24 + (rotation * 3 + 1) % 8;
    SliceRun run(table, setup);
    Codes codes = run.train();
    expect_trained(codes, text("start rotation %d", rotation));
    int wrong = run.check_data(false);
    check(wrong == 0, text("start rotation %d: %d data words wrong", rotation, wrong));
  }

  Setup wrong;
  wrong.prbs_for_framing = true;
  SliceRun run(table, wrong);
  Codes codes = run.train();
  for (int byte = 0; byte < BYTES; byte++)
    expect_flag(codes, byte, ALIGNMENT_FAILED, PHASE_ALIGN, "PRBS7 in place of the framing pattern");
}

void unequal_latency(const Table &table) {
  const int latency[][2] = {{24, 35}, {37, 24}, {26, 29}};
  for (const auto &pair : latency) {
    Setup setup;
    setup.latency_bits[0] = pair[0];
    setup.latency_bits[1] = pair[1];
    SliceRun run(table, setup);
    Codes codes = run.train();
    std::string where = text("byte latencies %d and %d bits", pair[0], pair[1]);
    expect_trained(codes, where);
    int wrong = run.check_data(true);
    check(wrong == 0, text("%s: %d data words wrong", where.c_str(), wrong));
  }
}

void code_steps(const Table &table) {
  SliceRun run(table, Setup());
  Codes codes = run.train();
  expect_trained(codes, "code walk");
  check(run.code_jumps() == 0, text("%d code changes of more than one unit a word", run.code_jumps()));
  check(run.unsynced_stops() == 0,
        text("%d measured codes without a resynchronisation", run.unsynced_stops()));
  check(run.early_moves() == 0,
        text("%d code moves before the blanked and counted words", run.early_moves()));
  check(run.resyncs() >= 20, text("only %ld resynchronisations in training", run.resyncs()));
}

void random_start(const Table &table) {
  uint64_t seed = 0x5eed;
  auto next = [&]() {
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return seed;
  };
  for (int trial = 0; trial < 4; trial++) {
    Setup setup;
    setup.seed = next();
    for (int byte = 0; byte < BYTES; byte++) {
      setup.grid_ticks[byte] = static_cast<int>(next() % 8);
      setup.latency_bits[byte] = 24 + static_cast<int>(next() % 8);
    }
    SliceRun run(table, setup);
    Codes codes = run.train();
    std::string where = text("divider start %d (grid %d/%d)", trial, setup.grid_ticks[0],
                             setup.grid_ticks[1]);
    expect_trained(codes, where);
    int wrong = run.check_data(false);
    check(wrong == 0, text("%s: %d data words wrong", where.c_str(), wrong));
  }
}

void margin_drift(const Table &table) {
  SliceRun run(table, Setup());
  Codes codes = run.train();
  expect_trained(codes, "training before the margin check");
  // The drift moves the windows of the byte with the tightest edge by
  // three codes towards that edge, so its strobe stays inside while one
  // probe falls outside.
  int margin = CODES, tight_byte = 0, drift = 0;
  for (int byte = 0; byte < BYTES; byte++)
    for (const Range &range : byte_windows(table, byte, codes.swap[byte], codes.vref[byte]))
      if (codes.strobe[byte] >= range.low && codes.strobe[byte] <= range.high) {
        int low_side = codes.strobe[byte] - range.low, high_side = range.high - codes.strobe[byte];
        if (std::min(low_side, high_side) < margin) {
          margin = std::min(low_side, high_side);
          tight_byte = byte;
          drift = low_side <= high_side ? 3 : -3;
        }
      }
  check(margin > 3 && margin < CODES, text("trained strobe only %d codes inside its window", margin));
  margin -= 2;

  Codes fresh = run.margin_check(margin);
  check(fresh.finished && !fresh.failed && !fresh.margin_fail,
        text("margin check of %d codes failed before any drift (%s)", margin, describe(fresh).c_str()));
  int wrong = run.check_data(false);
  check(wrong == 0, text("%d data words wrong after the margin check", wrong));

  run.drift(tight_byte, drift);
  Codes drifted = run.margin_check(margin);
  check(drifted.finished && !drifted.failed && drifted.margin_fail,
        text("margin check after a drift of %d codes on byte %d (%s)", drift, tight_byte,
             describe(drifted).c_str()));
  wrong = run.check_data(false);
  check(wrong == 0, text("%d data words wrong after the drift", wrong));

  // Retraining takes the least-delay whole window of the drifted lane.
  Table moved = table;
  for (int wire = 0; wire < WIRES; wire++)
    for (int swap = 0; swap < 2; swap++)
      for (int vref = 0; vref < LADDER; vref++) {
        Ranges shifted;
        for (const Range &range : table.window[tight_byte][wire][swap][vref]) {
          Range next{std::max(0, range.low + drift), std::min(CODES - 1, range.high + drift)};
          if (next.low <= next.high)
            shifted.push_back(next);
        }
        moved.window[tight_byte][wire][swap][vref] = shifted;
      }
  Codes again = run.train();
  expect_trained(again, "retraining after the drift");
  Range window{};
  bool whole = least_whole_window(moved, tight_byte, again.vref[tight_byte], &window);
  int centre = (window.low + window.high) / 2;
  check(whole && std::abs(again.strobe[tight_byte] - centre) <= 1,
        text("retrained byte %d strobe %d, least-delay whole window %d:%d after the drift",
             tight_byte, again.strobe[tight_byte], window.low, window.high));
}

void table_reader(const std::string &path) {
  std::ifstream file(path);
  std::stringstream whole;
  whole << file.rdbuf();
  std::string good = whole.str();
  check(!good.empty(), path + " is empty or missing");
  try {
    std::istringstream input(good);
    parse_table(input, "good");
  } catch (const std::exception &error) {
    check(false, std::string("a good table was refused: ") + error.what());
  }

  auto replace_line = [&](const std::string &start, const std::string &with) {
    std::istringstream input(good);
    std::string out, line;
    bool done = false;
    while (std::getline(input, line)) {
      if (!done && line.rfind(start, 0) == 0) {
        done = true;
        if (!with.empty())
          out += with + "\n";
        continue;
      }
      out += line + "\n";
    }
    return out;
  };
  struct Bad { const char *what; std::string text; } bad[] = {
    {"a missing window record", replace_line("window 1 8 1 31", "")},
    {"a garbled number", replace_line("transfer 5 ", "transfer 5 1.2x")},
    {"a repeated transfer code", replace_line("transfer 6 ", "transfer 5 1.0")},
    {"a range running backwards", replace_line("window 0 0 0 0", "window 0 0 0 0 30:20")},
    {"an unknown record", replace_line("corner", "corner typ\nsettling 3")},
    {"a short offset record", replace_line("offset 0 0 r", "offset 0 0 r")},
    {"a missing scalar", replace_line("settle_ns", "")},
    {"an empty file", ""},
  };
  for (const Bad &item : bad) {
    bool refused = false;
    try {
      std::istringstream input(item.text);
      parse_table(input, item.what);
    } catch (const std::exception &) {
      refused = true;
    }
    check(refused, std::string("table with ") + item.what + " was accepted");
  }
}

void transmit_patterns(const Table &table) {
  SliceRun run(table, Setup());
  auto use = [&](Pattern pattern, bool dbi) {
    uint32_t config = run.apb_read(reg::CONFIG) & ~0x30004u;
    run.apb_write(reg::CONFIG, config | (static_cast<uint32_t>(pattern) << 16) | (dbi ? 4u : 0u));
    run.step_words(4);
  };
  auto capture = [&](bool feed) {
    run.transmit(true, feed);
    run.step_words(40);
    run.transmit(false, false);
  };
  const int wires = BYTES * WIRES;

  // PRBS7 on every wire, each from its own seed
  use(PRBS, false);
  capture(false);
  int errors = 0, alike = 0;
  for (int wire = 0; wire < wires; wire++) {
    const auto &bits = run.sent_bits(wire);
    for (size_t n = 7; n < bits.size(); n++)
      if (bits[n] != (bits[n - 7] ^ bits[n - 6]))
        errors++;
    for (int other = 0; other < wire; other++)
      if (run.sent_bits(other) == bits)
        alike++;
  }
  check(run.sent_bits(0).size() >= 300, "too few bits captured");
  check(errors == 0, text("%d bits against x^7 + x^6 + 1 on the PRBS7 wires", errors));
  check(alike == 0, text("%d pairs of wires send the same PRBS7", alike));

  // framing: one frame start shared by all eighteen wires
  use(FRAMING, false);
  capture(false);
  int start = -1, misplaced = 0;
  for (int wire = 0; wire < wires; wire++) {
    const auto &bits = run.sent_bits(wire);
    int found = -1;
    for (int offset = 0; offset < 64 && found < 0; offset++) {
      bool match = true;
      for (size_t n = 0; n < bits.size() && match; n++) {
        size_t position = (n + offset) % 64;
        match = bits[n] == (position < 8 ? (0x0f >> position) & 1 : 0);
      }
      if (match)
        found = offset;
    }
    if (wire == 0)
      start = found;
    if (found < 0 || found != start)
      misplaced++;
  }
  check(misplaced == 0, text("%d wires without the shared framing pattern", misplaced));

  use(STATIC, false);
  capture(false);
  int high = 0;
  for (int wire = 0; wire < wires; wire++)
    for (uint8_t bit : run.sent_bits(wire))
      high += bit;
  check(high == 0, text("%d bits high in the static pattern", high));

  // data through the DBI encoder: at most 4 DQ toggle a beat, and the
  // decoded beats are the words fed, at one offset for all DQ
  use(DATA, true);
  capture(true);
  const auto &words = run.fed_words();
  size_t beats = run.sent_bits(0).size();
  std::vector<std::vector<uint8_t>> decoded(16, std::vector<uint8_t>(beats));
  int toggles_over = 0;
  for (int byte = 0; byte < BYTES; byte++) {
    uint8_t last = 0;
    for (size_t n = 0; n < beats; n++) {
      uint8_t coded = 0;
      for (int lane = 0; lane < 8; lane++)
        coded |= run.sent_bits(byte * WIRES + lane)[n] << lane;
      bool inverted = run.sent_bits(byte * WIRES + 8)[n];
      if (n > 16 && __builtin_popcount(static_cast<unsigned>(coded ^ last)) > 4)
        toggles_over++;
      last = coded;
      for (int lane = 0; lane < 8; lane++)
        decoded[8 * byte + lane][n] = ((coded >> lane) & 1) ^ inverted;
    }
  }
  check(toggles_over == 0, text("%d transmitted beats toggle more than 4 DQ", toggles_over));
  bool placed = false;
  for (size_t offset = 0; offset < 64 && !placed; offset++) {
    bool match = words.size() > 20;
    for (size_t j = 2; j + 2 < words.size() && match; j++)
      for (int dq = 0; dq < 16 && match; dq++)
        for (int k = 0; k < 8 && match; k++) {
          size_t n = offset + 8 * j + k;
          match = n < beats && decoded[dq][n] == ((words[j][dq] >> k) & 1);
        }
    placed = match;
  }
  check(placed, "decoded transmit beats do not follow the words fed");
}

}  // namespace

int main(int argc, char **argv) {
  for (int i = 1; i + 1 < argc; i += 2)
    if (std::string(argv[i]) == "--tables")
      tables_folder = argv[i + 1];

  Table typ;
  try {
    typ = corner_table("typ");
  } catch (const std::exception &error) {
    std::printf("    miss: %s\n", error.what());
    failures++;
  }

  run_case("registers", [&] { registers(typ); });
  run_case("phase_timeouts", [&] { phase_timeouts(typ); });
  run_case("far_end_requests", [&] { far_end_requests(typ); });
  run_case("prbs_injected_errors", [&] { prbs_errors(typ); });
  run_case("dbi_all_transitions", [&] { dbi_transitions(typ); });
  for (const char *corner : CORNERS)
    run_case(std::string("offset_cal_") + corner, [&] { offset_calibration(corner); });
  run_case("offset_cal_far_end_lag", [&] { far_end_lag(typ); });
  run_case("offset_cal_wrong_pattern", [&] { far_end_wrong(typ); });
  run_case("offset_beyond_trim_range", [&] { beyond_range(typ); });
  for (const char *corner : CORNERS)
    for (const char *split : {"_split_up", "_split_down"})
      run_case(std::string("vref_") + corner + split,
               [&] { vref_split(std::string(corner) + split); });
  for (const char *corner : CORNERS)
    run_case(std::string("vref_60mv_") + corner, [&] { vref_far_centre(corner); });
  run_case("vref_cut_window", [&] { vref_cut_window(typ); });
  run_case("eye_every_start_phase", [&] { eye_every_phase(typ); });
  run_case("eye_cut_windows", [&] { cut_windows(typ); });
  run_case("stuck_lane_stopped_strobe_no_eye", [&] { dead_lanes(typ); });
  run_case("word_alignment", [&] { word_alignment(typ); });
  run_case("unequal_byte_latency", [&] { unequal_latency(typ); });
  run_case("code_step_resync", [&] { code_steps(typ); });
  run_case("random_divider_start", [&] { random_start(typ); });
  run_case("margin_check_drift", [&] { margin_drift(typ); });
  run_case("transmit_patterns", [&] { transmit_patterns(typ); });
  run_case("table_reader", [&] { table_reader(tables_folder + "/typ.table"); });

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
