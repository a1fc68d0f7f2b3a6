// ------------------------------------------------------------------
// slice_run.cpp  Lane, far end and firmware around the Verilated slice
// ------------------------------------------------------------------
#include "slice_run.h"

#include <cmath>
#include <cstring>
#include <cstdio>
#include <cstdlib>

#include "Vhardix_bench_top.h"
#include "verilated.h"

namespace hardix {

const char *const FLAG_NAMES[FLAG_COUNT] = {
  "out_of_trim_range", "no_eye", "no_vref_range", "strobe_lost",
  "alignment_failed", "far_end_no_ack", "timeout"
};

// ------------------------------------------------------------------
// Bit fields of Verilator's ports
// ------------------------------------------------------------------
namespace {

template <std::size_t N>
uint32_t field(const VlWide<N> &value, int low, int width) {
  uint32_t result = 0;
  for (int i = 0; i < width; i++) {
    int bit = low + i;
    result |= ((value[bit / 32] >> (bit % 32)) & 1u) << i;
  }
  return result;
}

template <std::size_t N>
void set_field(VlWide<N> &value, int low, int width, uint32_t data) {
  for (int i = 0; i < width; i++) {
    int bit = low + i;
    uint32_t mask = 1u << (bit % 32);
    if ((data >> i) & 1u)
      value[bit / 32] |= mask;
    else
      value[bit / 32] &= ~mask;
  }
}

uint32_t field(uint64_t value, int low, int width) {
  return static_cast<uint32_t>((value >> low) & ((1ull << width) - 1));
}

long wrap(long value, long size) {
  long result = value % size;
  return result < 0 ? result + size : result;
}

// Divider middle node on entering calibration, pad-referred, and the
// level at which it counts as settled
constexpr double DIVIDER_START_MV  = -300.0;
constexpr double DIVIDER_SETTLE_MV = 1.0;

// Far-end transitions reach the sampler through the divider's
// compensation capacitor when the far end is not static.
constexpr double COUPLING_MV = 30.0;

}  // namespace

uint8_t dbi_encode(uint8_t last_sent, uint8_t data, bool *inverted) {
  int toggles = __builtin_popcount(static_cast<unsigned>(last_sent ^ data));
  *inverted = toggles > 4;
  return *inverted ? static_cast<uint8_t>(~data) : data;
}

Setup::Setup() {
  for (auto &byte : stuck)
    for (int &wire : byte)
      wire = -1;
}

// ------------------------------------------------------------------
// Construction and reset
// ------------------------------------------------------------------
SliceRun::SliceRun(const Table &table, const Setup &setup)
    : table_(table), setup_(setup), context_(new VerilatedContext),
      top_(new Vhardix_bench_top(context_.get())) {
  state_  = setup.seed * 0x9e3779b97f4a7c15ull + 0x2545f4914f6cdd1dull;
  tau_ns_ = table.settle_ns / std::log(-DIVIDER_START_MV / DIVIDER_SETTLE_MV);
  for (int wire = 0; wire < BYTES * WIRES; wire++)
    prbs_state_[wire] = static_cast<uint8_t>((wire * 17 + 5) % 127 + 1);
  std::memset(bits_, 0, sizeof bits_);
  std::memset(data_, 0, sizeof data_);

  auto &top = *top_;
  top.clk       = 0;
  top.rst_n     = 0;
  top.tx_rst    = 1;
  top.rx_clk300 = 0;
  top.tx_clk300 = 0;
  top.psel = top.penable = top.pwrite = 0;
  top.paddr = 0;
  top.pwdata = 0;
  top.eval();
  step_words(4);
  top.rst_n = 1;
  step_words(2);
  top.tx_rst = 0;
  step_words(12);
}

SliceRun::~SliceRun() { top_->final(); }

// ------------------------------------------------------------------
// Random numbers
// ------------------------------------------------------------------
uint64_t SliceRun::random() {
  state_ ^= state_ << 13;
  state_ ^= state_ >> 7;
  state_ ^= state_ << 17;
  return state_;
}

double SliceRun::gaussian() {
  double u1 = (static_cast<double>(random() >> 11) + 1.0) / 9007199254740993.0;
  double u2 = static_cast<double>(random() >> 11) / 9007199254740992.0;
  return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

// ------------------------------------------------------------------
// Far end
// ------------------------------------------------------------------
void SliceRun::far_end_bit(long ui) {
  static thread_local uint8_t coded[BYTES * WIRES];
  long word_index = ui / 8;
  int  beat = static_cast<int>(ui % 8);

  if (beat == 0) {
    if (far_next_ >= 0 && word_index >= far_next_) {
      far_pattern_ = far_pending_;
      far_next_ = -1;
    }
    uint8_t *data = data_[wrap(word_index, RING_WORDS)];
    if (far_pattern_ == DATA) {
      for (int dq = 0; dq < 16; dq++)
        data[dq] = static_cast<uint8_t>(random());
      for (int byte = 0; byte < BYTES; byte++) {
        uint8_t lanes[9] = {};
        for (int k = 0; k < 8; k++) {
          uint8_t beat_data = 0;
          for (int lane = 0; lane < 8; lane++)
            beat_data |= ((data[8 * byte + lane] >> k) & 1) << lane;
          bool inverted = false;
          uint8_t sent = beat_data;
          if (far_dbi_) {
            sent = dbi_encode(dbi_last_[byte], beat_data, &inverted);
            dbi_last_[byte] = sent;
          }
          for (int lane = 0; lane < 8; lane++)
            lanes[lane] |= ((sent >> lane) & 1) << k;
          lanes[8] |= static_cast<uint8_t>(inverted) << k;
        }
        if (!far_dbi_)
          lanes[8] = static_cast<uint8_t>(random());
        for (int lane = 0; lane < 9; lane++)
          coded[byte * WIRES + lane] = lanes[lane];
      }
    } else {
      std::memset(data, 0, 16);
    }
  }

  for (int wire = 0; wire < BYTES * WIRES; wire++) {
    uint8_t value = 0;
    switch (far_pattern_) {
      case DATA:
        value = (coded[wire] >> beat) & 1;
        break;
      case STATIC:
        value = 0;
        break;
      case PRBS: {
        uint8_t &state = prbs_state_[wire];
        value = ((state >> 6) ^ (state >> 5)) & 1;
        state = static_cast<uint8_t>(((state << 1) | value) & 0x7f);
        break;
      }
      case FRAMING:
        value = wrap(word_index, 8) == 0 ? (0x0f >> beat) & 1 : 0;
        break;
    }
    bits_[wire][wrap(ui, RING)] = value;
  }
}

void SliceRun::answer_request(Pattern pattern) {
  if (pattern == STATIC && setup_.prbs_for_static)
    pattern = PRBS;
  if (pattern == FRAMING && setup_.prbs_for_framing)
    pattern = PRBS;
  if (setup_.far_lag_words > 0) {
    far_pending_ = pattern;
    far_next_ = word() + setup_.far_lag_words;
  } else {
    far_pattern_ = pattern;
    far_next_ = -1;
  }
}

// ------------------------------------------------------------------
// Lane
// ------------------------------------------------------------------
// In calibration both amplifier inputs see the reference, and a vote is
// the sign of the offset, the trim, the divider's settling error, the far
// end's coupled transitions and noise.
double SliceRun::vote_sum(int byte, int wire, int half, long ui) {
  double now = tick_ * table_.ui_ps / TICKS_PER_UI * 1e-3;
  int    code = sampler_code_[byte][wire][half];
  double target = table_.transfer[code];
  double trim = target + (sampler_from_[byte][wire][half] - target) *
                         std::exp(-(now - sampler_since_ns_[byte][wire][half]) / tau_ns_);
  double divider = DIVIDER_START_MV * std::exp(-(now - cal_since_ns_[byte]) / tau_ns_);
  const uint8_t *line = bits_[byte * WIRES + wire];
  long index = ui - setup_.latency_bits[byte];
  double coupling = COUPLING_MV * (line[wrap(index, RING)] - line[wrap(index - 1, RING)]);
  return table_.offset[byte][wire][half] + setup_.offset_extra[byte][wire][half] + trim +
         divider + coupling + table_.noise_mv * gaussian();
}

// Inside a window the sampler returns the bit sent. Outside it returns
// either that bit or a neighbour, as it would in the crossing. A static
// wire therefore reads right at any code. A stuck wire is stuck at the
// pad, which calibration disconnects.
int SliceRun::received_bit(int byte, int wire, long slot, int half) {
  auto &top = *top_;
  if (cal_on_[byte])
    return vote_sum(byte, wire, half, slot) > 0.0;
  if (setup_.stuck[byte][wire] >= 0)
    return setup_.stuck[byte][wire];

  int swap = (top.swap >> byte) & 1;
  int vref = field(top.vref_code, 5 * byte, 5);
  int code = static_cast<int>(field(top.strobe_code, 7 * byte, 7)) - setup_.code_shift[byte];
  bool good = code >= 0 && code < CODES && table_.inside(byte, wire, swap, vref, code);
  int  later = table_.bit_slip(byte, swap, vref, code);
  long index = slot - setup_.latency_bits[byte] + later + swap;
  const uint8_t *line = bits_[byte * WIRES + wire];
  if (!good && (random() & 1))
    index += (random() & 2) ? 1 : -1;
  return line[wrap(index, RING)];
}

// ------------------------------------------------------------------
// Time
// ------------------------------------------------------------------
// One tick is half a UI. The word clock runs at 16 ticks, every clk300
// at 8 on its own grid, and the far end sends one bit a UI. As in the
// 1:4 tree, bits 0 and 2 of a nibble come from sampler F and bits 1 and
// 3 from sampler R.
void SliceRun::tick() {
  auto &top = *top_;
  tick_++;
  long t = tick_;

  if (t % TICKS_PER_UI == 0)
    far_end_bit(t / TICKS_PER_UI);

  long word_phase = t % TICKS_PER_WORD;
  bool word_rise = word_phase == 0;
  if (word_rise) top.clk = 1;
  if (word_phase == 8) top.clk = 0;

  long tx_phase = wrap(t - 2, 8);
  bool tx_rise = tx_phase == 0;
  bool tx_taken = tx_rise && top.tx_ready;
  if (tx_rise) top.tx_clk300 = 1;
  if (tx_phase == 4) top.tx_clk300 = 0;

  for (int byte = 0; byte < BYTES; byte++) {
    long phase = wrap(t - setup_.grid_ticks[byte], 8);
    bool stopped = setup_.strobe_stop_word[byte] >= 0 && word() >= setup_.strobe_stop_word[byte];
    bool running = !((top.rx_byte_reset >> byte) & 1) && !stopped;
    uint8_t mask = static_cast<uint8_t>(1u << byte);

    if (phase == 4 || !running)
      top.rx_clk300 &= static_cast<uint8_t>(~mask);
    if (phase == 4) {
      long edge_ui = (t + 4 - setup_.grid_ticks[byte]) / TICKS_PER_UI;
      for (int wire = 0; wire < WIRES; wire++) {
        uint32_t nibble = 0;
        for (int i = 0; i < 4; i++)
          nibble |= static_cast<uint32_t>(received_bit(byte, wire, edge_ui - 4 + i, 1 - (i & 1))) << i;
        set_field(top.rx_q, (byte * WIRES + wire) * 4, 4, nibble);
      }
    }
    if (phase == 0 && running)
      top.rx_clk300 |= mask;
  }

  top.eval();

  if (tx_rise && tx_capture_)
    for (int wire = 0; wire < BYTES * WIRES; wire++)
      for (int i = 0; i < 4; i++)
        tx_bits_[wire].push_back(field(top.tx_d, wire * 4 + i, 1));
  if (tx_taken && tx_feed_) {
    std::vector<uint8_t> next(16);
    for (int dq = 0; dq < 16; dq++) {
      next[dq] = static_cast<uint8_t>(random());
      set_field(top.tx_data, 8 * dq, 8, next[dq]);
    }
    tx_words_.push_back(next);
    top.eval();
  }

  if (!word_rise)
    return;

  // samplers follow their trim codes, and the divider starts settling
  // when calibration is entered
  double now = t * table_.ui_ps / TICKS_PER_UI * 1e-3;
  long   current = word();
  for (int byte = 0; byte < BYTES; byte++) {
    bool cal = (top.cal_enable >> byte) & 1;
    if (cal && !cal_on_[byte])
      cal_since_ns_[byte] = now;
    cal_on_[byte] = cal;
    for (int wire = 0; wire < WIRES; wire++)
      for (int half = 0; half < HALVES; half++) {
        int code = field(top.trim, ((byte * WIRES + wire) * 2 + half) * 6, 6);
        int &held = sampler_code_[byte][wire][half];
        if (code != held) {
          double target = table_.transfer[held];
          sampler_from_[byte][wire][half] =
              target + (sampler_from_[byte][wire][half] - target) *
                       std::exp(-(now - sampler_since_ns_[byte][wire][half]) / tau_ns_);
          sampler_since_ns_[byte][wire][half] = now;
          held = code;
        }
      }

    // code walk and resynchronisation
    int code = field(top.strobe_code, 7 * byte, 7);
    bool reset = (top.rx_byte_reset >> byte) & 1;
    if (reset && !reset_last_[byte]) {
      resyncs_++;
      last_reset_word_[byte] = current;
    }
    reset_last_[byte] = reset;
    if (code != last_code_[byte]) {
      if (std::abs(code - last_code_[byte]) > 1)
        code_jumps_++;
      if (last_reset_word_[byte] > last_move_word_[byte] && current - last_reset_word_[byte] < 40)
        early_moves_++;
      last_code_[byte] = code;
      last_move_word_[byte] = current;
      stop_pending_[byte] = true;
    } else if (stop_pending_[byte] && current - last_move_word_[byte] >= 20) {
      stop_pending_[byte] = false;
      if (last_reset_word_[byte] < last_move_word_[byte])
        unsynced_stops_++;
    }
  }

  bool irq = top.irq;
  if (irq && !irq_last_)
    irq_word_ = current;
  irq_last_ = irq;

  if (recording_ && top.rx_data_valid) {
    Record record{current, {}};
    for (int dq = 0; dq < 16; dq++)
      record.dq[dq] = static_cast<uint8_t>(field(top.rx_data, 8 * dq, 8));
    records_.push_back(record);
  }
}

void SliceRun::transmit(bool capture, bool feed) {
  if (capture && !tx_capture_)
    for (auto &bits : tx_bits_)
      bits.clear();
  if (feed && !tx_feed_)
    tx_words_.clear();
  tx_capture_ = capture;
  tx_feed_ = feed;
}

void SliceRun::step_words(long words) {
  for (long i = 0; i < words * TICKS_PER_WORD; i++)
    tick();
}

// ------------------------------------------------------------------
// APB3
// ------------------------------------------------------------------
void SliceRun::wait_falling() {
  do
    tick();
  while (tick_ % TICKS_PER_WORD != 8);
}

void SliceRun::apb_write(uint32_t address, uint32_t data, bool *error) {
  auto &top = *top_;
  wait_falling();
  top.psel = 1;
  top.penable = 0;
  top.pwrite = 1;
  top.paddr = address;
  top.pwdata = data;
  wait_falling();
  top.penable = 1;
  if (error)
    *error = top.pslverr;
  wait_falling();
  top.psel = top.penable = top.pwrite = 0;
}

uint32_t SliceRun::apb_read(uint32_t address, bool *error) {
  auto &top = *top_;
  wait_falling();
  top.psel = 1;
  top.penable = 0;
  top.pwrite = 0;
  top.paddr = address;
  wait_falling();
  top.penable = 1;
  uint32_t value = top.prdata;
  if (error)
    *error = top.pslverr;
  wait_falling();
  top.psel = top.penable = 0;
  return value;
}

// ------------------------------------------------------------------
// Sequences
// ------------------------------------------------------------------
Codes SliceRun::read_codes() {
  Codes codes;
  uint32_t status = apb_read(reg::STATUS);
  codes.finished    = (status & 2) && !(status & 1);
  codes.failed      = status & 4;
  codes.margin_fail = status & 8;
  codes.phase       = (status >> 4) & 7;
  uint32_t flags = apb_read(reg::FLAGS);
  codes.flags[0] = flags & 0x7f;
  codes.flags[1] = (flags >> 8) & 0x7f;
  uint32_t config = apb_read(reg::CONFIG);
  for (int byte = 0; byte < BYTES; byte++) {
    uint32_t value = apb_read(byte ? reg::BYTE1 : reg::BYTE0);
    codes.strobe[byte]     = value & 0x7f;
    codes.vref[byte]       = (value >> 8) & 0x1f;
    codes.rotation[byte]   = (value >> 16) & 7;
    codes.swap[byte]       = (config >> byte) & 1;
    codes.range_mask[byte] = apb_read(byte ? reg::RANGE1 : reg::RANGE0);
  }
  for (int group = 0; group < 9; group++) {
    uint32_t value = apb_read(reg::TRIM + 4 * group);
    for (int k = 0; k < 4; k++) {
      int index = 4 * group + k;
      int byte = index / 18, wire = (index % 18) / 2, half = index % 2;
      codes.trim[byte][wire][half] = (value >> (8 * k)) & 0x3f;
    }
  }
  codes.cycles   = apb_read(reg::CYCLES);
  codes.requests = static_cast<int>(apb_read(reg::REQUESTS));
  return codes;
}

// Firmware: on each request it reads the pattern, sets the far die and
// writes the acknowledge ack_cycles after the interrupt.
Codes SliceRun::firmware_loop(long max_words) {
  long start = word();
  bool pending = false;
  Pattern pattern = DATA;
  long handled = -1;
  long last_poll = word();
  while (word() - start < max_words) {
    step_words(1);
    if (top_->irq && irq_word_ >= 0 && irq_word_ != handled && !pending) {
      pattern = static_cast<Pattern>(apb_read(reg::REQUEST) & 3);
      pending = true;
      handled = irq_word_;
      requests_seen_++;
    }
    if (pending && setup_.acknowledge && word() >= handled + setup_.ack_cycles - 3) {
      answer_request(pattern);
      apb_write(reg::ACK, 1);
      pending = false;
    }
    if (word() - last_poll >= 8) {
      last_poll = word();
      uint32_t status = apb_read(reg::STATUS);
      // progress on stderr while HARDIX_TRACE is set
      if (std::getenv("HARDIX_TRACE"))
        std::fprintf(stderr, "TRACE %ld status %03x byte0 %05x byte1 %05x\n", word(), status,
                apb_read(reg::BYTE0), apb_read(reg::BYTE1));
      if ((status & 2) && !(status & 1))
        return read_codes();
    }
  }
  Codes codes = read_codes();
  codes.finished = false;
  return codes;
}

Codes SliceRun::train(long max_words) {
  apb_write(reg::CONTROL, 1);
  return firmware_loop(max_words);
}

Codes SliceRun::margin_check(int margin_codes, long max_words) {
  apb_write(reg::MARGIN, static_cast<uint32_t>(margin_codes));
  apb_write(reg::CONTROL, 2);
  return firmware_loop(max_words);
}

int SliceRun::check_data(bool dbi, int words) {
  uint32_t config = apb_read(reg::CONFIG);
  apb_write(reg::CONFIG, dbi ? (config | 4u) : (config & ~4u));
  far_dbi_ = dbi;
  far_end(DATA);
  long first = word();
  step_words(48);
  records_.clear();
  recording_ = true;
  step_words(words);
  recording_ = false;
  if (records_.size() + 2 < static_cast<size_t>(words))
    return -1;

  // one latency must hold for every DQ of both bytes
  int best = -1;
  for (long latency = 0; latency < 64; latency++) {
    int wrong = 0;
    for (const Record &record : records_) {
      long sent = record.word - latency;
      if (sent <= first) {
        wrong = static_cast<int>(records_.size());
        break;
      }
      const uint8_t *data = data_[wrap(sent, RING_WORDS)];
      for (int dq = 0; dq < 16; dq++)
        if (record.dq[dq] != data[dq]) {
          wrong++;
          break;
        }
    }
    if (best < 0 || wrong < best)
      best = wrong;
    if (wrong == 0)
      break;
  }
  return best;
}

}  // namespace hardix
