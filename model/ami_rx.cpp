#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "parameters.h"

namespace {

using electrolane::Parameters;

struct Receiver {
    Parameters rx;
    std::string root = "electrolane_rx";
    double sample_ps = 0;
    double edge_ps = 0;  // a data edge at the pad in the wave's time, from the impulse response
    int coarse = 0;
    int fine = 64;
    int vref[2] = {64, 64};
    long long samples = 0;
    double last_value = 0;
    long long next_edge = 0;  // even edges belong to sampler 0, odd ones to sampler 1
    std::string out;
    std::string message;

    double edge_time(long long edge) const {
        long long pair = edge >= 0 ? edge / 2 : -((-edge + 1) / 2);
        int sampler = static_cast<int>(edge - 2 * pair);
        return edge_ps + rx.clock_delay_ps + rx.deskew(coarse, fine) + 2 * pair * rx.unit_ps +
               (sampler ? rx.ckb_spacing_ps : 0.0);
    }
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
        } else if (name == "deskew_coarse") {
            good = integer(value, 0, electrolane::kCoarseCodes - 1, receiver.coarse);
        } else if (name == "deskew_fine") {
            good = integer(value, 0, electrolane::kFineCodes - 1, receiver.fine);
        } else if (name == "vref0") {
            good = integer(value, 0, electrolane::kTaps - 1, receiver.vref[0]);
        } else if (name == "vref1") {
            good = integer(value, 0, electrolane::kTaps - 1, receiver.vref[1]);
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
    if (path.empty()) {
        error = "parameter param_file is missing";
        return false;
    }
    return true;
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
    if (!electrolane::read_parameters(path, receiver->rx, error)) return refuse(error);
    if (std::fabs(bit_time * 1e12 - receiver->rx.unit_ps) > 1e-3)
        return refuse("bit_time differs from unit_ps of " + path);
    if (!(sample_interval > 0) || sample_interval * 1e12 > receiver->rx.unit_ps / 4)
        return refuse("sample_interval must give at least four samples a unit");
    if (!(receiver->rx.ckb_spacing_ps < 2 * receiver->rx.unit_ps))
        return refuse("ckb_spacing_ps must be shorter than a clock period");
    receiver->sample_ps = sample_interval * 1e12;

    // No equaliser, so the impulse response stays as it came
    receiver->edge_ps = impulse_matrix && row_size > 0 ? half_step_ps(impulse_matrix, row_size, receiver->sample_ps) : 0;

    // First clock edge whose reported time (half a unit before the sampling instant) is not negative,
    // since a tool may read a negative clock time as the end of the list
    double unit = receiver->rx.unit_ps;
    long long edge = 2 * static_cast<long long>(std::floor(-receiver->edge_time(0) / (2 * unit))) - 2;
    while (receiver->edge_time(edge) < unit / 2) edge++;
    receiver->next_edge = edge;

    receiver->message = "electrolane_rx: " + path + " at corner " + receiver->rx.corner;
    receiver->out = "(" + receiver->root + ")";
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->out.c_str());
    if (msg) *msg = const_cast<char *>(receiver->message.c_str());
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    auto *receiver = static_cast<Receiver *>(AMI_memory);
    if (!receiver || !(receiver->sample_ps > 0) || !wave || wave_size <= 0) return 0;
    const Parameters &rx = receiver->rx;
    double step = receiver->sample_ps;
    long long first = receiver->samples;
    long long last = first + wave_size - 1;

    // Each clock edge is sampled by linear interpolation, the sample before it possibly from the last call
    std::string decisions, samplers;
    long count = 0;
    for (;;) {
        double time = receiver->edge_time(receiver->next_edge);
        if (time > last * step) break;
        long long below = static_cast<long long>(std::floor(time / step));
        double fraction = time / step - below;
        double low = below >= first ? wave[below - first] : receiver->last_value;
        double high = below + 1 <= last ? wave[below + 1 - first] : low;
        double value = low + fraction * (high - low);
        int sampler = static_cast<int>(receiver->next_edge & 1);
        int code = receiver->vref[sampler];
        decisions += value > rx.threshold(sampler, code) ? '1' : '0';
        samplers += sampler ? '1' : '0';
        if (clock_times) clock_times[count] = (time - rx.unit_ps / 2) * 1e-12;
        count++;
        receiver->next_edge++;
    }
    if (clock_times) clock_times[count] = -1;
    receiver->last_value = wave[wave_size - 1];
    receiver->samples += wave_size;

    receiver->out = "(" + receiver->root + " (decisions \"" + decisions + "\") (samplers \"" + samplers + "\"))";
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Receiver *>(AMI_memory);
    return 1;
}

}  // extern "C"
