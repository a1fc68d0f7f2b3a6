// ------------------------------------------------------------------
// c_test.cpp  C training library against the Verilated slice
// ------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <exception>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vhardix_bench_top.h"
#include "hardix.h"
#include "bench_checks.h"
#include "slice_run.h"
#include "verilated.h"

using namespace hardix;

namespace {

const char *const TABLES[] = {
  "typ", "typ_split_up", "typ_split_down",
  "slow_hot", "slow_hot_split_up", "slow_hot_split_down",
  "slow_cold", "slow_cold_split_up", "slow_cold_split_down",
  "fast_cold", "fast_cold_split_up", "fast_cold_split_down"};

// case names are printed in a column this wide
constexpr int NAME_WIDTH = 34;

void run_case(const std::string &name, const std::function<void()> &body) {
  hardix::run_case(name, body, NAME_WIDTH);
}

// ------------------------------------------------------------------
// Far die: its own slice, clocked only while it is accessed
// ------------------------------------------------------------------
class FarDie {
 public:
  FarDie() : context_(new VerilatedContext), top_(new Vhardix_bench_top(context_.get())) {
    auto &top = *top_;
    top.clk = 0;
    top.rst_n = 0;
    top.tx_rst = 1;
    top.psel = top.penable = top.pwrite = 0;
    top.eval();
    for (int i = 0; i < 4; i++)
      cycle();
    top.rst_n = 1;
    for (int i = 0; i < 2; i++)
      cycle();
  }
  ~FarDie() { top_->final(); }

  uint32_t access(uint32_t address, uint32_t data, bool write, bool *error) {
    auto &top = *top_;
    top.psel = 1;
    top.penable = 0;
    top.pwrite = write;
    top.paddr = address;
    top.pwdata = data;
    cycle();
    top.penable = 1;
    uint32_t value = top.prdata;
    *error = top.pslverr;
    cycle();
    top.psel = top.penable = top.pwrite = 0;
    cycle();
    return value;
  }

 private:
  void cycle() {
    top_->clk = 1;
    top_->eval();
    top_->clk = 0;
    top_->eval();
  }

  std::unique_ptr<VerilatedContext>  context_;
  std::unique_ptr<Vhardix_bench_top> top_;
};

// ------------------------------------------------------------------
// Platform: both access functions, the reset line and the faults
// ------------------------------------------------------------------
struct Platform {
  SliceRun *run = nullptr;
  FarDie   *far = nullptr;
  Setup     setup;
  long      accesses = 0;       // near and far together
  long      far_accesses = 0;
  long      fail_at = -1;       // access number that the platform fails
  long      first_far = -1;
  bool      far_deaf = false;   // far die takes its CONFIG but never sends
  bool      wrong_identity = false;
};

int near_access(void *context, uint32_t address, uint32_t *value, int write) {
  auto *platform = static_cast<Platform *>(context);
  if (++platform->accesses == platform->fail_at)
    return 1;
  bool error = false;
  if (write)
    platform->run->apb_write(address, *value, &error);
  else
    *value = platform->run->apb_read(address, &error);
  if (platform->wrong_identity && address == HARDIX_REG_ID)
    *value ^= 0x100u;
  return error ? 1 : 0;
}

int near_reset(void *context, int asserted) {
  auto *platform = static_cast<Platform *>(context);
  auto &top = platform->run->top();
  top.rst_n = asserted ? 0 : 1;
  platform->run->step_words(asserted ? 4 : 2);
  return 0;
}

// The far die's transmitter follows its CONFIG.tx_pattern, read back
// from its own register block. The bench's wrong-pattern switches act
// here as they do in the bench's own firmware.
int far_access(void *context, uint32_t address, uint32_t *value, int write) {
  auto *platform = static_cast<Platform *>(context);
  if (platform->first_far < 0)
    platform->first_far = platform->accesses + 1;
  platform->far_accesses++;
  if (++platform->accesses == platform->fail_at)
    return 1;
  bool error = false;
  uint32_t read = platform->far->access(address, write ? *value : 0, write, &error);
  if (!write)
    *value = read;
  if (error)
    return 1;
  if (write && address == HARDIX_REG_CONFIG && !platform->far_deaf) {
    uint32_t config = platform->far->access(HARDIX_REG_CONFIG, 0, false, &error);
    if (error)
      return 1;
    auto pattern = static_cast<Pattern>((config >> HARDIX_CONFIG_TX_PATTERN_SHIFT) & 3u);
    if (pattern == STATIC && platform->setup.prbs_for_static)
      pattern = PRBS;
    if (pattern == FRAMING && platform->setup.prbs_for_framing)
      pattern = PRBS;
    platform->run->far_end(pattern);
  }
  return 0;
}

// ------------------------------------------------------------------
// One library session on a fresh slice
// ------------------------------------------------------------------
// Far die's own swap, DBI and ladder settings, which the library must
// keep when it sets the pattern
constexpr uint32_t FAR_CONFIG = 0x00001406u;

struct Session {
  std::unique_ptr<SliceRun> run;
  FarDie   far;
  Platform platform;
  struct hardix_link link {};
  int      opened = HARDIX_BAD_ARGUMENT;

  Session(const Table &table, const Setup &setup, const hardix_settings *settings = nullptr)
      : run(new SliceRun(table, setup)) {
    platform.run = run.get();
    platform.far = &far;
    platform.setup = setup;
    hardix_port near_port{near_access, near_reset, &platform};
    hardix_port far_port{far_access, nullptr, &platform};
    opened = hardix_open(&link, &near_port, &far_port, settings);
    bool error = false;
    far.access(HARDIX_REG_CONFIG, FAR_CONFIG, true, &error);
    if (error)
      throw std::runtime_error("far die refused its CONFIG");
  }
};

Codes codes_of(const hardix_result &result) {
  Codes codes;
  codes.finished = true;
  codes.failed = result.failed;
  codes.phase = result.phase;
  codes.margin_fail = result.margin_fail;
  for (int byte = 0; byte < BYTES; byte++) {
    codes.flags[byte] = result.flags[byte];
    codes.swap[byte] = result.swap[byte];
    codes.strobe[byte] = result.strobe[byte];
    codes.vref[byte] = result.vref[byte];
    codes.rotation[byte] = result.rotation[byte];
    codes.range_mask[byte] = result.range_mask[byte];
    for (int wire = 0; wire < WIRES; wire++)
      for (int half = 0; half < HALVES; half++)
        codes.trim[byte][wire][half] = result.trim[byte][wire][half];
  }
  codes.cycles = result.cycles;
  codes.requests = static_cast<int>(result.requests);
  return codes;
}

std::string describe(const Codes &codes) {
  return text("failed %d phase %d flags %02x/%02x strobe %d/%d vref %d/%d rotation %d/%d",
              codes.failed, codes.phase, codes.flags[0], codes.flags[1], codes.strobe[0],
              codes.strobe[1], codes.vref[0], codes.vref[1], codes.rotation[0], codes.rotation[1]);
}

int expected_status(const Codes &codes) {
  static const int by_flag[FLAG_COUNT] = {
    HARDIX_OUT_OF_TRIM_RANGE, HARDIX_NO_EYE, HARDIX_NO_VREF_RANGE, HARDIX_STROBE_LOST,
    HARDIX_ALIGNMENT_FAILED, HARDIX_FAR_END_NO_ACK, HARDIX_TIMEOUT};
  for (int flag = 0; flag < FLAG_COUNT; flag++)
    if ((codes.flags[0] | codes.flags[1]) & (1u << flag))
      return by_flag[flag];
  return HARDIX_OK;
}

// Trim code as a signed step count; both zeros are one
int signed_trim(int code) {
  return (code & 32) ? -(code & 31) : (code & 31);
}

// Codes and flags of the library's run against the sequencer's alone.
// The lane's vote noise comes from a random stream that every tick
// draws on, so a firmware with other access timing meets other noise,
// and a sampler near a decision level may then end one trim step away.
// Exact compares every code, Noisy allows that one step, and Stopped
// compares the flags of a run that ended failed, whose codes are those
// reached when it stopped.
enum Compare { EXACT, NOISY, STOPPED };

// Returns the trim codes one step from the sequencer's alone
int compare(const Codes &library, const Codes &alone, Compare mode, const std::string &where) {
  check(alone.finished, where + ": the sequencer alone did not finish");
  check(library.failed == alone.failed && library.phase == alone.phase &&
        library.flags[0] == alone.flags[0] && library.flags[1] == alone.flags[1],
        where + ": library " + describe(library) + ", alone " + describe(alone));
  for (int byte = 0; byte < BYTES; byte++)
    check(library.range_mask[byte] == alone.range_mask[byte],
          where + text(": byte %d range mask 0x%05x, alone 0x%05x", byte,
                       library.range_mask[byte], alone.range_mask[byte]));
  if (mode == STOPPED)
    return 0;

  int differing = 0, one_step = 0;
  for (int byte = 0; byte < BYTES; byte++) {
    if (library.strobe[byte] != alone.strobe[byte] || library.vref[byte] != alone.vref[byte] ||
        library.swap[byte] != alone.swap[byte] || library.rotation[byte] != alone.rotation[byte])
      check(false, where + text(": byte %d codes differ: library %s, alone %s", byte,
                                describe(library).c_str(), describe(alone).c_str()));
    for (int wire = 0; wire < WIRES; wire++)
      for (int half = 0; half < HALVES; half++) {
        int mine = library.trim[byte][wire][half], theirs = alone.trim[byte][wire][half];
        int steps = std::abs(signed_trim(mine) - signed_trim(theirs));
        if (steps == 1)
          one_step++;
        bool same = mode == EXACT ? mine == theirs : steps <= 1;
        if (!same && differing++ < 4)
          std::printf("    trim %d %d %c: library %d, alone %d\n", byte, wire, half ? 'f' : 'r',
                      mine, theirs);
      }
  }
  check(differing == 0, where + text(": %d of 36 trim codes differ%s", differing,
                                     mode == EXACT ? "" : " by more than one step"));
  check(library.requests == alone.requests,
        where + text(": %d far-end requests, alone %d", library.requests, alone.requests));
  return one_step;
}

// The slice held in reset: every output at its reset value
void expect_reset(Session &session, const std::string &where) {
  auto &top = session.run->top();
  check(top.rst_n == 0, where + ": reset not asserted");
  bool trims_clear = true;
  for (int word = 0; word < 7; word++)
    if (top.trim[word] != 0)
      trims_clear = false;
  check(trims_clear && top.strobe_code == 0 && top.cal_enable == 0 && top.irq == 0,
        where + text(": outputs not at reset, strobe 0x%04x cal_enable %d irq %d",
                     static_cast<unsigned>(top.strobe_code), top.cal_enable, top.irq));
  check(session.link.in_reset && !session.link.trained, where + ": handle not marked in reset");
}

Codes alone_train(const Table &table, const Setup &setup,
                  const std::function<void(SliceRun &)> &before = nullptr) {
  SliceRun run(table, setup);
  if (before)
    before(run);
  return run.train();
}

// ------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------
void corner(const std::string &name, bool quiet) {
  Table table = corner_table(name);
  if (quiet)
    table.noise_mv = 0;
  Setup setup;
  Codes alone = alone_train(table, setup);

  Session session(table, setup);
  check(session.opened == HARDIX_OK, text("open returned %d", session.opened));
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  Codes library = codes_of(result);
  check(status == expected_status(alone),
        name + text(": returned %s, the sequencer alone gives %s", hardix_status_name(status),
                    hardix_status_name(expected_status(alone))));
  int one_step = compare(library, alone, quiet ? EXACT : NOISY, name);
  if (status == HARDIX_OK) {
    check(result.phases_seen == 0x3e,
          name + text(": phases seen 0x%02x, expected calibration to alignment", result.phases_seen));
    check(result.requests_served == 3, name + text(": %u requests served", result.requests_served));
    check(session.link.trained, name + ": handle not marked trained");
  }
  // the far die's own settings kept, and its transmitter back on traffic
  bool error = false;
  uint32_t far_config = session.far.access(HARDIX_REG_CONFIG, 0, false, &error);
  check(!error && far_config == FAR_CONFIG,
        name + text(": far die's CONFIG 0x%08x after training, expected 0x%08x", far_config,
                    FAR_CONFIG));
  std::printf("    %s%s: %s, strobe %d/%d, vref %d/%d, %d trims one step off, %u word cycles "
              "(alone %ld), %u polls\n", name.c_str(), quiet ? " without noise" : "",
              hardix_status_name(status), library.strobe[0], library.strobe[1], library.vref[0],
              library.vref[1], one_step, result.cycles, alone.cycles, result.polls);
}

struct Failing {
  std::string name;
  int expected;
  Setup setup;
  std::function<Table(const Table &)> edit;
  hardix_settings settings;
  std::function<void(SliceRun &)> alone_registers;
  bool far_deaf = false;
};

void failing(const Table &typ, const Failing &item) {
  Table table = item.edit ? item.edit(typ) : typ;
  Codes alone = alone_train(table, item.setup, item.alone_registers);
  check(expected_status(alone) == item.expected,
        item.name + text(": the sequencer alone gives %s (%s)",
                         hardix_status_name(expected_status(alone)), describe(alone).c_str()));

  Session session(table, item.setup, &item.settings);
  session.platform.far_deaf = item.far_deaf;
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  check(status == item.expected,
        item.name + text(": returned %s, expected %s", hardix_status_name(status),
                         hardix_status_name(item.expected)));
  check(result.status == status, item.name + ": result holds another status");
  check(!session.link.trained, item.name + ": handle marked trained");
  compare(codes_of(result), alone, STOPPED, item.name);
}

Table with_windows(const Table &base, const std::function<Ranges(int, int, int)> &windows) {
  Table table = base;
  for (int byte = 0; byte < BYTES; byte++)
    for (int wire = 0; wire < WIRES; wire++)
      for (int swap = 0; swap < 2; swap++)
        for (int vref = 0; vref < LADDER; vref++)
          table.window[byte][wire][swap][vref] = windows(byte, wire, vref);
  return table;
}

std::vector<Failing> failing_cases(const Table &typ) {
  std::vector<Failing> list;
  hardix_settings defaults;
  hardix_defaults(&defaults);

  Failing range{"offset_beyond_trim_range", HARDIX_OUT_OF_TRIM_RANGE, Setup(), nullptr, defaults,
                nullptr};
  double largest = std::max(std::fabs(typ.transfer[31]), std::fabs(typ.transfer[63]));
  range.setup.offset_extra[0][3][0] = largest + 30 - typ.offset[0][3][0];
  range.setup.offset_extra[1][5][1] = -largest - 30 - typ.offset[1][5][1];
  list.push_back(range);

  list.push_back({"no_eye_at_any_code", HARDIX_NO_EYE, Setup(),
                  [](const Table &base) {
                    return with_windows(base, [](int, int, int) { return Ranges{}; });
                  },
                  defaults, nullptr});

  Failing stuck{"no_eye_stuck_lane", HARDIX_NO_EYE, Setup(), nullptr, defaults, nullptr};
  stuck.setup.stuck[0][4] = 0;
  list.push_back(stuck);

  // windows that widen towards the top of the ladder, so the widest
  // lies at its end
  list.push_back({"no_vref_range", HARDIX_NO_VREF_RANGE, Setup(),
                  [](const Table &base) {
                    return with_windows(base, [](int, int, int vref) {
                      return Ranges{{50 - vref / 2, 70 + vref / 2}};
                    });
                  },
                  defaults, nullptr});

  Failing lost{"strobe_lost", HARDIX_STROBE_LOST, Setup(), nullptr, defaults, nullptr};
  lost.setup.strobe_stop_word[1] = 900;
  list.push_back(lost);

  Failing framing{"alignment_failed", HARDIX_ALIGNMENT_FAILED, Setup(), nullptr, defaults, nullptr};
  framing.setup.prbs_for_framing = true;
  list.push_back(framing);

  Failing wrong{"far_end_wrong_pattern", HARDIX_FAR_END_NO_ACK, Setup(), nullptr, defaults,
                nullptr};
  wrong.setup.prbs_for_static = true;
  list.push_back(wrong);

  // A far die that never follows its CONFIG leaves the lane on traffic.
  // The sequencer alone sees PRBS7 in place of the static pattern.
  Failing deaf{"far_end_never_follows", HARDIX_FAR_END_NO_ACK, Setup(), nullptr, defaults, nullptr};
  deaf.far_deaf = true;
  deaf.setup.prbs_for_static = true;
  list.push_back(deaf);

  Failing slow{"far_end_past_ack_limit", HARDIX_FAR_END_NO_ACK, Setup(), nullptr, defaults, nullptr};
  slow.settings.ack_limit = 2;
  slow.alone_registers = [](SliceRun &run) { run.apb_write(reg::ACK_LIMIT, 2); };
  list.push_back(slow);

  Failing timeout{"eye_training_timeout", HARDIX_TIMEOUT, Setup(), nullptr, defaults, nullptr};
  timeout.settings.phase_limit[1] = 1;
  timeout.alone_registers = [](SliceRun &run) {
    run.apb_write(reg::PHASE_LIMIT0, (1u << 16) | 128u);
  };
  list.push_back(timeout);
  return list;
}

// A failed access at the given count of the session's accesses
void access_failure(const Table &typ, long fail_at, const std::string &where) {
  Session session(typ, Setup());
  session.platform.fail_at = fail_at;
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  check(status == HARDIX_ACCESS_FAILED,
        where + text(": returned %s", hardix_status_name(status)));
  check(session.platform.accesses == fail_at,
        where + text(": %ld accesses made, the call went on after the failed one",
                     session.platform.accesses));
  expect_reset(session, where);

  // the next call brings the slice up again and trains it
  session.platform.fail_at = -1;
  int again = hardix_train(&session.link, 1200, 25, &result);
  check(again == HARDIX_OK, where + text(": training after the failure returned %s",
                                         hardix_status_name(again)));
}

void access_failures(const Table &typ) {
  Session clean(typ, Setup());
  hardix_result result{};
  int status = hardix_train(&clean.link, 1200, 25, &result);
  check(status == HARDIX_OK, text("clean run returned %s", hardix_status_name(status)));
  long total = clean.platform.accesses;
  long first_far = clean.platform.first_far;
  check(total > 100 && first_far > 0, text("clean run made %ld accesses, first far %ld", total,
                                           first_far));
  std::printf("    clean run: %ld accesses, %ld of them to the far die, first far access %ld\n",
              total, clean.platform.far_accesses, first_far);

  // identity, settings, start, first poll, far die, the middle of
  // training, the results and the far die's return to traffic
  const long counts[] = {1, 4, 8, 9, first_far, first_far + 1, first_far + 2, total / 3,
                         total / 2, total - 40, total - 2, total};
  for (long count : counts)
    access_failure(typ, count, text("access %ld of %ld", count, total));
}

void poll_limit(const Table &typ) {
  hardix_settings settings;
  hardix_defaults(&settings);
  settings.poll_limit = 50;
  Session session(typ, Setup(), &settings);
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  check(status == HARDIX_POLL_LIMIT, text("returned %s", hardix_status_name(status)));
  check(result.polls == 50, text("%u polls made", result.polls));
  expect_reset(session, "poll limit");
}

void wrong_identity(const Table &typ) {
  Session session(typ, Setup());
  session.platform.wrong_identity = true;
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  check(status == HARDIX_WRONG_IDENTITY, text("returned %s", hardix_status_name(status)));
  check(session.platform.accesses == 1, text("%ld accesses after a wrong identity",
                                             session.platform.accesses));
  expect_reset(session, "wrong identity");
}

// A slice reset behind the library's back ignores the margin start
void reset_behind(const Table &typ) {
  Session session(typ, Setup());
  hardix_result result{};
  int status = hardix_train(&session.link, 1200, 25, &result);
  check(status == HARDIX_OK, text("training returned %s", hardix_status_name(status)));
  near_reset(&session.platform, 1);
  near_reset(&session.platform, 0);
  status = hardix_margin_check(&session.link, &result);
  check(status == HARDIX_NOT_STARTED, text("margin check returned %s", hardix_status_name(status)));
  check(result.polls == HARDIX_START_POLLS, text("%u polls made", result.polls));
  expect_reset(session, "margin check never started");
}

void arguments(const Table &typ) {
  struct hardix_link link {};
  hardix_port none{nullptr, nullptr, nullptr};
  check(hardix_open(&link, &none, &none, nullptr) == HARDIX_BAD_ARGUMENT,
        "open accepted a port without access functions");
  hardix_settings settings;
  hardix_defaults(&settings);
  settings.vref_middle = 32;
  Session bad(typ, Setup(), &settings);
  check(bad.opened == HARDIX_BAD_ARGUMENT, "open accepted ladder code 32");

  Session session(typ, Setup());
  hardix_result result{};
  check(hardix_margin_check(&session.link, &result) == HARDIX_NOT_TRAINED,
        "margin check before training not refused");
  check(session.platform.accesses == 0, "margin check before training touched the slice");
}

// Margin check, drift and retraining against the sequencer alone
void margin_and_retrain(const Table &typ) {
  Setup setup;
  const int supply = 1200, temperature = 25;

  // the sequencer alone
  SliceRun alone(typ, setup);
  Codes trained = alone.train();
  int margin = CODES, tight_byte = 0, drift = 0;
  for (int byte = 0; byte < BYTES; byte++) {
    int strobe = trained.strobe[byte], low = strobe, high = strobe;
    auto all = [&](int code) {
      for (int wire = 0; wire < WIRES; wire++)
        if (!typ.inside(byte, wire, trained.swap[byte], trained.vref[byte], code))
          return false;
      return true;
    };
    while (low > 0 && all(low - 1)) low--;
    while (high < CODES - 1 && all(high + 1)) high++;
    int side = std::min(strobe - low, high - strobe);
    if (side < margin) {
      margin = side;
      tight_byte = byte;
      drift = strobe - low <= high - strobe ? 3 : -3;
    }
  }
  check(margin > 3 && margin < CODES, text("trained strobe only %d codes inside its window", margin));
  margin -= 2;
  alone.apb_write(reg::MARGIN, static_cast<uint32_t>(margin));
  Codes alone_fresh = alone.margin_check(margin);
  alone.drift(tight_byte, drift);
  Codes alone_drifted = alone.margin_check(margin);
  Codes alone_again = alone.train();

  // the library
  hardix_settings settings;
  hardix_defaults(&settings);
  settings.margin_codes = static_cast<uint8_t>(margin);
  Session session(typ, setup, &settings);
  hardix_result result{};
  int status = hardix_train(&session.link, supply, temperature, &result);
  check(status == HARDIX_OK, text("training returned %s", hardix_status_name(status)));

  status = hardix_margin_check(&session.link, &result);
  check(status == HARDIX_OK && alone_fresh.finished && !alone_fresh.margin_fail,
        text("margin check of %d codes before any drift returned %s, alone margin_fail %d",
             margin, hardix_status_name(status), alone_fresh.margin_fail));
  check(result.requests_served == 2, text("%u requests served in the margin check",
                                          result.requests_served));
  check(result.phases_seen == (1u << HARDIX_PHASE_MARGIN),
        text("margin check showed phases 0x%02x", result.phases_seen));

  // within the model's steps the margin check decides
  status = hardix_retrain(&session.link, supply, temperature + 5, &result);
  check(status == HARDIX_OK && !result.retrained,
        text("retrain call without drift: %s, retrained %d", hardix_status_name(status),
             result.retrained));

  session.run->drift(tight_byte, drift);
  status = hardix_margin_check(&session.link, &result);
  check(status == HARDIX_MARGIN_FAIL && alone_drifted.margin_fail,
        text("margin check after a drift of %d codes on byte %d returned %s, alone margin_fail %d",
             drift, tight_byte, hardix_status_name(status), alone_drifted.margin_fail));
  check(session.link.trained, "a failed margin probe dropped the trained state");

  status = hardix_retrain(&session.link, supply, temperature, &result);
  check(status == HARDIX_OK && result.retrained && result.requests == 3,
        text("retrain call after the drift: %s, retrained %d, %u requests",
             hardix_status_name(status), result.retrained, result.requests));
  compare(codes_of(result), alone_again, NOISY, "retraining after the drift");

  // a step beyond the model's retrains without a margin check
  status = hardix_retrain(&session.link, supply,
                          temperature + HARDIX_RETRAIN_TEMPERATURE_C + 1, &result);
  check(status == HARDIX_OK && result.retrained && result.requests == 3 &&
        (result.phases_seen & (1u << HARDIX_PHASE_MARGIN)) == 0,
        text("temperature step beyond the limit: %s, retrained %d, phases 0x%02x",
             hardix_status_name(status), result.retrained, result.phases_seen));
}

// Retraining steps, each side of the limit and in both directions
void retrain_steps() {
  struct hardix_link link {};
  hardix_defaults(&link.settings);
  check(hardix_retrain_due(&link, 1200, 25) == 1, "untrained slice not due");

  link.trained = 1;
  link.supply_mv = 1200;
  link.temperature_c = 25;
  link.settings.retrain_supply_mv = 5;
  link.settings.retrain_temperature_c = 20;
  struct Step { int supply, temperature, due; } steps[] = {
    {1200, 25, 0}, {1205, 25, 0}, {1195, 25, 0}, {1206, 25, 1}, {1194, 25, 1},
    {1200, 45, 0}, {1200, 5, 0}, {1200, 46, 1}, {1200, 4, 1}, {1205, 45, 0}};
  for (const Step &step : steps) {
    int due = hardix_retrain_due(&link, step.supply, step.temperature);
    check(due == step.due, text("supply %d mV, temperature %d C: due %d, expected %d",
                                step.supply, step.temperature, due, step.due));
  }

  hardix_defaults(&link.settings);
  check(hardix_retrain_due(&link, 1201, 25) == 1, "1 mV not due at the default supply step");
  check(hardix_retrain_due(&link, 1200, 25 + HARDIX_RETRAIN_TEMPERATURE_C) == 0,
        "the default temperature step itself taken as due");
}

}  // namespace

int main(int argc, char **argv) {
  for (int i = 1; i + 1 < argc; i += 2)
    if (std::string(argv[i]) == "--tables")
      tables_folder = argv[i + 1];

  Table typ;
  bool have_typ = true;
  try {
    typ = corner_table("typ");
  } catch (const std::exception &error) {
    std::printf("    miss: %s\n", error.what());
    failures++;
    have_typ = false;
  }

  for (const char *name : TABLES) {
    run_case(std::string("corner_") + name, [&] { corner(name, false); });
    run_case(std::string("corner_") + name + "_quiet", [&] { corner(name, true); });
  }
  if (have_typ) {
    for (const Failing &item : failing_cases(typ))
      run_case(item.name, [&] { failing(typ, item); });
    run_case("access_failures", [&] { access_failures(typ); });
    run_case("poll_limit", [&] { poll_limit(typ); });
    run_case("wrong_identity", [&] { wrong_identity(typ); });
    run_case("reset_behind_the_library", [&] { reset_behind(typ); });
    run_case("arguments", [&] { arguments(typ); });
    run_case("margin_and_retrain", [&] { margin_and_retrain(typ); });
  }
  run_case("retrain_steps", [&] { retrain_steps(); });

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return failures ? 1 : 0;
}
