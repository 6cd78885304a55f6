#include <dlfcn.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "parameters.h"

namespace {

using electrolane::Parameters;

constexpr int kIgnoreBits = 512;
constexpr int kRecordStartBits = 32;  // the channel's first bits are still settling
constexpr int kRecordGuardBits = 8;
constexpr int kStartVref = 64;
constexpr int kStartFine = 64;
constexpr int kMinWindow = 8;
constexpr int kTrain = -1;
constexpr int kCodes = electrolane::kCoarseCodes * electrolane::kFineCodes;
constexpr char kDefaultFile[] = "electrolane_tt.params";

// A code passes training with no error in 1024 bits of each sampler, about a BER of 1e-3
constexpr double kQ = 3.1;

struct Codes {
    int coarse = 0;
    int fine = kStartFine;
    int vref[2] = {kStartVref, kStartVref};
};

// Top of the lower level and bottom of the upper level at one sampling phase
struct Eye {
    bool open = false;
    double low = 0;
    double high = 0;
};

// Same rule as el_run_tracker: the widest run wins, the first of equal runs stays
struct RunTracker {
    bool skip_end_runs;
    int min_length;
    bool in_run = false;
    int run_start = 0;
    bool found = false;
    int best_range = 0;
    int best_start = 0;
    int best_length = 0;
    bool best_at_end = false;

    RunTracker(bool skip, int shortest) : skip_end_runs(skip), min_length(shortest) {}

    void update(bool pass, int range, int code) {
        const int last = electrolane::kFineCodes - 1;
        int start = in_run && code != 0 ? run_start : code;
        bool closing = false;
        int stop = code;
        if (pass && code == last) {
            closing = true;
        } else if (!pass && in_run && code != 0) {
            closing = true;
            stop = code - 1;
        }
        bool at_end = start == 0 || (pass && code == last);
        int length = stop - start + 1;
        in_run = pass && code != last;
        run_start = start;
        if (closing && !(skip_end_runs && at_end) && length >= min_length && length > best_length) {
            found = true;
            best_range = range;
            best_start = start;
            best_length = length;
            best_at_end = at_end;
        }
    }

    int centre() const { return best_start + (best_length - 1) / 2; }
};

struct Receiver {
    Parameters rx;
    std::string root = "electrolane_rx";
    double sample_ps = 0;
    double edge_ps = 0;  // a data edge at the pad in the wave's time, from the impulse response
    double pad_middle_v = 0;
    int given_coarse = kTrain;
    int given_fine = kTrain;
    int given_vref[2] = {kTrain, kTrain};
    Codes start;
    Codes trained_codes;
    bool trained = false;
    double switch_ps = INFINITY;  // samples from here on are referred to the trained codes
    long long trained_first_edge = 0;
    bool regime_trained = false;
    std::vector<double> history;
    long long samples = 0;
    double last_value = 0;
    long long next_edge = 0;  // even edges belong to sampler 0, odd ones to sampler 1
    std::string status = "pending";
    std::string out;
    std::string message;

    double base_ps(const Codes &codes) const {
        return edge_ps + rx.clock_delay_ps + rx.deskew(codes.coarse, codes.fine);
    }

    double instant(const Codes &codes, long long edge) const {
        long long pair = edge >= 0 ? edge / 2 : -((-edge + 1) / 2);
        int sampler = static_cast<int>(edge - 2 * pair);
        return base_ps(codes) + 2 * pair * rx.unit_ps + (sampler ? rx.ckb_spacing_ps : 0.0);
    }

    long long first_edge_from(const Codes &codes, double time) const {
        long long edge = 2 * static_cast<long long>(std::floor((time - base_ps(codes)) / (2 * rx.unit_ps))) - 2;
        while (instant(codes, edge) < time) edge++;
        return edge;
    }

    // The sampler whose instant lies nearest
    int sampler_at(const Codes &codes, double time) const {
        double period = 2 * rx.unit_ps;
        double phase = time - base_ps(codes);
        phase -= period * std::floor(phase / period);
        return phase >= rx.ckb_spacing_ps / 2 && phase < rx.unit_ps + rx.ckb_spacing_ps / 2;
    }

    // The wave's zero is the pad's middle level, since host tools drive bits centred on zero
    double threshold(const Codes &codes, int sampler) const {
        return rx.threshold(sampler, codes.vref[sampler]) - pad_middle_v;
    }

    double recorded(double time) const {
        double position = time / sample_ps;
        long long below = static_cast<long long>(std::floor(position));
        below = std::clamp<long long>(below, 0, static_cast<long long>(history.size()) - 2);
        double fraction = position - below;
        return history[below] + fraction * (history[below + 1] - history[below]);
    }

    Eye measure(const Codes &codes, int sampler, double first_ps, double last_ps) const;
    void train();
};

// PARAMETER STRING
// The tool passes (root (name value) ...). Only leaves under the root are expected.
struct Token {
    enum Kind { Open, Close, Atom, Text } kind;
    std::string value;
};

bool tokenize(const char *text, std::vector<Token> &tokens, std::string &error) {
    for (const char *at = text; *at;) {
        if (std::isspace(static_cast<unsigned char>(*at))) {
            at++;
        } else if (*at == '(') {
            tokens.push_back({Token::Open, "("});
            at++;
        } else if (*at == ')') {
            tokens.push_back({Token::Close, ")"});
            at++;
        } else if (*at == '"') {
            const char *end = std::strchr(at + 1, '"');
            if (!end) {
                error = "unterminated string in the parameter string";
                return false;
            }
            tokens.push_back({Token::Text, std::string(at + 1, end)});
            at = end + 1;
        } else {
            const char *end = at;
            while (*end && !std::isspace(static_cast<unsigned char>(*end)) && *end != '(' && *end != ')') end++;
            tokens.push_back({Token::Atom, std::string(at, end)});
            at = end;
        }
    }
    return true;
}

bool integer(const std::string &word, int low, int high, int &value) {
    char *end = nullptr;
    long parsed = std::strtol(word.c_str(), &end, 10);
    if (word.empty() || *end || parsed < low || parsed > high) return false;
    value = static_cast<int>(parsed);
    return true;
}

bool code_value(const std::string &word, int high, int &value) {
    if (word == "train") {
        value = kTrain;
        return true;
    }
    return integer(word, 0, high, value);
}

bool apply_parameters(const char *text, Receiver &receiver, std::string &path, std::string &error) {
    std::vector<Token> tokens;
    if (!text || !tokenize(text, tokens, error)) {
        if (!text) error = "no parameter string";
        return false;
    }
    if (tokens.size() < 3 || tokens[0].kind != Token::Open || tokens[1].kind != Token::Atom ||
        tokens.back().kind != Token::Close) {
        error = "the parameter string is not (root ...)";
        return false;
    }
    receiver.root = tokens[1].value;
    path = kDefaultFile;
    for (size_t at = 2; at + 1 < tokens.size();) {
        if (at + 3 >= tokens.size() || tokens[at].kind != Token::Open || tokens[at + 1].kind != Token::Atom ||
            (tokens[at + 2].kind != Token::Atom && tokens[at + 2].kind != Token::Text) ||
            tokens[at + 3].kind != Token::Close) {
            error = "expected (name value) in the parameter string";
            return false;
        }
        const std::string &name = tokens[at + 1].value;
        const std::string &value = tokens[at + 2].value;
        bool good = true;
        if (name == "param_file") {
            path = value;
            good = !value.empty();
        } else if (name == "deskew_coarse") {
            good = code_value(value, electrolane::kCoarseCodes - 1, receiver.given_coarse);
        } else if (name == "deskew_fine") {
            good = code_value(value, electrolane::kFineCodes - 1, receiver.given_fine);
        } else if (name == "vref0") {
            good = code_value(value, electrolane::kTaps - 1, receiver.given_vref[0]);
        } else if (name == "vref1") {
            good = code_value(value, electrolane::kTaps - 1, receiver.given_vref[1]);
        } else {
            error = "unknown parameter " + name;
            return false;
        }
        if (!good) {
            error = "parameter " + name + " holds '" + value + "', outside its range";
            return false;
        }
        at += 4;
    }
    if ((receiver.given_coarse == kTrain) != (receiver.given_fine == kTrain)) {
        error = "deskew_coarse and deskew_fine are either both trained or both given";
        return false;
    }
    return true;
}

// A bare file name resolves against the folder of this library, where the package keeps the corners
std::string library_folder() {
    Dl_info info;
    if (!dladdr(reinterpret_cast<void *>(&library_folder), &info) || !info.dli_fname) return ".";
    std::string file = info.dli_fname;
    size_t slash = file.rfind('/');
    return slash == std::string::npos ? "." : file.substr(0, slash);
}

// The 50% point of the step response, in ps after the first sample
double half_step_ps(const double *impulse, long size, double sample_ps) {
    std::vector<double> step(size);
    double sum = 0;
    for (long index = 0; index < size; index++) step[index] = sum += impulse[index];
    if (!(sum > 0)) return 0;
    for (long index = 0; index < size; index++) {
        if (step[index] >= sum / 2) {
            if (index == 0) return 0;
            double fraction = (sum / 2 - step[index - 1]) / (step[index] - step[index - 1]);
            return (index - 1 + fraction) * sample_ps;
        }
    }
    return 0;
}

// TRAINING
// The eye of one sampler on one deskew code over the recorded bits, taken as the widest gap
// between the sampled levels. Jitter and the aperture widen each instant to a window.
Eye Receiver::measure(const Codes &codes, int sampler, double first_ps, double last_ps) const {
    double window = rx.aperture_ps / 2 + kQ * rx.jitter_rms_ps;
    std::vector<double> levels;
    long long edge = first_edge_from(codes, first_ps + window);
    if ((edge & 1) != sampler) edge++;
    for (; instant(codes, edge) + window <= last_ps; edge += 2) {
        double time = instant(codes, edge);
        levels.push_back(recorded(time - window));
        levels.push_back(recorded(time));
        levels.push_back(recorded(time + window));
    }
    Eye eye;
    if (levels.size() < 2) return eye;
    std::sort(levels.begin(), levels.end());
    double widest = -1;
    for (size_t at = 1; at < levels.size(); at++) {
        if (levels[at] - levels[at - 1] > widest) {
            widest = levels[at] - levels[at - 1];
            eye.low = levels[at - 1];
            eye.high = levels[at];
        }
    }
    eye.open = widest > 0;
    return eye;
}

// The steps of el_train_seq: a deskew sweep at the starting Vref codes, a Vref sweep at the
// chosen deskew code, and a second deskew sweep at the trained Vref codes.
void Receiver::train() {
    double unit = rx.unit_ps;
    double first_ps = edge_ps + kRecordStartBits * unit;
    double last_ps = std::min(edge_ps + (kIgnoreBits - kRecordGuardBits) * unit,
                              (static_cast<double>(history.size()) - 2) * sample_ps);
    double margin = kQ * rx.noise_rms_mv * 1e-3;

    // EYES
    std::vector<Eye> eyes(2 * kCodes);
    for (int code = 0; code < kCodes; code++) {
        Codes codes;
        codes.coarse = code / electrolane::kFineCodes;
        codes.fine = code % electrolane::kFineCodes;
        for (int sampler = 0; sampler < 2; sampler++) eyes[2 * code + sampler] = measure(codes, sampler, first_ps, last_ps);
    }
    auto passes = [&](int code, int sampler, const Codes &codes) {
        const Eye &eye = eyes[2 * code + sampler];
        double level = threshold(codes, sampler);
        return eye.open && eye.low + margin < level && level < eye.high - margin;
    };

    Codes codes = start;
    bool train_deskew = given_coarse == kTrain;
    auto sweep_deskew = [&](RunTracker &both, RunTracker &first, RunTracker &second) {
        for (int code = 0; code < kCodes; code++) {
            bool pass0 = passes(code, 0, codes);
            bool pass1 = passes(code, 1, codes);
            int range = code / electrolane::kFineCodes;
            int fine = code % electrolane::kFineCodes;
            both.update(pass0 && pass1, range, fine);
            first.update(pass0, range, fine);
            second.update(pass1, range, fine);
        }
    };

    // FIRST DESKEW SWEEP
    // Either sampler may give the first window, so that one bad threshold does not hide the lane's
    if (train_deskew) {
        RunTracker both(true, kMinWindow), first(true, kMinWindow), second(true, kMinWindow);
        sweep_deskew(both, first, second);
        const RunTracker *chosen = both.found ? &both
                                   : first.found && (!second.found || first.best_length >= second.best_length) ? &first
                                   : second.found ? &second : nullptr;
        if (!chosen) {
            status = "no deskew window at the starting Vref codes";
            trained_codes = codes;
            return;
        }
        codes.coarse = chosen->best_range;
        codes.fine = chosen->centre();
    }

    // VREF SWEEP
    int code_at = codes.coarse * electrolane::kFineCodes + codes.fine;
    bool vref_failed = false;
    for (int sampler = 0; sampler < 2; sampler++) {
        if (given_vref[sampler] != kTrain) continue;
        RunTracker tracker(false, 1);
        Codes trial = codes;
        for (int vref = 0; vref < electrolane::kTaps; vref++) {
            trial.vref[sampler] = vref;
            tracker.update(passes(code_at, sampler, trial), 0, vref);
        }
        if (tracker.found && !tracker.best_at_end) {
            codes.vref[sampler] = tracker.centre();
            continue;
        }
        codes.vref[sampler] = kStartVref;
        status = (vref_failed ? status + "; " : std::string()) + "the Vref run of sampler " + std::to_string(sampler) +
                 (tracker.found ? " reaches the end of the ladder" : " is missing");
        vref_failed = true;
    }
    if (vref_failed) {
        trained_codes = codes;
        return;
    }

    // SECOND DESKEW SWEEP
    if (train_deskew) {
        RunTracker both(true, kMinWindow), first(true, kMinWindow), second(true, kMinWindow);
        sweep_deskew(both, first, second);
        if (!both.found) {
            status = "no deskew window at the trained Vref codes";
            trained_codes = codes;
            return;
        }
        codes.coarse = both.best_range;
        codes.fine = both.centre();
    }
    status = "trained";
    trained_codes = codes;
}

std::string training_text(const Receiver &receiver) {
    const Codes &codes = receiver.trained ? receiver.trained_codes : receiver.start;
    return receiver.status + ": coarse " + std::to_string(codes.coarse) + " fine " + std::to_string(codes.fine) +
           " vref0 " + std::to_string(codes.vref[0]) + " vref1 " + std::to_string(codes.vref[1]);
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    (void)aggressors;
    auto *receiver = new Receiver();
    *AMI_memory_handle = receiver;
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->out.c_str());
    auto refuse = [&](const std::string &reason) {
        receiver->message = "electrolane_rx: " + reason;
        receiver->out = "(" + receiver->root + " (error \"" + reason + "\"))";
        if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->out.c_str());
        if (msg) *msg = const_cast<char *>(receiver->message.c_str());
        receiver->sample_ps = 0;
        return 0L;
    };

    std::string path, error;
    if (!apply_parameters(AMI_parameters_in, *receiver, path, error)) return refuse(error);
    if (path[0] != '/') path = library_folder() + "/" + path;
    if (!electrolane::read_parameters(path, receiver->rx, error)) return refuse(error);
    Receiver &rx = *receiver;
    if (std::fabs(bit_time * 1e12 - rx.rx.unit_ps) > 1e-3) return refuse("bit_time differs from unit_ps of " + path);
    if (!(sample_interval > 0) || sample_interval * 1e12 > rx.rx.unit_ps / 4)
        return refuse("sample_interval must give at least four samples a unit");
    if (!(rx.rx.ckb_spacing_ps < 2 * rx.rx.unit_ps)) return refuse("ckb_spacing_ps must be shorter than a clock period");
    rx.sample_ps = sample_interval * 1e12;
    rx.pad_middle_v = (rx.rx.pad_high_v + rx.rx.pad_low_v) / 2;

    // No equaliser, so the impulse response stays as it came
    rx.edge_ps = impulse_matrix && row_size > 0 ? half_step_ps(impulse_matrix, row_size, rx.sample_ps) : 0;

    if (rx.given_coarse != kTrain) {
        rx.start.coarse = rx.given_coarse;
        rx.start.fine = rx.given_fine;
    }
    for (int sampler = 0; sampler < 2; sampler++) {
        if (rx.given_vref[sampler] != kTrain) rx.start.vref[sampler] = rx.given_vref[sampler];
    }
    if (rx.given_coarse != kTrain && rx.given_vref[0] != kTrain && rx.given_vref[1] != kTrain) {
        rx.trained = true;
        rx.regime_trained = true;
        rx.trained_codes = rx.start;
        rx.switch_ps = -INFINITY;
        rx.status = "codes given";
    }

    // First clock edge whose reported time (half a unit before the sampling instant) is not negative,
    // since a tool may read a negative clock time as the end of the list
    rx.next_edge = rx.first_edge_from(rx.start, rx.rx.unit_ps / 2);

    rx.message = "electrolane_rx: " + path + " at corner " + rx.rx.corner;
    rx.out = "(" + rx.root + ")";
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(rx.out.c_str());
    if (msg) *msg = const_cast<char *>(rx.message.c_str());
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    auto *receiver = static_cast<Receiver *>(AMI_memory);
    if (!receiver || !(receiver->sample_ps > 0) || !wave || wave_size <= 0) return 0;
    Receiver &rx = *receiver;
    double step = rx.sample_ps;
    double unit = rx.rx.unit_ps;
    long long first = rx.samples;
    long long last = first + wave_size - 1;

    // TRAINING
    if (!rx.trained) {
        rx.history.insert(rx.history.end(), wave, wave + wave_size);
        if (last * step >= rx.edge_ps + (kIgnoreBits - kRecordGuardBits) * unit) {
            rx.train();
            rx.trained = true;
            rx.history = std::vector<double>();
            rx.trained_first_edge = rx.first_edge_from(rx.trained_codes, rx.edge_ps + kIgnoreBits * unit);
            rx.switch_ps = (rx.instant(rx.trained_codes, rx.trained_first_edge - 1) +
                            rx.instant(rx.trained_codes, rx.trained_first_edge)) / 2;
        }
    }

    // DECISIONS
    // Each clock edge is sampled by linear interpolation, the sample before it possibly from the last call.
    // The last starting-code edge stays half a unit clear of the switch, so that both its samples are
    // referred to the same threshold.
    std::string decisions, samplers;
    long count = 0;
    for (;;) {
        const Codes &codes = rx.regime_trained ? rx.trained_codes : rx.start;
        double time = rx.instant(codes, rx.next_edge);
        if (!rx.regime_trained && time + unit / 2 > rx.switch_ps) {
            rx.regime_trained = true;
            rx.next_edge = rx.trained_first_edge;
            continue;
        }
        if (time > last * step) break;
        long long below = static_cast<long long>(std::floor(time / step));
        double fraction = time / step - below;
        double low = below >= first ? wave[below - first] : rx.last_value;
        double high = below + 1 <= last ? wave[below + 1 - first] : low;
        double value = low + fraction * (high - low);
        int sampler = static_cast<int>(rx.next_edge & 1);
        decisions += value > rx.threshold(codes, sampler) ? '1' : '0';
        samplers += sampler ? '1' : '0';
        if (clock_times) clock_times[count] = (time - unit / 2) * 1e-12;
        count++;
        rx.next_edge++;
    }
    if (clock_times) clock_times[count] = -1;
    rx.last_value = wave[wave_size - 1];
    rx.samples += wave_size;

    // WAVE TO THE THRESHOLD
    for (long index = 0; index < wave_size; index++) {
        double time = (first + index) * step;
        const Codes &codes = rx.trained && time >= rx.switch_ps ? rx.trained_codes : rx.start;
        wave[index] -= rx.threshold(codes, rx.sampler_at(codes, time));
    }

    rx.out = "(" + rx.root + " (decisions \"" + decisions + "\") (samplers \"" + samplers + "\") (training \"" +
             training_text(rx) + "\"))";
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(rx.out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}

}  // extern "C"
