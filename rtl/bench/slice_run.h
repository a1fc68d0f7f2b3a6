// ------------------------------------------------------------------
// slice_run.h  The slice under Verilator with its lane and far end
// ------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "lane_table.h"

class VerilatedContext;
class Vhardix_bench_top;

namespace hardix {

// Firmware's acknowledge latency, in word cycles (1 us at 150 MHz)
constexpr int ACK_CYCLES = 150;

// ------------------------------------------------------------------
// Register map
// ------------------------------------------------------------------
namespace reg {
constexpr uint32_t ID           = 0x000;
constexpr uint32_t CONTROL      = 0x004;
constexpr uint32_t STATUS       = 0x008;
constexpr uint32_t FLAGS        = 0x00c;
constexpr uint32_t REQUEST      = 0x010;
constexpr uint32_t ACK          = 0x014;
constexpr uint32_t ACK_LIMIT    = 0x018;
constexpr uint32_t MARGIN       = 0x01c;
constexpr uint32_t PHASE_LIMIT0 = 0x020;
constexpr uint32_t PHASE_LIMIT1 = 0x024;
constexpr uint32_t PHASE_LIMIT2 = 0x028;
constexpr uint32_t CONFIG       = 0x02c;
constexpr uint32_t CYCLES       = 0x030;
constexpr uint32_t REQUESTS     = 0x034;
constexpr uint32_t BYTE0        = 0x040;
constexpr uint32_t BYTE1        = 0x044;
constexpr uint32_t RANGE0       = 0x048;
constexpr uint32_t RANGE1       = 0x04c;
constexpr uint32_t TRIM         = 0x080;
}  // namespace reg

enum Pattern { DATA = 0, STATIC = 1, PRBS = 2, FRAMING = 3 };

enum Flag {
  OUT_OF_TRIM_RANGE = 0, NO_EYE, NO_VREF_RANGE, STROBE_LOST, ALIGNMENT_FAILED,
  FAR_END_NO_ACK, TIMEOUT, FLAG_COUNT
};

extern const char *const FLAG_NAMES[FLAG_COUNT];

enum Phase { PHASE_IDLE = 0, PHASE_CAL, PHASE_EYE, PHASE_VREF, PHASE_CENTRE,
             PHASE_ALIGN, PHASE_MARGIN };

// ------------------------------------------------------------------
// Lane, far end and firmware settings
// ------------------------------------------------------------------
struct Setup {
  uint64_t seed = 1;
  int      latency_bits[BYTES] = {24, 24};  // far-end bit to sampled slot
  int      grid_ticks[BYTES]   = {3, 5};    // clk300 phase, half-UI ticks
  int      code_shift[BYTES]   = {0, 0};    // drift of every window, codes
  int      stuck[BYTES][WIRES];             // -1 live, else the stuck level
  long     strobe_stop_word[BYTES] = {-1, -1};
  double   offset_extra[BYTES][WIRES][HALVES] = {};

  // far end and firmware
  bool     acknowledge      = true;
  int      ack_cycles       = ACK_CYCLES;
  int      far_lag_words    = 0;      // pattern follows the acknowledge late
  bool     prbs_for_static  = false;  // wrong pattern in calibration
  bool     prbs_for_framing = false;  // wrong pattern in alignment

  Setup();
};

struct Codes {
  bool     finished = false;   // the sequencer reported done
  bool     failed   = false;
  int      phase    = 0;       // phase where it stopped
  uint32_t flags[BYTES] = {};
  int      swap[BYTES] = {};
  int      strobe[BYTES] = {};
  int      vref[BYTES] = {};
  int      rotation[BYTES] = {};
  uint32_t range_mask[BYTES] = {};
  int      trim[BYTES][WIRES][HALVES] = {};
  long     cycles   = 0;
  int      requests = 0;
  bool     margin_fail = false;
};

// ------------------------------------------------------------------
// Run
// ------------------------------------------------------------------
class SliceRun {
 public:
  SliceRun(const Table &table, const Setup &setup);
  ~SliceRun();

  // time
  void     step_words(long words);
  long     word() const { return tick_ / TICKS_PER_WORD; }

  // APB, one access at a time, with PSLVERR returned in error
  void     apb_write(uint32_t address, uint32_t data, bool *error = nullptr);
  uint32_t apb_read(uint32_t address, bool *error = nullptr);

  // sequences, with firmware answering the far-end requests
  Codes    train(long max_words = 40000);
  Codes    margin_check(int margin_codes, long max_words = 20000);
  Codes    read_codes();

  // traffic after training: data words compared at one latency for
  // all sixteen DQ, giving the number of words that disagreed, or -1
  int      check_data(bool dbi, int words = 48);

  // lane changes during a run
  void     drift(int byte, int codes) { setup_.code_shift[byte] += codes; }
  void     far_end(Pattern pattern) { far_pattern_ = pattern; far_next_ = -1; }

  // this die's transmitter: random data words while feeding, and every
  // wire's bits as sent, d0 first, while capturing
  void     transmit(bool capture, bool feed);
  const std::vector<uint8_t> &sent_bits(int wire) const { return tx_bits_[wire]; }
  const std::vector<std::vector<uint8_t>> &fed_words() const { return tx_words_; }

  // monitors
  int      code_jumps() const { return code_jumps_; }
  int      unsynced_stops() const { return unsynced_stops_; }
  int      early_moves() const { return early_moves_; }
  long     resyncs() const { return resyncs_; }
  int      requests_seen() const { return requests_seen_; }

  Vhardix_bench_top &top() { return *top_; }

  static constexpr int TICKS_PER_UI   = 2;
  static constexpr int TICKS_PER_WORD = 16;

 private:
  void     tick();
  void     far_end_bit(long ui);
  int      received_bit(int byte, int wire, long slot, int half);
  double   vote_sum(int byte, int wire, int half, long ui);
  double   gaussian();
  uint64_t random();
  void     answer_request(Pattern pattern);
  Codes    firmware_loop(long max_words);
  void     wait_falling();

  const Table &table_;
  Setup        setup_;
  std::unique_ptr<VerilatedContext>  context_;
  std::unique_ptr<Vhardix_bench_top> top_;

  long     tick_ = 0;
  uint64_t state_;
  double   tau_ns_;

  // far end
  static constexpr int RING = 2048;
  static constexpr int RING_WORDS = RING / 8;
  Pattern  far_pattern_ = DATA;
  Pattern  far_pending_ = DATA;
  long     far_next_    = -1;      // word at which the pending pattern starts
  bool     far_dbi_     = false;
  uint8_t  prbs_state_[BYTES * WIRES];
  uint8_t  bits_[BYTES * WIRES][RING];
  uint8_t  data_[RING_WORDS][16];
  uint8_t  dbi_last_[BYTES] = {};

  // lane state
  int      sampler_code_[BYTES][WIRES][HALVES] = {};
  double   sampler_from_[BYTES][WIRES][HALVES] = {};
  double   sampler_since_ns_[BYTES][WIRES][HALVES] = {};
  bool     cal_on_[BYTES] = {};
  double   cal_since_ns_[BYTES] = {};
  bool     clock_high_[BYTES] = {};

  // firmware and monitors
  bool     irq_last_ = false;
  long     irq_word_ = -1;
  int      requests_seen_ = 0;
  int      last_code_[BYTES] = {};
  long     last_move_word_[BYTES] = {-1000, -1000};
  long     last_reset_word_[BYTES] = {-1000, -1000};
  bool     stop_pending_[BYTES] = {};
  bool     reset_last_[BYTES] = {};
  int      code_jumps_ = 0;
  int      unsynced_stops_ = 0;
  int      early_moves_ = 0;
  long     resyncs_ = 0;

  // received data
  struct Record {
    long    word;
    uint8_t dq[16];
  };
  std::vector<Record> records_;
  bool     recording_ = false;

  // transmitter
  bool     tx_capture_ = false;
  bool     tx_feed_ = false;
  std::vector<uint8_t> tx_bits_[BYTES * WIRES];
  std::vector<std::vector<uint8_t>> tx_words_;
};

// Reference encoder of transition-limiting inversion, one beat
uint8_t dbi_encode(uint8_t last_sent, uint8_t data, bool *inverted);

}  // namespace hardix
