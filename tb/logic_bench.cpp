#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <type_traits>
#include <vector>

#include "Vlogic_bench_top.h"
#include "lane_model.h"
#include "verilated.h"

namespace {

constexpr int LANES = 17;  // physical lanes, the spare last
constexpr int LOGICAL_LANES = 16;
constexpr int SPARE = 16;
constexpr int NO_REPAIR = 16;
constexpr int ALL_LANES = (1 << LANES) - 1;
constexpr int ALL_LOGICAL = (1 << LOGICAL_LANES) - 1;
constexpr double PERIOD_PS = 4000.0;  // 250 MHz
constexpr int REF_DIVIDE = 5;         // reference clock at 50 MHz
constexpr double PACKAGE_SKEW_PS = 100.0;

// RX register map
constexpr int ADDRESS_CONTROL = 0x00;
constexpr int ADDRESS_STATUS = 0x01;
constexpr int ADDRESS_TRAINED = 0x02;
constexpr int ADDRESS_NO_WINDOW = 0x03;
constexpr int ADDRESS_VREF0_FAILED = 0x04;
constexpr int ADDRESS_VREF1_FAILED = 0x05;
constexpr int ADDRESS_ALIGN_FAILED = 0x06;
constexpr int ADDRESS_TIMED_OUT = 0x07;
constexpr int ADDRESS_ERRORS_SEEN = 0x08;
constexpr int ADDRESS_CLOCK_VREF = 0x09;
constexpr int ADDRESS_REF_LANE = 0x0b;
constexpr int ADDRESS_SHORT_TIMEOUT = 0x0c;
constexpr int ADDRESS_SPARE = 0x0d;
constexpr int ADDRESS_IDENTITY_FAILED = 0x0e;
constexpr int PAGE_DESKEW = 0x20;
constexpr int PAGE_SLIP = 0x60;
constexpr int PAGE_ERRORS = 0x80;
constexpr int REF_VALID = 0x20;
constexpr int REF_LANE_MASK = 0x1f;

constexpr int CLOCK_VREF_RESET = 64;

constexpr int CONTROL_TRAIN = 1;
constexpr int CONTROL_MONITOR = 2;
constexpr int CONTROL_CLEAR_FLAG = 4;
constexpr int CONTROL_ALIGN = 8;

constexpr int STATUS_BAD_WRITE = 1 << 2;
constexpr int STATUS_RETRAIN = 1 << 3;
constexpr int STATUS_CLOCK_VREF_FAILED = 1 << 4;
constexpr int STATUS_FRAMING_FAILED = 1 << 5;
constexpr int STATUS_CLOCK_DEAD = 1 << 6;
constexpr int STATUS_START_REFUSED = 1 << 7;
constexpr int STATUS_REPAIR_REQUEST = 1 << 8;
constexpr int STATUS_UNREPAIRABLE = 1 << 9;
constexpr int STATUS_IDENTITY_FAILED = 1 << 10;
constexpr int STATUS_REPAIR_SHIFT = 11;

constexpr int SHORT_TIMEOUT_ON = 1 << 8;

// TX register map
constexpr int TX_ADDRESS_PATTERN = 0x00;
constexpr int TX_ADDRESS_STATUS = 0x01;
constexpr int TX_ADDRESS_REPAIR = 0x02;
constexpr int TX_PATTERN_PRBS = 1;

// Sequencer steps as the RTL numbers them
enum Step { STEP_IDLE = 0, STEP_DESKEW1, STEP_VREF, STEP_DESKEW2, STEP_CLOCK_VREF, STEP_SLIP, STEP_FRAMING, STEP_IDENTITY };
const char *STEP_NAMES[] = {"idle", "deskew1", "vref", "deskew2", "clock_vref", "slip", "framing", "identity"};

// Sequencer figures that the time-out checks need (el_train_seq defaults)
constexpr int SETTLE = 16, DWELL = 128, PATTERN_SETTLE = 64, SLIP_SETTLE = 16, SLIP_COMPARE = 64, FRAME_COMPARE = 16;
constexpr int RESTORE_WAIT = 64, QUALIFY_TRIES = 3;
constexpr long SWEEP_WORDS = 256L * (SETTLE + DWELL + 2);  // one deskew sweep, code set and evaluation included
constexpr long CODE_WORDS = SETTLE + DWELL + 3;
constexpr long DESKEW_LIMIT_WORDS = 256L * CODE_WORDS + 64;
constexpr long SHORT_DESKEW_LIMIT_WORDS = DESKEW_LIMIT_WORDS >> 3;
constexpr long VREF_LIMIT_WORDS = 128L * CODE_WORDS + 64;
constexpr long CLOCK_LIMIT_WORDS = 128L * CODE_WORDS + 2 * RESTORE_WAIT + 64;
constexpr long SLIP_LIMIT_WORDS = 32L * (SLIP_SETTLE + SLIP_COMPARE + 3) + QUALIFY_TRIES * (DWELL + SLIP_SETTLE + SLIP_COMPARE + 6) + 64;
constexpr long FRAMING_LIMIT_WORDS = PATTERN_SETTLE + 16L * (SLIP_SETTLE + FRAME_COMPARE + 3) + 64;
constexpr long IDENTITY_LIMIT_WORDS = PATTERN_SETTLE + FRAME_COMPARE + 64;

// The clock monitor's 32 reference cycles, its synchronisers and the handshake take about
// 200 periods, so a clock that the watchdog restarts is back well within this.
constexpr long RESTART_PERIODS = 400;

// Share of the clock pad swing at each end where the clock amplifier is taken not to switch
constexpr double CLOCK_SWING_MARGIN = 0.15;

struct BenchError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// PARAMETER FILES

std::map<std::string, std::vector<double>> read_numbers(const std::string &path, const std::vector<std::string> &keys) {
  std::ifstream input(path);
  if (!input) throw BenchError("cannot read parameter file " + path);
  std::map<std::string, std::vector<double>> found;
  std::string line;
  while (std::getline(input, line)) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    auto equals = line.find('=');
    if (equals == std::string::npos) continue;
    std::string key = line.substr(0, equals);
    key.erase(0, key.find_first_not_of(" \t"));
    key.erase(key.find_last_not_of(" \t") + 1);
    if (std::find(keys.begin(), keys.end(), key) == keys.end()) continue;
    std::istringstream words(line.substr(equals + 1));
    std::string word;
    std::vector<double> values;
    while (words >> word) {
      char *end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
        throw BenchError(path + ": key " + key + " holds " + word + ", which is not a number");
      values.push_back(value);
    }
    found[key] = values;
  }
  for (const auto &key : keys)
    if (!found.count(key)) throw BenchError(path + ": key " + key + " is missing");
  return found;
}

struct Figures {
  std::vector<double> deskew_ps;  // coarse * 128 + fine
  std::vector<double> taps_v;
  double clock_delay_ps = 0, unit_ps = 0, deskew_supply_ps = 0;
  double pad_high_v = 0, pad_low_v = 0;  // TX die's pad levels
  std::vector<double> pulse_v;
  double pulse_step_ps = 0, pulse_start_ps = 0;
};

Figures read_figures(const std::string &tx_path, const std::string &rx_path) {
  Figures figures;
  auto rx = read_numbers(rx_path, {"deskew_ps", "vref_taps_v", "clock_delay_ps", "unit_ps", "deskew_supply_ps"});
  auto tx = read_numbers(tx_path, {"pad_high_v", "pad_low_v", "pulse_v", "pulse_step_ps", "pulse_start_ps"});
  figures.deskew_ps = rx["deskew_ps"];
  figures.taps_v = rx["vref_taps_v"];
  if (figures.deskew_ps.size() != 256) throw BenchError(rx_path + ": deskew_ps needs 256 values");
  if (figures.taps_v.size() != 128) throw BenchError(rx_path + ": vref_taps_v needs 128 values");
  for (const char *key : {"clock_delay_ps", "unit_ps", "deskew_supply_ps"})
    if (rx[key].size() != 1) throw BenchError(rx_path + ": key " + key + " needs one value");
  for (const char *key : {"pad_high_v", "pad_low_v", "pulse_step_ps", "pulse_start_ps"})
    if (tx[key].size() != 1) throw BenchError(tx_path + ": key " + key + " needs one value");
  figures.clock_delay_ps = rx["clock_delay_ps"][0];
  figures.unit_ps = rx["unit_ps"][0];
  figures.deskew_supply_ps = rx["deskew_supply_ps"][0];
  figures.pad_high_v = tx["pad_high_v"][0];
  figures.pad_low_v = tx["pad_low_v"][0];
  figures.pulse_v = tx["pulse_v"];
  figures.pulse_step_ps = tx["pulse_step_ps"][0];
  figures.pulse_start_ps = tx["pulse_start_ps"][0];
  if (figures.unit_ps <= 0 || figures.pulse_step_ps <= 0 || figures.pulse_v.size() < 2)
    throw BenchError("unit_ps, pulse_step_ps or pulse_v out of range");
  return figures;
}

// MEASUREMENTS

// Spread of phases on a circle of one period: the period less the widest gap between them.
double circular_spread(std::vector<double> phases, double period) {
  if (phases.empty() || !(period > 0)) return NAN;
  for (auto &phase : phases) {
    if (!std::isfinite(phase)) return NAN;
    phase = std::fmod(phase, period);
    if (phase < 0) phase += period;
  }
  std::sort(phases.begin(), phases.end());
  double widest = period - phases.back() + phases.front();
  for (size_t i = 1; i < phases.size(); i++) widest = std::max(widest, phases[i] - phases[i - 1]);
  return period - widest;
}

// Middle of the pulse's span above half its settled swing, from its rising 50% point
double eye_centre_ps(const Figures &figures) {
  double half = (figures.pad_high_v - figures.pad_low_v) / 2;
  int first = -1, last = -1;
  for (size_t i = 0; i < figures.pulse_v.size(); i++)
    if (figures.pulse_v[i] >= half) {
      if (first < 0) first = i;
      last = i;
    }
  if (first < 0) throw BenchError("the pulse never reaches half the swing");
  return figures.pulse_start_ps + figures.pulse_step_ps * (first + last) / 2.0;
}

int self_test() {
  int failures = 0;
  auto expect = [&](const char *name, double got, double want) {
    bool good = std::isnan(want) ? std::isnan(got) : std::fabs(got - want) < 1e-9;
    if (!good) {
      failures++;
      std::printf("self test %s: got %g, expected %g\n", name, got, want);
    }
  };
  expect("spread plain", circular_spread({100, 300}, 500), 200);
  expect("spread plain reversed", circular_spread({300, 100}, 500), 200);
  expect("spread across the wrap", circular_spread({10, 20, 490}, 500), 30);
  expect("spread across the wrap reversed", circular_spread({490, 20, 10}, 500), 30);
  expect("spread of negative phases", circular_spread({-10, 15}, 500), 25);
  expect("spread of one lane", circular_spread({250}, 500), 0);
  expect("spread of no lane", circular_spread({}, 500), NAN);
  expect("spread of a garbled phase", circular_spread({100, NAN}, 500), NAN);
  std::printf("self_test_failures = %d\n", failures);
  return failures ? 1 : 0;
}

// BIT FIELDS OF VERILATED PORTS

template <class T>
uint32_t field(const T &value, int lsb, int width) {
  uint64_t mask = (1ull << width) - 1;
  if constexpr (std::is_integral_v<T>) {
    return static_cast<uint32_t>((static_cast<uint64_t>(value) >> lsb) & mask);
  } else {
    int word = lsb / 32, shift = lsb % 32;
    uint64_t pair = value[word];
    if (shift + width > 32) pair |= static_cast<uint64_t>(value[word + 1]) << 32;
    return static_cast<uint32_t>((pair >> shift) & mask);
  }
}

template <class T>
void set_field(T &value, int lsb, int width, uint32_t data) {
  uint64_t mask = (1ull << width) - 1;
  if constexpr (std::is_integral_v<T>) {
    value = static_cast<T>((value & ~(T(mask) << lsb)) | (T(data & mask) << lsb));
  } else if (lsb % 32 + width <= 32) {
    uint32_t word_mask = static_cast<uint32_t>(mask) << (lsb % 32);
    value[lsb / 32] = (value[lsb / 32] & ~word_mask) | ((data << (lsb % 32)) & word_mask);
  } else {
    for (int i = 0; i < width; i++) {
      int bit = lsb + i;
      uint32_t one = (data >> i) & 1u;
      value[bit / 32] = (value[bit / 32] & ~(1u << (bit % 32))) | (one << (bit % 32));
    }
  }
}

// BENCH

struct TracePoint {
  int step, code, errors0, errors1;
};

struct ClockStop {
  int code;      // clock Vref code when the forwarded clock stopped
  long period;
  long periods;  // until it ran again, -1 while stopped
};

struct Setup {
  std::string tx_params, rx_params;
  int seed = 1;
  bool all_lanes = false;  // call the model for every lane on every cycle
  std::vector<double> skew_ps;
};

class Bench {
 public:
  Bench(const Setup &setup, const Figures &figures) : figures_(figures), all_lanes_(setup.all_lanes) {
    if (el_model_open(setup.tx_params.c_str(), setup.rx_params.c_str(), LANES, setup.seed) != 0)
      throw BenchError("the lane model did not open " + setup.tx_params + " and " + setup.rx_params);
    for (int lane = 0; lane < LANES; lane++) {
      skew_[lane] = setup.skew_ps[lane];
      el_model_set_skew(lane, skew_[lane]);
      el_model_set_latency(lane, 0);
      el_model_set_fault(lane, 0);
    }
    el_model_set_drift(0);
    data_random_.seed(setup.seed * 7919u + 17u);
    runt_random_.seed(setup.seed * 104729u + 3u);

    double swing = figures.pad_high_v - figures.pad_low_v;
    double low = figures.pad_low_v + CLOCK_SWING_MARGIN * swing, high = figures.pad_high_v - CLOCK_SWING_MARGIN * swing;
    clock_low_code_ = 128, clock_high_code_ = -1;
    for (int code = 0; code < 128; code++)
      if (figures.taps_v[code] >= low && figures.taps_v[code] <= high) {
        clock_low_code_ = std::min(clock_low_code_, code);
        clock_high_code_ = std::max(clock_high_code_, code);
      }

    context_ = std::make_unique<VerilatedContext>();
    top_ = std::make_unique<Vlogic_bench_top>(context_.get());
    top_->rst_n = 0;
    top_->lane_active = ALL_LANES;
    for (int lane = 0; lane < LANES; lane++) {
      delay_[lane] = lane_delay(lane);
      next_edge_[lane] = delay_[lane];
      fifo_[lane].assign(2, 0);
    }
    run_periods(8);
    top_->rst_n = 1;
    run_periods(16);
  }

  ~Bench() {
    top_->final();
    el_model_close();
  }

  Vlogic_bench_top &top() { return *top_; }
  long period() const { return period_; }
  double skew(int lane) const { return skew_[lane]; }
  const std::vector<TracePoint> &trace(int lane) const { return trace_[lane]; }
  int clock_low_code() const { return clock_low_code_; }
  int clock_high_code() const { return clock_high_code_; }
  bool clock_alive() const { return alive_; }
  const std::vector<ClockStop> &clock_stops() const { return stops_; }
  std::function<void()> on_word;  // runs after every RX word edge

  void set_drift(double drift_ps) {
    drift_ps_ = drift_ps;
    el_model_set_drift(drift_ps);
  }

  // Moves only the elastic buffer's write edge, not the model's sampling point
  void set_write_offset(int lane, double offset_ps) { write_offset_[lane] = offset_ps; }

  void run_periods(long count) {
    for (long i = 0; i < count; i++) step();
  }

  void run_words(long count) {
    if (period_ % 2) step();
    run_periods(2 * count);
  }

  void write(int address, int data) {
    top_->rx_reg_write = 1;
    top_->rx_reg_address = address;
    top_->rx_reg_write_data = data;
    run_words(1);
    top_->rx_reg_write = 0;
  }

  int read(int address) {
    top_->rx_reg_address = address;
    run_words(1);
    return top_->rx_reg_read_data;
  }

  void tx_write(int address, int data) {
    top_->tx_reg_write = 1;
    top_->tx_reg_address = address;
    top_->tx_reg_write_data = data;
    run_words(1);
    top_->tx_reg_write = 0;
  }

  int tx_read(int address) {
    top_->tx_reg_address = address;
    run_words(1);
    return top_->tx_reg_read_data;
  }

  // Starts training (or alignment) and runs until the sequencer is done; false on overrun
  bool train(int control, long word_limit) {
    write(ADDRESS_CONTROL, control);
    run_words(4);
    return finish(word_limit);
  }

  bool finish(long word_limit) {
    for (long words = 0; words < word_limit; words += 64) {
      if (top_->done && !top_->busy) return true;
      run_words(64);
    }
    return top_->done && !top_->busy;
  }

  void set_tx_word(int lane, uint16_t word) { set_field(top_->tx_data, 16 * lane, 16, word); }
  uint16_t rx_word(int logical) { return field(top_->rx_word, 16 * logical, 16); }
  uint16_t random_word() { return static_cast<uint16_t>(data_random_()); }

  int coarse(int lane) { return field(top_->deskew_coarse, lane, 1); }
  int fine(int lane) { return field(top_->deskew_fine, 7 * lane, 7); }
  int vref(int lane, int sampler) { return sampler ? field(top_->vref1, 7 * lane, 7) : field(top_->vref0, 7 * lane, 7); }
  double deskew_ps(int lane) { return figures_.deskew_ps[coarse(lane) * 128 + fine(lane)]; }

 private:
  double lane_delay(int lane) {
    return figures_.clock_delay_ps + figures_.deskew_ps[coarse(lane) * 128 + fine(lane)] + drift_ps_ + write_offset_[lane];
  }

  uint32_t active_lanes() {
    if (all_lanes_ || !top_->busy) return ALL_LANES;
    switch (top_->train_step) {
      case STEP_DESKEW1:
      case STEP_VREF:
      case STEP_CLOCK_VREF:
        return 1u << top_->train_lane;
      case STEP_DESKEW2:
        // the next lane runs too, so that its model history is whole when its turn comes
        return (3u << top_->train_lane) & ALL_LANES;
      case STEP_SLIP:
        return ((3u << top_->train_lane) | (1u << top_->ref_lane)) & ALL_LANES;
      default:
        return ALL_LANES;
    }
  }

  void fire_lanes(uint32_t lanes) {
    uint32_t clocked = lanes;
    for (int lane = 0; lane < LANES; lane++)
      if (lanes >> lane & 1) {
        uint8_t byte = 0;
        if (!fifo_[lane].empty()) {
          byte = fifo_[lane].front();
          fifo_[lane].pop_front();
        }
        next_edge_[lane] += PERIOD_PS;
        if (lost_edge_[lane]) {
          // the byte arrives but no write edge takes it
          if (top_->lane_active >> lane & 1) el_model_word(lane, byte);
          clocked &= ~(1u << lane);
          lost_edge_[lane] = false;
        } else {
          set_field(top_->model_tx_byte, 8 * lane, 8, byte);
        }
      }
    top_->clk_lane = clocked;
    top_->eval();
  }

  // Runt pulses as the clock amplifier stops and starts reach the shared byte divider and each
  // lane's path in different numbers, so at a restart every lane's write clock gains an edge,
  // loses one, or neither. A gained edge writes a byte of zeros without a model call.
  void runts() {
    std::uniform_int_distribution<int> pick(-1, 1);
    for (int lane = 0; lane < LANES; lane++) {
      int runt = pick(runt_random_);
      if (runt < 0) lost_edge_[lane] = true;
      if (runt > 0) {
        auto active = top_->lane_active;
        top_->lane_active = active & ~(1u << lane);
        top_->clk_lane = 1u << lane;
        top_->eval();
        top_->clk_lane = 0;
        top_->eval();
        top_->lane_active = active;
      }
    }
  }

  uint32_t due_lanes(double end) {
    uint32_t lanes = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (next_edge_[lane] < end) lanes |= 1u << lane;
    return lanes;
  }

  // The clock amplifier toggles only while the clock Vref tap lies inside the clock pad's swing.
  // The register's asynchronous reset holds the reset code from power-up, which Verilator's
  // edge-triggered resets do not model until a clock has run.
  bool clock_running() {
    int code = top_->rst_n ? top_->clock_vref : CLOCK_VREF_RESET;
    return el_model_clock_alive() != 0 && code >= clock_low_code_ && code <= clock_high_code_;
  }

  // One 250 MHz period: shared clocks rise at its start, lane clocks where their delay puts them.
  // Only rising edges clock the RTL, so a falling edge shares its eval with the next rising one.
  void step() {
    bool alive = clock_running();
    bool tx_word_edge = period_ % 2 == 0;
    bool rx_word_edge = alive && rx_divider_ == 0;
    double start = period_ * PERIOD_PS, end = start + PERIOD_PS;

    bool restarted = alive && !alive_;
    if (alive != alive_) {
      if (!alive)
        stops_.push_back({top_->rst_n ? int(top_->clock_vref) : CLOCK_VREF_RESET, period_, -1});
      else if (!stops_.empty())
        stops_.back().periods = period_ - stops_.back().period;
      alive_ = alive;
    }

    for (int lane = 0; lane < LANES; lane++) {
      double delay = lane_delay(lane);
      if (delay != delay_[lane]) {
        next_edge_[lane] += delay - delay_[lane];
        delay_[lane] = delay;
      }
    }

    top_->clk_tx_byte = 1;
    top_->clk_tx_word = tx_word_edge;
    if (alive) {
      top_->clk_rx_byte = 1;
      top_->clk_rx_word = rx_word_edge;
      rx_divider_ ^= 1;
    }
    top_->clk_ref = period_ % REF_DIVIDE < REF_DIVIDE / 2 + 1;
    top_->clk_lane = 0;
    top_->eval();

    for (int lane = 0; lane < LANES; lane++) fifo_[lane].push_back(field(top_->tx_byte, 8 * lane, 8));

    if (rx_word_edge) after_word_edge();

    top_->clk_tx_byte = 0;
    top_->clk_rx_byte = 0;
    if (restarted) runts();
    if (alive) {
      uint32_t lanes = due_lanes(end);
      fire_lanes(lanes);
      lanes = due_lanes(end);
      while (lanes) {
        top_->clk_lane = 0;
        top_->eval();
        fire_lanes(lanes);
        lanes = due_lanes(end);
      }
    } else {
      // The data keep arriving while the RX clocks stand still, and those bits are lost
      for (int lane = 0; lane < LANES; lane++)
        while (next_edge_[lane] < end) {
          uint8_t byte = 0;
          if (!fifo_[lane].empty()) {
            byte = fifo_[lane].front();
            fifo_[lane].pop_front();
          }
          if (top_->lane_active >> lane & 1) el_model_word(lane, byte);
          next_edge_[lane] += PERIOD_PS;
        }
      top_->eval();
    }
    period_++;
  }

  void after_word_edge() {
    if (top_->trace_valid)
      trace_[top_->train_lane].push_back({top_->train_step, top_->trace_code, top_->trace_errors0, top_->trace_errors1});

    // The pattern request reaches the TX register block as a sideband write would
    if (top_->tx_reg_write == 0 && top_->tx_pattern_request != pattern_sent_) {
      top_->tx_reg_write = 1;
      top_->tx_reg_address = 0;
      top_->tx_reg_write_data = top_->tx_pattern_request;
      pattern_sent_ = top_->tx_pattern_request;
      sideband_pending_ = true;
    } else if (sideband_pending_) {
      top_->tx_reg_write = 0;
      sideband_pending_ = false;
    }

    top_->lane_active = active_lanes();
    if (on_word) on_word();
  }

  const Figures &figures_;
  bool all_lanes_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vlogic_bench_top> top_;
  long period_ = 0;
  double skew_[LANES] = {};
  double delay_[LANES] = {};
  double next_edge_[LANES] = {};
  double write_offset_[LANES] = {};
  double drift_ps_ = 0;
  std::deque<uint8_t> fifo_[LANES];
  std::vector<TracePoint> trace_[LANES];
  int pattern_sent_ = 0;
  bool sideband_pending_ = false;
  int clock_low_code_ = 0, clock_high_code_ = 127;
  int rx_divider_ = 0;  // RX word clock, divided from the forwarded clock
  bool alive_ = true;
  std::vector<ClockStop> stops_;
  std::mt19937 data_random_;
  std::mt19937 runt_random_;
  bool lost_edge_[LANES] = {};
};

// CASES

struct Result {
  std::vector<std::string> misses;
  void check(bool good, const std::string &miss) {
    if (!good) misses.push_back(miss);
  }
};

std::string lanes_text(int mask) {
  std::string text;
  for (int lane = 0; lane < LANES; lane++)
    if (mask >> lane & 1) text += (text.empty() ? "" : ",") + std::to_string(lane);
  return text.empty() ? "none" : text;
}

// The longest training that the sequencer's step time-outs allow: every lane run to its limits,
// each one taking the reference and losing it after its clock Vref search
constexpr long TRAIN_WORD_LIMIT = (LANES * (3 * DESKEW_LIMIT_WORDS + VREF_LIMIT_WORDS + CLOCK_LIMIT_WORDS + SLIP_LIMIT_WORDS + 8) +
                                   2 * PATTERN_SETTLE + FRAMING_LIMIT_WORDS + IDENTITY_LIMIT_WORDS) * 101 / 100;
constexpr long ALIGN_WORD_LIMIT = 200000;

struct Context {
  Setup setup;
  Figures figures;
  Figures cross_figures;
  std::string trace_path;
  std::string codes_path;
  int trace_lane = 0;
  int lanes_trained = -1;
  int spare_trained = -1;
  double lane_skew_ui = NAN;
  int clock_vref_code = -1;
  int clock_vref_expected = -1;
  std::map<int, int> repair_delivered;  // lost lane, logical lanes delivering their own words
};

// Physical lane that carries a logical lane under a repair index
int physical_lane(int logical, int repair) { return logical >= repair ? logical + 1 : logical; }

// Logical lanes whose words all arrive in order over a run of random data words; each
// logical lane sends its own words, so a lane carrying a neighbour's words is caught
int check_data(Bench &bench, int logical, Result &result, const std::string &label) {
  bench.write(ADDRESS_CONTROL, 0);
  bench.run_words(PATTERN_SETTLE + 16);
  constexpr int WORDS = 256, SEARCH = 64;
  std::vector<std::vector<uint16_t>> sent(WORDS + SEARCH, std::vector<uint16_t>(LOGICAL_LANES));
  std::vector<std::vector<uint16_t>> received(WORDS + SEARCH, std::vector<uint16_t>(LOGICAL_LANES));
  for (int n = 0; n < WORDS + SEARCH; n++) {
    for (int lane = 0; lane < LOGICAL_LANES; lane++) {
      sent[n][lane] = bench.random_word();
      bench.set_tx_word(lane, sent[n][lane]);
    }
    bench.run_words(1);
    for (int lane = 0; lane < LOGICAL_LANES; lane++) received[n][lane] = bench.rx_word(lane);
  }
  int first = -1;
  for (int lane = 0; lane < LOGICAL_LANES && first < 0; lane++)
    if (logical >> lane & 1) first = lane;
  if (first < 0) {
    result.check(false, label + ": no logical lane to check");
    return 0;
  }
  int latency = -1;
  for (int k = 0; k < SEARCH && latency < 0; k++) {
    bool all = true;
    for (int n = SEARCH; n < WORDS + SEARCH && all; n++) all = received[n][first] == sent[n - k][first];
    if (all) latency = k;
  }
  if (latency < 0) {
    result.check(false, label + ": logical lane " + std::to_string(first) + " delivers no sent word sequence");
    return 0;
  }
  int wrong = 0;
  for (int lane = 0; lane < LOGICAL_LANES; lane++) {
    if (!(logical >> lane & 1)) continue;
    for (int n = SEARCH; n < WORDS + SEARCH; n++)
      if (received[n][lane] != sent[n - latency][lane]) {
        wrong |= 1 << lane;
        break;
      }
  }
  result.check(wrong == 0, label + ": logical lanes " + lanes_text(wrong) + " deliver other words than logical lane " + std::to_string(first));
  return logical & ~wrong;
}

// Monitor on for a number of words; returns the summed error counters of every lane
long monitor_errors(Bench &bench, long words, int &errors_seen) {
  bench.write(ADDRESS_CONTROL, CONTROL_MONITOR);
  bench.run_words(words);
  errors_seen = bench.read(ADDRESS_ERRORS_SEEN) | (bench.read(ADDRESS_SPARE) >> 6 & 1) << SPARE;
  long total = 0;
  for (int lane = 0; lane < LANES; lane++) total += bench.read(PAGE_ERRORS + lane);
  return total;
}

struct Flags {
  int trained, no_window, vref0_failed, vref1_failed, align_failed, timed_out, status;
  int repair() const { return status >> STATUS_REPAIR_SHIFT & 0x1f; }
};

// Lane masks over all 17 lanes, the spare's bits taken from its own register
Flags read_flags(Bench &bench) {
  int spare = bench.read(ADDRESS_SPARE);
  auto with_spare = [&](int mask, int bit) { return mask | (spare >> bit & 1) << SPARE; };
  return {with_spare(bench.read(ADDRESS_TRAINED), 0), with_spare(bench.read(ADDRESS_NO_WINDOW), 1),
          with_spare(bench.read(ADDRESS_VREF0_FAILED), 2), with_spare(bench.read(ADDRESS_VREF1_FAILED), 3),
          with_spare(bench.read(ADDRESS_ALIGN_FAILED), 4), with_spare(bench.read(ADDRESS_TIMED_OUT), 5),
          bench.read(ADDRESS_STATUS)};
}

void check_all_trained(Bench &bench, Result &result, int expect_trained) {
  Flags flags = read_flags(bench);
  result.check(flags.trained == expect_trained, "trained lanes " + lanes_text(flags.trained) + ", expected " + lanes_text(expect_trained));
  const std::pair<const char *, int> named[] = {{"no window", flags.no_window}, {"sampler 0 Vref failed", flags.vref0_failed},
                                                {"sampler 1 Vref failed", flags.vref1_failed}, {"alignment failed", flags.align_failed},
                                                {"timed out", flags.timed_out}};
  for (const auto &[name, mask] : named)
    result.check((mask & expect_trained) == 0, std::string(name) + " on lanes " + lanes_text(mask & expect_trained));
}

// What the host does on a repair request: the TX takes the RX's index, then the lanes are
// aligned again and the identity check runs. Returns the repair index in use.
int follow_repair(Bench &bench, Result &result, const std::string &label) {
  for (int round = 0; round < 2; round++) {
    int status = bench.read(ADDRESS_STATUS);
    if (!(status & STATUS_REPAIR_REQUEST)) break;
    int index = status >> STATUS_REPAIR_SHIFT & 0x1f;
    bench.tx_write(TX_ADDRESS_REPAIR, index);
    result.check(bench.tx_read(TX_ADDRESS_REPAIR) == index, label + ": TX repair index " + std::to_string(index) + " not taken");
    result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), label + ": alignment after the repair did not finish");
  }
  int status = bench.read(ADDRESS_STATUS);
  result.check(!(status & STATUS_REPAIR_REQUEST), label + ": repair request still set");
  result.check(!(status & STATUS_IDENTITY_FAILED),
               label + ": identity check failed on logical lanes " + lanes_text(bench.read(ADDRESS_IDENTITY_FAILED)));
  return status >> STATUS_REPAIR_SHIFT & 0x1f;
}

// Logical lanes whose physical lane is trained
int logical_trained(Bench &bench) {
  Flags flags = read_flags(bench);
  int logical = 0;
  for (int lane = 0; lane < LOGICAL_LANES; lane++)
    if (flags.trained >> physical_lane(lane, flags.repair()) & 1) logical |= 1 << lane;
  return logical;
}

double lane_skew_ui(Bench &bench, const Figures &figures, int trained) {
  std::vector<double> phases;
  for (int lane = 0; lane < LANES; lane++)
    if (trained >> lane & 1) phases.push_back(figures.clock_delay_ps + bench.deskew_ps(lane) - bench.skew(lane));
  return circular_spread(phases, figures.unit_ps) / figures.unit_ps;
}

void write_trace(Bench &bench, int lane, const std::string &path) {
  std::ofstream output(path);
  if (!output) throw BenchError("cannot write trace file " + path);
  output << "# step code errors0 errors1 (errors over 1024 bits of each sampler)\n";
  for (const auto &point : bench.trace(lane))
    output << STEP_NAMES[std::min(point.step, 7)] << " " << point.code << " " << point.errors0 << " " << point.errors1 << "\n";
  output << "chosen lane " << lane << "\n";
  output << "chosen deskew " << bench.coarse(lane) << " " << bench.fine(lane) << "\n";
  output << "chosen vref " << bench.vref(lane, 0) << " " << bench.vref(lane, 1) << "\n";
  output << "chosen clock_vref " << int(bench.top().clock_vref) << "\n";
}

void write_codes(Bench &bench, const std::string &path) {
  std::ofstream output(path);
  if (!output) throw BenchError("cannot write codes file " + path);
  int trained = read_flags(bench).trained;
  output << "# lane trained coarse fine vref0 vref1 slip skew_ps (lane 16 is the spare)\n";
  for (int lane = 0; lane < LANES; lane++)
    output << "lane " << lane << " " << (trained >> lane & 1) << " " << bench.coarse(lane) << " " << bench.fine(lane) << " "
           << bench.vref(lane, 0) << " " << bench.vref(lane, 1) << " " << bench.read(PAGE_SLIP + lane) << " "
           << bench.skew(lane) << "\n";
  output << "clock_vref " << int(bench.top().clock_vref) << "\n";
}

// Trains until the lane's Vref search ends and writes its codes. The sequencer writes a lane's
// Vref page only as the lane starts and during its own search, so the rest of the training
// leaves these codes as they are.
void write_vref_codes(Bench &bench, int lane, const std::string &path) {
  bool searched = false, ended = false;
  bench.on_word = [&] {
    if (!bench.top().busy) return;
    int now = bench.top().train_lane;
    if (now == lane && bench.top().train_step == STEP_VREF) searched = true;
    else if (now > lane || searched) ended = true;
  };
  bench.write(ADDRESS_CONTROL, CONTROL_TRAIN);
  bench.run_words(4);
  for (long words = 0; !ended && words < TRAIN_WORD_LIMIT && !(bench.top().done && !bench.top().busy); words++)
    bench.run_words(1);
  bench.on_word = nullptr;
  if (!ended) throw BenchError("training did not get past lane " + std::to_string(lane) + "'s Vref search");

  // the last code reaches the register a word after the search ends
  bench.run_words(2);
  Flags flags = read_flags(bench);
  std::ofstream output(path);
  if (!output) throw BenchError("cannot write codes file " + path);
  output << "# lane searched no_window vref0_failed vref1_failed vref0 vref1\n";
  output << "lane " << lane << " " << searched << " " << (flags.no_window >> lane & 1) << " " << (flags.vref0_failed >> lane & 1)
         << " " << (flags.vref1_failed >> lane & 1) << " " << bench.vref(lane, 0) << " " << bench.vref(lane, 1) << "\n";
}

void case_nominal(Context &context, Bench &bench, Result &result) {
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_all_trained(bench, result, ALL_LANES);
  Flags flags = read_flags(bench);
  int trained = flags.trained;
  context.lanes_trained = __builtin_popcount(logical_trained(bench));
  context.spare_trained = trained >> SPARE & 1;
  context.lane_skew_ui = lane_skew_ui(bench, context.figures, trained);
  context.clock_vref_code = bench.read(ADDRESS_CLOCK_VREF);
  context.clock_vref_expected = (bench.clock_low_code() + bench.clock_high_code()) / 2;
  result.check(!(flags.status & STATUS_CLOCK_VREF_FAILED), "clock Vref search failed");
  result.check(!(flags.status & (STATUS_REPAIR_REQUEST | STATUS_UNREPAIRABLE | STATUS_IDENTITY_FAILED)) && flags.repair() == NO_REPAIR,
               "repair status " + std::to_string(flags.status >> 8) + " with every lane trained");
  result.check(std::abs(context.clock_vref_code - context.clock_vref_expected) <= 1,
               "clock Vref code " + std::to_string(context.clock_vref_code) + ", expected " + std::to_string(context.clock_vref_expected));
  result.check(!bench.top().clock_dead, "clock flagged dead");
  if (!context.trace_path.empty()) write_trace(bench, context.trace_lane, context.trace_path);
  if (!context.codes_path.empty()) write_codes(bench, context.codes_path);

  int seen = 0;
  long errors = monitor_errors(bench, 2048, seen);
  result.check(errors == 0 && seen == 0, "monitor counted " + std::to_string(errors) + " errors on lanes " + lanes_text(seen));

  // Write edges moved across the read edge, a sixteenth of a period at a time.
  // The counters run on from the monitored words, so only what they gain here counts.
  int before[LANES];
  for (int lane = 0; lane < LANES; lane++) before[lane] = bench.read(PAGE_ERRORS + lane);
  for (int step = 1; step <= 16; step++) {
    for (int lane = 0; lane < LANES; lane++) bench.set_write_offset(lane, step * PERIOD_PS / 16);
    bench.run_words(64);
  }
  errors = 0;
  int erring = 0;
  for (int lane = 0; lane < LOGICAL_LANES; lane++) {
    int after = bench.read(PAGE_ERRORS + lane);
    errors += after - before[lane];
    if (after != before[lane] || after == 0xffff) erring |= 1 << lane;
  }
  result.check(erring == 0, "elastic buffer: " + std::to_string(errors) + " errors on lanes " + lanes_text(erring) +
                                " while the write edge crossed the read edge");

  check_data(bench, ALL_LOGICAL, result, "data");
}

// Every lane's words arrive 0 to 15 bits late in turn, and the lanes are aligned again at each
void align_at_each_phase(Bench &bench, Result &result, const std::function<void(Result &)> &check) {
  for (int phase = 0; phase < 16; phase++) {
    for (int lane = 0; lane < LANES; lane++) el_model_set_latency(lane, phase);
    Result phase_result;
    phase_result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment did not finish");
    check(phase_result);
    for (const auto &miss : phase_result.misses) result.misses.push_back("phase " + std::to_string(phase) + " " + miss);
  }
}

void case_word_boundary(Bench &bench, Result &result, bool trained_already) {
  if (!trained_already) result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  int trained = read_flags(bench).trained;
  align_at_each_phase(bench, result, [&](Result &phase_result) {
    int now = read_flags(bench).trained;
    phase_result.check(now == trained, "aligned lanes " + lanes_text(now));
    check_data(bench, logical_trained(bench), phase_result, "words");
  });

  // Lanes up to 8 bits before and 7 bits after the reference, which keeps slip 16
  int ref = bench.read(ADDRESS_REF_LANE) & REF_LANE_MASK;
  for (int lane = 0; lane < LANES; lane++) el_model_set_latency(lane, (8 + 5 * (lane - ref) + 16 * LANES) % 16);
  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "mixed phases: alignment did not finish");
  int now = read_flags(bench).trained;
  result.check(now == trained, "mixed phases: aligned lanes " + lanes_text(now));
  int below = 0, above = 0;
  for (int lane = 0; lane < LANES; lane++) {
    int slip = bench.read(PAGE_SLIP + lane);
    below += slip < 16;
    above += slip > 16;
  }
  result.check(below > 0 && above > 0, "mixed phases: slips not on both sides of the reference");
  check_data(bench, logical_trained(bench), result, "mixed phases: words");
}

// A lane with no window is given up after its first deskew sweep, neither sooner nor later
void check_one_sweep(Result &result, const std::string &label, long start_word, long end_word) {
  long spent = end_word - start_word;
  result.check(start_word >= 0 && end_word > start_word && spent >= SWEEP_WORDS && spent <= SWEEP_WORDS + 16,
               label + " given up after " + std::to_string(spent) + " words, one sweep is " + std::to_string(SWEEP_WORDS));
}

// A lane that fails training raises a repair request with its own index
void check_repair_request(Bench &bench, Result &result, int lane) {
  Flags flags = read_flags(bench);
  result.check((flags.status & STATUS_REPAIR_REQUEST) && flags.repair() == lane,
               "repair request " + std::string(flags.status & STATUS_REPAIR_REQUEST ? "for lane " + std::to_string(flags.repair()) : "missing") +
                   ", lane " + std::to_string(lane) + " expected");
  result.check(!(flags.status & STATUS_UNREPAIRABLE), "flagged unrepairable with one lane lost");
}

void case_no_window(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 5;
  el_model_set_fault(LANE, 1);
  long start_word = -1, end_word = -1;
  bench.on_word = [&] {
    if (!bench.top().busy) return;
    if (bench.top().train_lane == LANE && bench.top().train_step == STEP_DESKEW1 && start_word < 0) start_word = bench.period() / 2;
    if (bench.top().train_lane == LANE + 1 && end_word < 0) end_word = bench.period() / 2;
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  Flags flags = read_flags(bench);
  result.check(flags.no_window == 1 << LANE, "no-window flags on lanes " + lanes_text(flags.no_window));
  check_one_sweep(result, "lane", start_word, end_word);
  check_repair_request(bench, result, LANE);
}

void case_vref_failed(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 9;
  el_model_set_fault(LANE, 2);
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  Flags flags = read_flags(bench);
  result.check(flags.vref1_failed == 1 << LANE, "sampler 1 Vref flags on lanes " + lanes_text(flags.vref1_failed));
  result.check(flags.vref0_failed == 0, "sampler 0 Vref flags on lanes " + lanes_text(flags.vref0_failed));
  result.check(flags.no_window == 0, "no-window flags on lanes " + lanes_text(flags.no_window));
  check_repair_request(bench, result, LANE);
}

void case_dead_lane(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 0;
  el_model_set_fault(LANE, 3);
  long start_word = -1, end_word = -1;
  bench.on_word = [&] {
    if (!bench.top().busy) return;
    if (bench.top().train_lane == LANE && bench.top().train_step == STEP_DESKEW1 && start_word < 0) start_word = bench.period() / 2;
    if (bench.top().train_lane == LANE + 1 && end_word < 0) end_word = bench.period() / 2;
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  Flags flags = read_flags(bench);
  result.check(flags.no_window == 1 << LANE, "no-window flags on lanes " + lanes_text(flags.no_window));
  check_one_sweep(result, "dead lane", start_word, end_word);
  int ref = bench.read(ADDRESS_REF_LANE);
  result.check((ref & REF_VALID) && (ref & REF_LANE_MASK) != LANE, "reference lane " + std::to_string(ref & REF_LANE_MASK));
  check_repair_request(bench, result, LANE);
  follow_repair(bench, result, "repair");
  check_data(bench, ALL_LOGICAL, result, "data");
}

void case_dead_clock(Context &, Bench &bench, Result &result) {
  bench.run_words(256);
  result.check(!bench.top().clock_dead, "live clock flagged dead");

  // stopped while the sequencer waits for the TX pattern
  bench.write(ADDRESS_CONTROL, CONTROL_TRAIN);
  bench.run_words(16);
  result.check(bench.top().busy, "training did not start");
  el_model_set_fault(0, 4);
  result.check(el_model_clock_alive() == 0, "model still reports a live clock");
  bench.run_periods(2000);
  result.check(bench.top().clock_dead, "dead clock not flagged within 2000 periods");
  result.check(bench.top().busy && bench.top().trained == 0, "sequencer moved on without a clock");

  el_model_set_fault(0, 0);
  bench.run_periods(RESTART_PERIODS);
  result.check(!bench.top().clock_dead, "clock_dead still set after the clock returned");
  result.check(!(bench.read(ADDRESS_STATUS) & STATUS_CLOCK_DEAD), "clock dead status still set after the clock returned");
  result.check(bench.finish(TRAIN_WORD_LIMIT), "training did not finish after the clock returned");
  check_all_trained(bench, result, ALL_LANES);
  check_data(bench, ALL_LOGICAL, result, "data");
}

// The chosen code must be the centre of a passing run of the last deskew sweep that touches
// neither end of its coarse setting, since a run cut by an end code is centred off the eye
void check_chosen_run(Bench &bench, Result &result, int lane) {
  std::string name = "lane " + std::to_string(lane);
  std::vector<int> pass(256, -1);
  for (const auto &point : bench.trace(lane))
    if (point.step == STEP_DESKEW2 && point.code >= 0 && point.code < 256) pass[point.code] = point.errors0 == 0 && point.errors1 == 0;
  int chosen = bench.coarse(lane) * 128 + bench.fine(lane);
  if (pass[chosen] != 1) {
    result.check(false, name + " chose code " + std::to_string(chosen) + ", which failed its last sweep");
    return;
  }
  int low = chosen, high = chosen;
  while (low % 128 > 0 && pass[low - 1] == 1) low--;
  while (high % 128 < 127 && pass[high + 1] == 1) high++;
  result.check(low % 128 > 0 && high % 128 < 127,
               name + " chose a run from fine " + std::to_string(low % 128) + " to " + std::to_string(high % 128) + ", which touches an end code");
  result.check(chosen == low + (high - low) / 2, name + " chose fine " + std::to_string(chosen % 128) + ", not the centre of its run from " +
                                                     std::to_string(low % 128) + " to " + std::to_string(high % 128));
}

void case_straddle(Context &context, Bench &bench, Result &result) {
  for (int lane : {3, 4}) {
    const auto &trace = bench.trace(lane);
    int trained = read_flags(bench).trained;
    result.check(trained >> lane & 1, "lane " + std::to_string(lane) + " not trained");
    // the first sweep must pass at the end code of coarse 0 (lane 3) or at its code 0 (lane 4)
    int end_code = lane == 3 ? 127 : 0;
    bool straddled = false;
    for (const auto &point : trace)
      if (point.step == STEP_DESKEW1 && point.code == end_code && point.errors0 == 0 && point.errors1 == 0) straddled = true;
    result.check(straddled, "lane " + std::to_string(lane) + " window does not reach coarse 0 code " + std::to_string(end_code));
    check_chosen_run(bench, result, lane);
  }
  int trained = read_flags(bench).trained;
  double spread = lane_skew_ui(bench, context.figures, trained);
  result.check(spread <= 0.1, "sampling points spread " + std::to_string(spread) + " UI");
}

void case_arrival_phase(Context &context, Bench &bench, Result &result) {
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  Flags flags = read_flags(bench);
  result.check(flags.trained == ALL_LANES, "untrained arrival phases (lane n at n/17 UI): lanes " + lanes_text(ALL_LANES & ~flags.trained));
  double spread = lane_skew_ui(bench, context.figures, flags.trained);
  result.check(spread <= 0.1, "sampling points spread " + std::to_string(spread) + " UI");
}

void case_cross_corner(Context &context, Bench &bench, Result &result) {
  result.check(context.setup.tx_params != context.setup.rx_params, "TX and RX parameter files are the same file");
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_all_trained(bench, result, ALL_LANES);
  int seen = 0;
  long errors = monitor_errors(bench, 1024, seen);
  result.check(errors == 0, "monitor counted " + std::to_string(errors) + " errors");
  check_data(bench, ALL_LOGICAL, result, "data");
}

void case_drift(Context &context, Bench &bench, Result &result) {
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training at 1.14 V did not finish");
  int seen = 0;
  long errors = monitor_errors(bench, 512, seen);
  result.check(errors == 0, "errors before the supply change: " + std::to_string(errors));

  // 1.26 V moves the sampling point earlier by the deskew cell's supply figure
  bench.set_drift(-context.figures.deskew_supply_ps);
  bench.run_words(2048);
  errors = 0;
  for (int lane = 0; lane < LANES; lane++) errors += bench.read(PAGE_ERRORS + lane);
  seen = bench.read(ADDRESS_ERRORS_SEEN);
  int status = bench.read(ADDRESS_STATUS);
  result.check(errors > 0, "no errors counted at 1.26 V");
  result.check(seen != 0, "no lane flagged at 1.26 V");
  result.check(status & STATUS_RETRAIN, "no retrain request at 1.26 V");
  result.check(bench.top().retrain_request, "retrain request output low at 1.26 V");

  result.check(bench.train(CONTROL_TRAIN | CONTROL_MONITOR, TRAIN_WORD_LIMIT), "retraining did not finish");
  check_all_trained(bench, result, ALL_LANES);
  bench.run_words(2048);
  errors = 0;
  for (int lane = 0; lane < LANES; lane++) errors += bench.read(PAGE_ERRORS + lane);
  status = bench.read(ADDRESS_STATUS);
  result.check(errors == 0, "errors after retraining: " + std::to_string(errors));
  result.check(!(status & STATUS_RETRAIN), "retrain request still set after retraining");
}

void case_register(Context &, Bench &bench, Result &result) {
  auto status = [&] { return bench.read(ADDRESS_STATUS); };
  result.check(!(status() & STATUS_BAD_WRITE), "flag set after reset");
  result.check(!(status() & STATUS_START_REFUSED), "start refused flag set after reset");

  // alignment needs a reference lane, and must not turn into a full training
  bench.write(ADDRESS_CONTROL, CONTROL_ALIGN);
  bench.run_words(4);
  result.check(!bench.top().busy, "align request before any reference started the sequencer");
  result.check(status() & STATUS_START_REFUSED, "align request before any reference not flagged");
  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  result.check(!(status() & STATUS_START_REFUSED), "start refused flag not cleared");

  bench.write(ADDRESS_SHORT_TIMEOUT, SHORT_TIMEOUT_ON | 6);
  result.check(bench.read(ADDRESS_SHORT_TIMEOUT) == (SHORT_TIMEOUT_ON | 6), "short time-out register not taken");
  bench.write(ADDRESS_SHORT_TIMEOUT, SHORT_TIMEOUT_ON | LANES);
  result.check(bench.read(ADDRESS_SHORT_TIMEOUT) == (SHORT_TIMEOUT_ON | 6), "short time-out for a lane beyond the last taken");
  result.check(status() & STATUS_BAD_WRITE, "short time-out for a lane beyond the last not flagged");
  bench.write(ADDRESS_SHORT_TIMEOUT, 0);
  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);

  bench.write(PAGE_DESKEW + 3, 0x0085);
  result.check(bench.read(PAGE_DESKEW + 3) == 0x85, "valid deskew write not taken");
  result.check(!(status() & STATUS_BAD_WRITE), "valid write flagged");

  bench.write(PAGE_DESKEW + 3, 0x0155);
  result.check(bench.read(PAGE_DESKEW + 3) == 0x85, "deskew value above its field taken");
  result.check(status() & STATUS_BAD_WRITE, "deskew value above its field not flagged");

  // the lane field reaches the spare and no further
  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  bench.write(PAGE_DESKEW + SPARE, 0x0046);
  result.check(bench.read(PAGE_DESKEW + SPARE) == 0x46, "spare's deskew write not taken");
  result.check(!(status() & STATUS_BAD_WRITE), "spare's deskew write flagged");
  bench.write(PAGE_DESKEW + LANES, 0x0046);
  result.check(status() & STATUS_BAD_WRITE, "deskew write to lane 17 not flagged");
  result.check(bench.read(PAGE_DESKEW + LANES) == 0, "deskew of lane 17 reads other than 0");

  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  result.check(!(status() & STATUS_BAD_WRITE), "flag not cleared");
  bench.write(0x7f, 1);
  result.check(status() & STATUS_BAD_WRITE, "write to an unmapped address not flagged");

  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  bench.write(ADDRESS_TRAINED, 0xffff);
  result.check(bench.read(ADDRESS_TRAINED) == 0, "read-only register taken");
  result.check(status() & STATUS_BAD_WRITE, "write to a read-only register not flagged");

  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  bench.write(ADDRESS_CLOCK_VREF, 0x80);
  result.check(bench.read(ADDRESS_CLOCK_VREF) == 64, "clock Vref above its field taken");
  result.check(status() & STATUS_BAD_WRITE, "clock Vref above its field not flagged");

  bench.write(ADDRESS_CONTROL, CONTROL_CLEAR_FLAG);
  bench.write(ADDRESS_CONTROL, CONTROL_TRAIN);
  bench.run_words(4);
  bench.write(PAGE_DESKEW + 7, 0x0010);
  result.check(status() & STATUS_BAD_WRITE, "code write during training not flagged");
  bench.write(ADDRESS_CONTROL, CONTROL_TRAIN);
  bench.run_words(2);
  result.check(status() & STATUS_START_REFUSED, "train request during training not flagged");

  result.check((bench.tx_read(TX_ADDRESS_STATUS) & 1) == 0, "TX flag set after reset");
  bench.tx_write(TX_ADDRESS_PATTERN, 4);
  result.check(bench.tx_read(TX_ADDRESS_PATTERN) != 4, "TX pattern 4 taken");
  result.check(bench.tx_read(TX_ADDRESS_STATUS) & 1, "TX pattern 4 not flagged");
  bench.tx_write(TX_ADDRESS_STATUS, 1);

  // the repair index is refused while mission data flows
  bench.tx_write(TX_ADDRESS_PATTERN, 0);
  bench.tx_write(TX_ADDRESS_REPAIR, 5);
  result.check(bench.tx_read(TX_ADDRESS_REPAIR) == NO_REPAIR, "TX repair index taken with mission data flowing");
  result.check(bench.tx_read(TX_ADDRESS_STATUS) & 1, "TX repair write with mission data flowing not flagged");
  bench.tx_write(TX_ADDRESS_STATUS, 1);
  bench.tx_write(TX_ADDRESS_PATTERN, TX_PATTERN_PRBS);
  bench.tx_write(TX_ADDRESS_REPAIR, 5);
  result.check(bench.tx_read(TX_ADDRESS_REPAIR) == 5, "TX repair index not taken with PRBS flowing");
  bench.tx_write(TX_ADDRESS_REPAIR, NO_REPAIR + 1);
  result.check(bench.tx_read(TX_ADDRESS_REPAIR) == 5, "TX repair index beyond the spare taken");
  result.check(bench.tx_read(TX_ADDRESS_STATUS) & 1, "TX repair index beyond the spare not flagged");
  bench.tx_write(TX_ADDRESS_REPAIR, NO_REPAIR);
  bench.tx_write(TX_ADDRESS_STATUS, 1);
  result.check((bench.tx_read(TX_ADDRESS_STATUS) & 1) == 0, "TX flag not cleared");
  bench.tx_write(TX_ADDRESS_STATUS, 2);
  result.check(bench.tx_read(TX_ADDRESS_STATUS) & 1, "TX status write with bit 1 set not flagged");
}

// CLOCK VREF SEARCH, REFERENCE LOSS, TIME-OUT AND ALIGNMENT RETRY

// Every stop of the forwarded clock lies outside the clock pad's swing and ends within the
// watchdog's time, and the search leaves a running clock at the middle of the swing
void case_clock_vref_search(Bench &bench, Result &result, bool trained_already) {
  if (!trained_already) result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  int low = bench.clock_low_code(), high = bench.clock_high_code();
  int below = 0, above = 0;
  for (const auto &stop : bench.clock_stops()) {
    std::string name = "clock stop at code " + std::to_string(stop.code);
    result.check(stop.code < low || stop.code > high, name + " inside the swing (codes " + std::to_string(low) + " to " + std::to_string(high) + ")");
    result.check(stop.periods >= 0 && stop.periods <= RESTART_PERIODS,
                 name + (stop.periods < 0 ? " never restarted" : " restarted after " + std::to_string(stop.periods) + " periods"));
    below += stop.code < low;
    above += stop.code > high;
  }
  result.check(below == 1 && above == 1, "clock stopped " + std::to_string(below) + " times below the swing and " + std::to_string(above) +
                                             " times above, once each expected");
  int code = bench.top().clock_vref;
  int expected = (low + high) / 2;
  result.check(bench.clock_alive() && !bench.top().clock_dead, "clock not running after training");
  result.check(std::abs(code - expected) <= 1, "clock Vref code " + std::to_string(code) + ", expected " + std::to_string(expected));
  result.check(!(bench.read(ADDRESS_STATUS) & STATUS_CLOCK_VREF_FAILED), "clock Vref search failed");
}

// Lane 0 trains, becomes the reference, and then sticks low from its clock Vref search on
void case_reference_lost(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 0;
  bool swept = false, stuck = false;
  bench.on_word = [&] {
    if (!bench.top().busy || bench.top().train_lane != LANE) return;
    if (bench.top().train_step == STEP_DESKEW2) swept = true;
    if (swept && !stuck && bench.top().train_step == STEP_CLOCK_VREF) {
      el_model_set_fault(LANE, 3);
      stuck = true;
    }
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  result.check(stuck, "lane " + std::to_string(LANE) + " never reached the clock Vref search");
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  Flags flags = read_flags(bench);
  result.check(flags.no_window == 1 << LANE, "no-window flags on lanes " + lanes_text(flags.no_window));
  result.check(!(flags.status & STATUS_FRAMING_FAILED), "framing failed");
  result.check(!(flags.status & STATUS_CLOCK_VREF_FAILED), "clock Vref search failed");
  int ref = bench.read(ADDRESS_REF_LANE);
  result.check((ref & REF_VALID) && (ref & REF_LANE_MASK) != LANE,
               "reference lane " + std::to_string(ref & REF_LANE_MASK) + (ref & REF_VALID ? "" : ", not valid"));
  int code = bench.read(ADDRESS_CLOCK_VREF);
  int expected = (bench.clock_low_code() + bench.clock_high_code()) / 2;
  result.check(std::abs(code - expected) <= 1, "clock Vref code " + std::to_string(code) + ", expected " + std::to_string(expected));
  check_repair_request(bench, result, LANE);
  follow_repair(bench, result, "repair");
  check_data(bench, ALL_LOGICAL, result, "data");
}

// A short time-out on one lane overruns its first sweep, and the sequencer goes on
void case_timeout(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 6;
  bench.write(ADDRESS_SHORT_TIMEOUT, SHORT_TIMEOUT_ON | LANE);
  result.check(bench.read(ADDRESS_SHORT_TIMEOUT) == (SHORT_TIMEOUT_ON | LANE), "short time-out register not taken");
  long start_word = -1, end_word = -1;
  bench.on_word = [&] {
    if (!bench.top().busy) return;
    if (bench.top().train_lane == LANE && bench.top().train_step == STEP_DESKEW1 && start_word < 0) start_word = bench.period() / 2;
    if (bench.top().train_lane == LANE + 1 && end_word < 0) end_word = bench.period() / 2;
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  Flags flags = read_flags(bench);
  result.check(flags.timed_out == 1 << LANE, "timed-out flags on lanes " + lanes_text(flags.timed_out));
  int other = flags.no_window | flags.vref0_failed | flags.vref1_failed | flags.align_failed;
  result.check(other == 0, "other flags on lanes " + lanes_text(other));
  long spent = end_word - start_word;
  result.check(start_word >= 0 && end_word > start_word && spent >= SHORT_DESKEW_LIMIT_WORDS && spent <= SHORT_DESKEW_LIMIT_WORDS + 16,
               "lane given up after " + std::to_string(spent) + " words, short time-out " + std::to_string(SHORT_DESKEW_LIMIT_WORDS));
  check_repair_request(bench, result, LANE);
  follow_repair(bench, result, "repair");
  check_data(bench, ALL_LOGICAL, result, "data");
}

// Lane 7 turns noisy at its bit slip, and alignment alone is asked for again
void case_align_retry(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 7;
  bool swept = false, noisy = false;
  bench.on_word = [&] {
    if (!bench.top().busy || bench.top().train_lane != LANE) return;
    if (bench.top().train_step == STEP_DESKEW2) swept = true;
    if (swept && !noisy && bench.top().train_step == STEP_SLIP) {
      el_model_set_fault(LANE, 1);
      noisy = true;
    }
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  Flags flags = read_flags(bench);
  result.check(flags.trained == (ALL_LANES & ~(1 << LANE)) && flags.align_failed == 1 << LANE,
               "after training: trained " + lanes_text(flags.trained) + ", alignment failed " + lanes_text(flags.align_failed));
  check_repair_request(bench, result, LANE);
  follow_repair(bench, result, "repair");

  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment with the lane noisy did not finish");
  flags = read_flags(bench);
  result.check(flags.trained == (ALL_LANES & ~(1 << LANE)) && flags.align_failed == 1 << LANE,
               "noisy: trained " + lanes_text(flags.trained) + ", alignment failed " + lanes_text(flags.align_failed));
  result.check(flags.repair() == LANE && !(flags.status & (STATUS_REPAIR_REQUEST | STATUS_IDENTITY_FAILED)),
               "noisy: repair status " + std::to_string(flags.status >> 8));

  check_data(bench, ALL_LOGICAL, result, "noisy: data");

  // an alignment leaves the repaired lane on the spare with its flag, and a training takes it back
  el_model_set_fault(LANE, 0);
  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment with the lane healthy did not finish");
  flags = read_flags(bench);
  result.check(flags.trained == (ALL_LANES & ~(1 << LANE)) && flags.align_failed == 1 << LANE && flags.repair() == LANE &&
                   !(flags.status & (STATUS_REPAIR_REQUEST | STATUS_IDENTITY_FAILED)),
               "healthy, aligned: trained " + lanes_text(flags.trained) + ", alignment failed " + lanes_text(flags.align_failed) +
                   ", repair status " + std::to_string(flags.status >> 8));
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training with the lane healthy did not finish");
  check_all_trained(bench, result, ALL_LANES);
  result.check(follow_repair(bench, result, "healthy") == NO_REPAIR, "repair kept with every lane trained");
  check_data(bench, ALL_LOGICAL, result, "data");
}


// LANE REPAIR

// One data lane dead from the start: repaired onto the spare, and every logical lane then
// delivers its own identity word and its own data words at each of the 16 word phases.
// Returns the logical lanes that delivered at every phase.
int case_repair(Context &, Bench &bench, Result &result, int lost) {
  el_model_set_fault(lost, 3);
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_all_trained(bench, result, ALL_LANES & ~(1 << lost));
  Flags flags = read_flags(bench);
  result.check(flags.no_window == 1 << lost, "no-window flags on lanes " + lanes_text(flags.no_window));
  check_repair_request(bench, result, lost);
  result.check(follow_repair(bench, result, "repair") == lost, "repair index not lane " + std::to_string(lost));
  result.check(bench.read(ADDRESS_SPARE) >> 7 & 1, "spare not in use after the repair");
  int ref = bench.read(ADDRESS_REF_LANE);
  result.check((ref & REF_VALID) && (ref & REF_LANE_MASK) != lost, "reference lane " + std::to_string(ref & REF_LANE_MASK));

  int delivered = ALL_LOGICAL;
  align_at_each_phase(bench, result, [&](Result &phase_result) {
    int status = bench.read(ADDRESS_STATUS);
    int identity = bench.read(ADDRESS_IDENTITY_FAILED);
    phase_result.check(!(status & (STATUS_IDENTITY_FAILED | STATUS_REPAIR_REQUEST)) && (status >> STATUS_REPAIR_SHIFT) == lost,
                       "repair status " + std::to_string(status >> 8) + ", identity failed on logical lanes " + lanes_text(identity));
    delivered &= ~identity & check_data(bench, ALL_LOGICAL, phase_result, "words");
  });
  return __builtin_popcount(delivered);
}

// The spare dead and every data lane healthy: no repair, the spare flagged and idle
void case_spare_dead(Context &, Bench &bench, Result &result) {
  el_model_set_fault(SPARE, 3);
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_all_trained(bench, result, ALL_LOGICAL);
  Flags flags = read_flags(bench);
  result.check(flags.no_window == 1 << SPARE, "no-window flags on lanes " + lanes_text(flags.no_window));
  result.check(!(flags.status & (STATUS_REPAIR_REQUEST | STATUS_UNREPAIRABLE | STATUS_IDENTITY_FAILED)) && flags.repair() == NO_REPAIR,
               "repair status " + std::to_string(flags.status >> 8));
  int seen = 0;
  long errors = monitor_errors(bench, 1024, seen);
  result.check(errors == 0 && seen == 0 && !bench.top().retrain_request,
               "monitor counted " + std::to_string(errors) + " errors on lanes " + lanes_text(seen));
  check_data(bench, ALL_LOGICAL, result, "data");
}

// Two lost lanes, or a lost lane and a lost spare: flagged unrepairable, the others running
void case_unrepairable(Context &, Bench &bench, Result &result, int first, int second) {
  el_model_set_fault(first, 3);
  el_model_set_fault(second, 3);
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  int lost = (1 << first) | (1 << second);
  check_all_trained(bench, result, ALL_LANES & ~lost);
  Flags flags = read_flags(bench);
  result.check((flags.status & STATUS_UNREPAIRABLE) && !(flags.status & (STATUS_REPAIR_REQUEST | STATUS_IDENTITY_FAILED)) &&
                   flags.repair() == NO_REPAIR,
               "repair status " + std::to_string(flags.status >> 8) + ", unrepairable expected");
  check_data(bench, ALL_LOGICAL & ~lost, result, "data");
}

// The TX repair index left unwritten after the RX asked for it: the identity check flags the
// logical lanes from the lost one up, and the repair completes once the TX takes the index
void case_repair_unwritten(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 7;
  el_model_set_fault(LANE, 3);
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  check_repair_request(bench, result, LANE);
  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment without the TX index did not finish");
  int status = bench.read(ADDRESS_STATUS);
  int identity = bench.read(ADDRESS_IDENTITY_FAILED);
  int expected = ALL_LOGICAL & ~((1 << LANE) - 1);
  result.check((status & STATUS_IDENTITY_FAILED) && identity == expected,
               "identity check flagged logical lanes " + lanes_text(identity) + ", expected " + lanes_text(expected));
  result.check(status & STATUS_REPAIR_REQUEST, "repair request cleared with the TX index unwritten");
  follow_repair(bench, result, "repair");
  check_data(bench, ALL_LOGICAL, result, "data");
}

// A retrain after supply drift, with a lane lost meanwhile: the spare, whose clocks ran all
// along, takes its place
void case_repair_after_drift(Context &context, Bench &bench, Result &result) {
  constexpr int LANE = 9;
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training at 1.14 V did not finish");
  int seen = 0;
  monitor_errors(bench, 512, seen);
  bench.set_drift(-context.figures.deskew_supply_ps);
  bench.run_words(2048);
  result.check(bench.top().retrain_request, "no retrain request at 1.26 V");
  el_model_set_fault(LANE, 3);
  result.check(bench.train(CONTROL_TRAIN | CONTROL_MONITOR, TRAIN_WORD_LIMIT), "retraining did not finish");
  check_all_trained(bench, result, ALL_LANES & ~(1 << LANE));
  check_repair_request(bench, result, LANE);
  follow_repair(bench, result, "repair");
  long errors = monitor_errors(bench, 2048, seen);
  result.check(errors == 0 && seen == 0, "monitor counted " + std::to_string(errors) + " errors on lanes " + lanes_text(seen));
  check_data(bench, ALL_LOGICAL, result, "data");
}

// A marginal reference (each decision flipped with probability 1e-4): no healthy lane is
// flagged, whether the marginal lane ends trained or repaired
void case_noisy_reference(Context &, Bench &bench, Result &result) {
  constexpr int LANE = 0;
  el_model_set_fault(LANE, 5);
  int first_ref = -1;
  bench.on_word = [&] {
    if (first_ref < 0 && bench.top().busy && bench.top().train_step == STEP_CLOCK_VREF) first_ref = bench.top().ref_lane;
  };
  result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  bench.on_word = nullptr;
  Flags flags = read_flags(bench);
  int healthy = ALL_LANES & ~(1 << LANE);
  int flagged = (flags.no_window | flags.vref0_failed | flags.vref1_failed | flags.align_failed | flags.timed_out) & healthy;
  result.check(flagged == 0, "healthy lanes flagged: " + lanes_text(flagged));
  result.check((flags.trained & healthy) == healthy, "healthy lanes untrained: " + lanes_text(healthy & ~flags.trained));
  result.check(!(flags.status & (STATUS_UNREPAIRABLE | STATUS_FRAMING_FAILED)), "status " + std::to_string(flags.status));
  int repair = follow_repair(bench, result, "repair");
  result.check(repair == NO_REPAIR || repair == LANE, "repair index " + std::to_string(repair));
  int logical = ALL_LOGICAL;
  if (repair == NO_REPAIR) logical &= ~(1 << LANE);
  check_data(bench, logical, result, "data");

  // every lane's words move by five bits, so that an alignment must find new slips
  for (int lane = 0; lane < LANES; lane++) el_model_set_latency(lane, 5);
  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment did not finish");
  flags = read_flags(bench);
  flagged = (flags.no_window | flags.vref0_failed | flags.vref1_failed | flags.align_failed | flags.timed_out) & healthy;
  result.check(flagged == 0, "alignment: healthy lanes flagged: " + lanes_text(flagged));
  repair = follow_repair(bench, result, "alignment");
  logical = ALL_LOGICAL;
  if (repair == NO_REPAIR) logical &= ~(1 << LANE);
  check_data(bench, logical, result, "alignment: data");
  result.check(first_ref == LANE, "the marginal lane never became the reference (first reference " + std::to_string(first_ref) + ")");
}

// The forwarded clock lost four times in mission mode: each loss releases the elastic buffers
// again, a retrain request follows, and one alignment brings every logical lane back
void case_clock_gap(Bench &bench, Result &result, bool trained_already) {
  if (!trained_already) result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  follow_repair(bench, result, "before the gaps");
  int logical = logical_trained(bench);
  bench.write(ADDRESS_CONTROL, 0);
  for (int gap = 0; gap < 4; gap++) {
    el_model_set_fault(0, 4);
    bench.run_periods(2000);
    result.check(bench.top().clock_dead, "gap " + std::to_string(gap) + ": dead clock not flagged");
    el_model_set_fault(0, 0);
    bench.run_periods(RESTART_PERIODS);
  }
  result.check(bench.read(ADDRESS_STATUS) & STATUS_RETRAIN, "no retrain request after the clock gaps");
  result.check(bench.train(CONTROL_ALIGN, ALIGN_WORD_LIMIT), "alignment after the gaps did not finish");
  Flags flags = read_flags(bench);
  result.check(!(flags.status & (STATUS_IDENTITY_FAILED | STATUS_FRAMING_FAILED | STATUS_RETRAIN)),
               "status after alignment " + std::to_string(flags.status));
  result.check(flags.align_failed == 0, "alignment failed on lanes " + lanes_text(flags.align_failed));
  check_data(bench, logical, result, "data");
}

// A trained spare that dies while idle: the monitor leaves it out
void case_spare_idle(Bench &bench, Result &result, bool trained_already) {
  if (!trained_already) result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
  follow_repair(bench, result, "before the spare dies");
  result.check(!(bench.read(ADDRESS_SPARE) >> 7 & 1), "spare in use with every lane trained");
  el_model_set_fault(SPARE, 3);
  int seen = 0;
  long errors = monitor_errors(bench, 1024, seen);
  result.check(errors == 0 && seen == 0, "monitor counted " + std::to_string(errors) + " errors on lanes " + lanes_text(seen));
  result.check(!bench.top().retrain_request, "retrain request for an idle spare");
  el_model_set_fault(SPARE, 0);
}

std::vector<double> package_skews(int seed) {
  std::mt19937 random(seed);
  std::uniform_real_distribution<double> uniform(-PACKAGE_SKEW_PS, PACKAGE_SKEW_PS);
  std::vector<double> skews(LANES);
  for (auto &skew : skews) skew = uniform(random);
  // both ends of the package skew are always present
  auto low = std::min_element(skews.begin(), skews.end()) - skews.begin();
  auto high = std::max_element(skews.begin(), skews.end()) - skews.begin();
  skews[low] = -PACKAGE_SKEW_PS;
  skews[high] = PACKAGE_SKEW_PS;
  return skews;
}

// Skew that puts a lane's eye centre at the given deskew delay, within half a UI of zero
double centring_skew(const Figures &figures, double deskew_ps) {
  double skew = figures.clock_delay_ps + deskew_ps - eye_centre_ps(figures);
  skew = std::fmod(skew, figures.unit_ps);
  if (skew < -figures.unit_ps / 2) skew += figures.unit_ps;
  if (skew >= figures.unit_ps / 2) skew -= figures.unit_ps;
  return skew;
}

void usage() {
  std::fprintf(stderr,
               "usage: logic_bench --params-tx FILE --params-rx FILE [--seed N] [--case NAME]... "
               "[--trace FILE] [--trace-lane N] [--codes FILE] [--all-lanes] [--aligned-lane N] [--stop-after-vref N] "
               "| --self-test\n");
}

}  // namespace

int main(int argc, char **argv) {
  Context context;
  std::vector<std::string> chosen;
  int aligned_lane = -1, stop_lane = -1;
  bool stop = false;
  for (int i = 1; i < argc; i++) {
    std::string option = argv[i];
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) {
        usage();
        std::exit(2);
      }
      return argv[++i];
    };
    if (option == "--params-tx") context.setup.tx_params = value();
    else if (option == "--params-rx") context.setup.rx_params = value();
    else if (option == "--seed") context.setup.seed = std::atoi(value().c_str());
    else if (option == "--case") chosen.push_back(value());
    else if (option == "--trace") context.trace_path = value();
    else if (option == "--codes") context.codes_path = value();
    else if (option == "--trace-lane") context.trace_lane = std::atoi(value().c_str());
    else if (option == "--all-lanes") context.setup.all_lanes = true;
    else if (option == "--aligned-lane") aligned_lane = std::atoi(value().c_str());
    else if (option == "--stop-after-vref") {
      std::string text = value();
      char *end = nullptr;
      long lane = std::strtol(text.c_str(), &end, 10);
      stop = true;
      stop_lane = !text.empty() && *end == '\0' && lane >= 0 && lane < LANES ? int(lane) : -1;
    }
    else if (option == "--self-test") return self_test();
    else {
      usage();
      return 2;
    }
  }
  if (context.setup.tx_params.empty() || context.setup.rx_params.empty() || context.trace_lane < 0 || context.trace_lane >= LANES ||
      aligned_lane >= LANES) {
    usage();
    return 2;
  }
  // The stop replaces the cases and writes its own codes file
  if (stop && (stop_lane < 0 || context.codes_path.empty() || !chosen.empty())) {
    usage();
    return 2;
  }

  const std::vector<std::string> names = {"nominal", "clock_vref_search", "word_boundary", "clock_gap", "spare_idle",
                                          "no_window", "vref_failed", "dead_lane", "reference_lost", "timeout",
                                          "align_retry", "dead_clock", "straddle", "arrival_phase", "cross_corner",
                                          "drift", "register", "repair_0", "repair_7", "repair_15", "spare_dead",
                                          "two_dead", "dead_and_spare", "repair_unwritten", "repair_after_drift",
                                          "noisy_reference"};
  if (chosen.empty()) chosen = names;
  for (const auto &name : chosen)
    if (std::find(names.begin(), names.end(), name) == names.end()) {
      std::fprintf(stderr, "unknown case %s\n", name.c_str());
      return 2;
    }

  try {
    context.figures = read_figures(context.setup.rx_params, context.setup.rx_params);
    context.cross_figures = read_figures(context.setup.tx_params, context.setup.rx_params);
    context.setup.skew_ps = package_skews(context.setup.seed);
    // The transistor lane bench has no package skew, so one lane can be given none
    if (aligned_lane >= 0) context.setup.skew_ps[aligned_lane] = 0.0;
    // Both files must load into the model before any case runs
    if (el_model_open(context.setup.tx_params.c_str(), context.setup.rx_params.c_str(), LANES, context.setup.seed) != 0) {
      std::fprintf(stderr, "logic_bench: the lane model did not load the parameter files\n");
      return 2;
    }
    el_model_close();
  } catch (const BenchError &error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  }

  if (stop) {
    try {
      Setup same = context.setup;
      same.tx_params = context.setup.rx_params;
      Bench bench(same, context.figures);
      write_vref_codes(bench, stop_lane, context.codes_path);
    } catch (const BenchError &error) {
      std::fprintf(stderr, "logic_bench: %s\n", error.what());
      return 2;
    }
    return 0;
  }

  int failures = 0, cases = 0;
  std::unique_ptr<Bench> nominal;
  auto report = [&](const std::string &name, const Result &result) {
    cases++;
    failures += result.misses.size();
    if (result.misses.empty()) {
      std::printf("case %s: pass\n", name.c_str());
    } else {
      std::printf("case %s: miss", name.c_str());
      for (size_t i = 0; i < result.misses.size(); i++) std::printf("%s %s", i ? ";" : "", result.misses[i].c_str());
      std::printf("\n");
    }
    std::fflush(stdout);
  };

  try {
    for (const auto &name : chosen) {
      Result result;
      Setup same = context.setup;
      same.tx_params = context.setup.rx_params;
      if (name == "nominal") {
        nominal.reset();
        nominal = std::make_unique<Bench>(same, context.figures);
        case_nominal(context, *nominal, result);
      } else if (name == "clock_vref_search") {
        bool trained_already = nominal != nullptr;
        if (!nominal) nominal = std::make_unique<Bench>(same, context.figures);
        case_clock_vref_search(*nominal, result, trained_already);
      } else if (name == "word_boundary") {
        bool trained_already = nominal != nullptr;
        if (!nominal) nominal = std::make_unique<Bench>(same, context.figures);
        case_word_boundary(*nominal, result, trained_already);
      } else if (name == "clock_gap") {
        bool trained_already = nominal != nullptr;
        if (!nominal) nominal = std::make_unique<Bench>(same, context.figures);
        case_clock_gap(*nominal, result, trained_already);
      } else if (name == "spare_idle") {
        bool trained_already = nominal != nullptr;
        if (!nominal) nominal = std::make_unique<Bench>(same, context.figures);
        case_spare_idle(*nominal, result, trained_already);
        nominal.reset();
      } else if (name == "straddle") {
        nominal.reset();
        Setup setup = same;
        setup.skew_ps[3] = centring_skew(context.figures, context.figures.deskew_ps[127]);
        setup.skew_ps[4] = centring_skew(context.figures, context.figures.deskew_ps[0]);
        Bench bench(setup, context.figures);
        result.check(bench.train(CONTROL_TRAIN, TRAIN_WORD_LIMIT), "training did not finish");
        case_straddle(context, bench, result);
      } else if (name == "arrival_phase") {
        nominal.reset();
        Setup setup = same;
        for (int lane = 0; lane < LANES; lane++)
          setup.skew_ps[lane] = centring_skew(context.figures, lane * context.figures.unit_ps / LANES);
        Bench bench(setup, context.figures);
        case_arrival_phase(context, bench, result);
      } else if (name == "cross_corner") {
        nominal.reset();
        Bench bench(context.setup, context.cross_figures);
        case_cross_corner(context, bench, result);
      } else {
        nominal.reset();
        Bench bench(same, context.figures);
        if (name == "no_window") case_no_window(context, bench, result);
        else if (name == "vref_failed") case_vref_failed(context, bench, result);
        else if (name == "dead_lane") case_dead_lane(context, bench, result);
        else if (name == "reference_lost") case_reference_lost(context, bench, result);
        else if (name == "timeout") case_timeout(context, bench, result);
        else if (name == "align_retry") case_align_retry(context, bench, result);
        else if (name == "dead_clock") case_dead_clock(context, bench, result);
        else if (name == "drift") case_drift(context, bench, result);
        else if (name == "register") case_register(context, bench, result);
        else if (name == "repair_0") context.repair_delivered[0] = case_repair(context, bench, result, 0);
        else if (name == "repair_7") context.repair_delivered[7] = case_repair(context, bench, result, 7);
        else if (name == "repair_15") context.repair_delivered[15] = case_repair(context, bench, result, 15);
        else if (name == "spare_dead") case_spare_dead(context, bench, result);
        else if (name == "two_dead") case_unrepairable(context, bench, result, 3, 11);
        else if (name == "dead_and_spare") case_unrepairable(context, bench, result, 5, SPARE);
        else if (name == "repair_unwritten") case_repair_unwritten(context, bench, result);
        else if (name == "repair_after_drift") case_repair_after_drift(context, bench, result);
        else if (name == "noisy_reference") case_noisy_reference(context, bench, result);
      }
      report(name, result);
    }
  } catch (const BenchError &error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 2;
  }
  nominal.reset();

  std::printf("cases = %d\n", cases);
  std::printf("failures = %d\n", failures);
  if (context.lanes_trained >= 0) {
    std::printf("lanes_trained = %d\n", context.lanes_trained);
    std::printf("spare_trained = %d\n", context.spare_trained);
    std::printf("lane_skew_ui = %.4f\n", context.lane_skew_ui);
    std::printf("clock_vref_code = %d\n", context.clock_vref_code);
    std::printf("clock_vref_expected = %d\n", context.clock_vref_expected);
  }
  // The worst over the lost lane's positions, printed only once all three have run
  if (context.repair_delivered.size() == 3) {
    int worst = LOGICAL_LANES;
    for (const auto &[lost, delivered] : context.repair_delivered) worst = std::min(worst, delivered);
    std::printf("repair_lanes_delivered = %d\n", worst);
  }
  return 0;
}
