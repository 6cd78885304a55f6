#include "lane_model.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "parameters.h"

namespace {

using electrolane::Parameters;

constexpr int kHistory = 1024;  // bits kept per lane, a power of two far beyond what the responses and latency reach
constexpr double kNoisyErrorRate = 1e-4;  // a marginal lane, as the slip compare's reference may be
constexpr int kMaxLatency = 15;
constexpr double kReachPs = 2000;  // skew, drift and jitter the pipeline allows for

[[noreturn]] void fail(const std::string &message) {
    std::fprintf(stderr, "el_model: %s\n", message.c_str());
    std::fflush(stderr);
    std::abort();
}

// ODD-MODE RESPONSE ON A PHASE GRID
// With both neighbours sending the inverted victim bits, the pad voltage is
// common(phase) + sum over bits of bit * (pulse - fext_left - fext_right), so one table serves.
struct Response {
    double unit_ps = 0;
    double start_ps = 0;
    int phases = 0;
    double grid_ps = 0;
    int cursors = 0;
    std::vector<double> table;   // [phase][cursor], cursor i belongs to the i-th bit before the newest
    std::vector<double> common;  // [phase]
    double slope_bound = 0;      // largest |dv/dt| over phases, V/ps

    void build(const Parameters &tx) {
        unit_ps = tx.unit_ps;
        start_ps = tx.pulse_start_ps;
        phases = std::max(1, static_cast<int>(std::lround(unit_ps)));
        grid_ps = unit_ps / phases;
        double span = tx.pulse_v.size() * tx.pulse_step_ps;
        cursors = static_cast<int>(std::ceil(span / unit_ps));
        table.assign(static_cast<size_t>(phases) * cursors, 0.0);
        common.assign(phases, 0.0);
        auto at = [&](const std::vector<double> &values, double t) {
            double index = (t - start_ps) / tx.pulse_step_ps;
            if (index < 0 || index > values.size() - 1) return 0.0;
            size_t low = static_cast<size_t>(index);
            if (low + 1 >= values.size()) return values.back();
            double fraction = index - low;
            return values[low] * (1 - fraction) + values[low + 1] * fraction;
        };
        for (int phase = 0; phase < phases; phase++) {
            for (int cursor = 0; cursor < cursors; cursor++) {
                double t = start_ps + phase * grid_ps + cursor * unit_ps;
                double fext = at(tx.fext_left_v, t) + at(tx.fext_right_v, t);
                table[static_cast<size_t>(phase) * cursors + cursor] = at(tx.pulse_v, t) - fext;
                common[phase] += fext;
            }
        }
        for (int phase = 0; phase < phases; phase++) {
            // Past the last phase the grid wraps and every bit moves up one cursor
            int next = (phase + 1) % phases;
            double slope = next ? 0.0 : std::fabs(table[0]);
            for (int cursor = 0; cursor < cursors; cursor++) {
                double here = table[static_cast<size_t>(phase) * cursors + cursor];
                double there = next ? table[static_cast<size_t>(next) * cursors + cursor]
                                    : (cursor + 1 < cursors ? table[cursor + 1] : 0.0);
                slope += std::fabs(there - here);
            }
            slope += std::fabs(common[next] - common[phase]);
            slope_bound = std::max(slope_bound, slope / grid_ps);
        }
    }
};

struct Lane {
    double skew_ps = 0;
    int latency = 0;
    int coarse = 0;
    int fine = 0;
    int vref[2] = {64, 64};
    int fault = 0;
    std::vector<uint8_t> bits = std::vector<uint8_t>(kHistory, 0);
    long long written = 0;
    long long cycles = 0;
    int last_word = 0;
    std::mt19937_64 random;
    std::normal_distribution<double> normal;  // kept per lane, so that its spare value is used
};

struct Model {
    Parameters tx;
    Parameters rx;
    Response response;
    std::vector<Lane> lanes;
    double drift_ps = 0;
    bool clock_dead = false;
    int pipeline_words = 0;
};

std::unique_ptr<Model> model;

Model &open_model() {
    if (!model) fail("no model is open");
    return *model;
}

Lane &lane_at(int lane) {
    Model &m = open_model();
    if (lane < 0 || lane >= static_cast<int>(m.lanes.size()))
        fail("lane " + std::to_string(lane) + " outside 0.." + std::to_string(m.lanes.size() - 1));
    return m.lanes[lane];
}

// Pad voltage at time x (ps) after the 50% point of TX bit 0's rising edge at this lane's pad.
// Bits before the first word read as 0 from the ring's initial zeros.
double pad_voltage(const Model &m, const Lane &lane, double x) {
    const Response &r = m.response;
    double from_start = x - r.start_ps;
    long long newest = static_cast<long long>(std::floor(from_start / r.unit_ps));
    int phase = static_cast<int>(std::lround((from_start - newest * r.unit_ps) / r.grid_ps));
    if (phase >= r.phases) {
        phase -= r.phases;
        newest++;
    }
    if (newest >= lane.written)
        fail("a sampling point needs a bit not sent yet; skew, drift or latency exceed what the pipeline allows");
    if (newest - r.cursors < lane.written - kHistory) fail("a sampling point needs a bit older than the lane history");
    const double *row = &r.table[static_cast<size_t>(phase) * r.cursors];
    const uint8_t *bits = lane.bits.data();
    double sum = m.tx.pad_low_v + r.common[phase];
    for (int cursor = 0; cursor < r.cursors; cursor++) sum += row[cursor] * bits[(newest - cursor) & (kHistory - 1)];
    return sum;
}

int decide_clean(Model &m, Lane &lane, long long decision) {
    std::normal_distribution<double> &normal = lane.normal;
    std::bernoulli_distribution coin(0.5);
    const Parameters &rx = m.rx;
    double unit = rx.unit_ps;
    int sampler = static_cast<int>(decision & 1);
    long long edge = (decision - sampler) / 2;
    double clock = rx.clock_delay_ps + rx.deskew(lane.coarse, lane.fine) + m.drift_ps + edge * 2 * unit +
                   (sampler ? rx.ckb_spacing_ps : 0.0) + rx.jitter_rms_ps * normal(lane.random);
    double x = clock - lane.skew_ps - lane.latency * unit;
    double noise = 1e-3 * rx.noise_rms_mv * normal(lane.random);

    if (lane.fault == 1) return coin(lane.random);
    double threshold = rx.threshold(sampler, lane.vref[sampler]);
    if (lane.fault == 2 && sampler == 1) threshold += 1.0;
    if (lane.fault == 3) return m.tx.pad_low_v + noise > threshold;

    // Over the aperture, centred on the decision instant that clock_delay_ps places, the input
    // must hold its side of the threshold, or the sampler decides at random. The eye's phase
    // margin takes the same width off its window. Far from the threshold no edge can cross.
    double centre = pad_voltage(m, lane, x) + noise;
    int bit = centre > threshold;
    double half = rx.aperture_ps / 2;
    if (half > 0 && std::fabs(centre - threshold) <= m.response.slope_bound * half) {
        int early = pad_voltage(m, lane, x - half) + noise > threshold;
        int late = pad_voltage(m, lane, x + half) + noise > threshold;
        if (early != bit || late != bit) return coin(lane.random);
    }
    return bit;
}

// A marginal lane: each decision flips with a fixed small probability
int decide(Model &m, Lane &lane, long long decision) {
    int bit = decide_clean(m, lane, decision);
    if (lane.fault == 5 && std::bernoulli_distribution(kNoisyErrorRate)(lane.random)) return !bit;
    return bit;
}

}  // namespace

extern "C" {

int el_model_open(const char *tx_params, const char *rx_params, int lanes, int seed) {
    model.reset();
    if (!tx_params || !rx_params) {
        std::fprintf(stderr, "el_model_open: a parameter file name is missing\n");
        return 1;
    }
    if (lanes < 1 || lanes > 1024) {
        std::fprintf(stderr, "el_model_open: lane count %d outside 1..1024\n", lanes);
        return 1;
    }
    auto next = std::make_unique<Model>();
    std::string error;
    if (!electrolane::read_parameters(tx_params, next->tx, error) ||
        !electrolane::read_parameters(rx_params, next->rx, error)) {
        std::fprintf(stderr, "el_model_open: %s\n", error.c_str());
        return 1;
    }
    if (std::fabs(next->tx.unit_ps - next->rx.unit_ps) > 1e-9) {
        std::fprintf(stderr, "el_model_open: unit_ps differs between %s and %s\n", tx_params, rx_params);
        return 1;
    }
    next->response.build(next->tx);

    // Decisions come out once every bit that their sampling point can see has gone in
    double latest = next->rx.clock_delay_ps +
                    *std::max_element(next->rx.deskew_ps.begin(), next->rx.deskew_ps.end()) +
                    next->rx.ckb_spacing_ps + next->rx.aperture_ps - next->tx.pulse_start_ps + kReachPs;
    next->pipeline_words = std::max(1, static_cast<int>(std::ceil(latest / (8 * next->rx.unit_ps))));

    next->lanes.resize(lanes);
    for (int lane = 0; lane < lanes; lane++) {
        std::seed_seq sequence{static_cast<uint32_t>(seed), static_cast<uint32_t>(lane), 0x656cu};
        next->lanes[lane].random.seed(sequence);
    }
    model = std::move(next);
    return 0;
}

void el_model_close(void) { model.reset(); }

double el_model_param(const char *key) {
    if (!model || !key) return std::numeric_limits<double>::quiet_NaN();
    auto entry = model->rx.scalars.find(key);
    if (entry == model->rx.scalars.end()) return std::numeric_limits<double>::quiet_NaN();
    return entry->second;
}

void el_model_set_skew(int lane, double skew_ps) {
    if (!std::isfinite(skew_ps) || std::fabs(skew_ps) > 1000) fail("skew outside +-1000 ps");
    lane_at(lane).skew_ps = skew_ps;
}

void el_model_set_latency(int lane, int bits) {
    if (bits < 0 || bits > kMaxLatency) fail("latency " + std::to_string(bits) + " outside 0..15");
    lane_at(lane).latency = bits;
}

void el_model_set_codes(int lane, int coarse, int fine, int vref0, int vref1) {
    using electrolane::kCoarseCodes;
    using electrolane::kFineCodes;
    using electrolane::kTaps;
    if (coarse < 0 || coarse >= kCoarseCodes || fine < 0 || fine >= kFineCodes || vref0 < 0 || vref0 >= kTaps ||
        vref1 < 0 || vref1 >= kTaps) {
        fail("codes coarse " + std::to_string(coarse) + " fine " + std::to_string(fine) + " vref " +
             std::to_string(vref0) + "/" + std::to_string(vref1) + " outside their ranges");
    }
    Lane &state = lane_at(lane);
    state.coarse = coarse;
    state.fine = fine;
    state.vref[0] = vref0;
    state.vref[1] = vref1;
}

void el_model_set_drift(double drift_ps) {
    if (!std::isfinite(drift_ps) || std::fabs(drift_ps) > 1000) fail("drift outside +-1000 ps");
    open_model().drift_ps = drift_ps;
}

void el_model_set_fault(int lane, int kind) {
    if (kind < 0 || kind > 5) fail("fault kind " + std::to_string(kind) + " outside 0..5");
    Model &m = open_model();
    if (kind == 4) {
        m.clock_dead = true;
        return;
    }
    lane_at(lane).fault = kind;
    if (kind == 0) m.clock_dead = false;
}

int el_model_clock_alive(void) { return model && !model->clock_dead; }

int el_model_word(int lane, int tx_word) {
    Model &m = open_model();
    Lane &state = lane_at(lane);
    if (tx_word < 0 || tx_word > 255) fail("TX word " + std::to_string(tx_word) + " outside 8 bits");
    for (int bit = 0; bit < 8; bit++) state.bits[(state.written + bit) & (kHistory - 1)] = (tx_word >> bit) & 1;
    state.written += 8;
    long long word = state.cycles++ - m.pipeline_words;
    if (m.clock_dead) return state.last_word;
    int decisions = 0;
    if (word >= 0) {
        for (int bit = 0; bit < 8; bit++) decisions |= decide(m, state, 8 * word + bit) << bit;
    }
    state.last_word = decisions;
    return decisions;
}

int el_model_pipeline_words(void) { return open_model().pipeline_words; }

}  // extern "C"
