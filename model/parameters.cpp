#include "parameters.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace electrolane {

namespace {

enum class Kind { Word, Number };

struct Key {
    const char *name;
    int count;  // 0 for a response of any length
    Kind kind;
};

const Key kKeys[] = {
    {"corner", 1, Kind::Word},
    {"unit_ps", 1, Kind::Number},
    {"pulse_step_ps", 1, Kind::Number},
    {"pulse_start_ps", 1, Kind::Number},
    {"pulse_v", 0, Kind::Number},
    {"fext_left_v", 0, Kind::Number},
    {"fext_right_v", 0, Kind::Number},
    {"pad_high_v", 1, Kind::Number},
    {"pad_low_v", 1, Kind::Number},
    {"vref_taps_v", kTaps, Kind::Number},
    {"offset0_mv", 1, Kind::Number},
    {"offset1_mv", 1, Kind::Number},
    {"aperture_ps", 1, Kind::Number},
    {"deskew_ps", kCoarseCodes * kFineCodes, Kind::Number},
    {"clock_delay_ps", 1, Kind::Number},
    {"ckb_spacing_ps", 1, Kind::Number},
    {"jitter_rms_ps", 1, Kind::Number},
    {"noise_rms_mv", 1, Kind::Number},
    {"deskew_supply_ps", 1, Kind::Number},
};

// Same grammar as the Python reader: optional sign, digits with an optional point, optional exponent.
bool plain_number(const std::string &word, double &value) {
    size_t at = 0;
    if (at < word.size() && (word[at] == '+' || word[at] == '-')) at++;
    size_t digits = 0;
    while (at < word.size() && std::isdigit(static_cast<unsigned char>(word[at]))) at++, digits++;
    if (at < word.size() && word[at] == '.') {
        at++;
        while (at < word.size() && std::isdigit(static_cast<unsigned char>(word[at]))) at++, digits++;
    }
    if (digits == 0) return false;
    if (at < word.size() && (word[at] == 'e' || word[at] == 'E')) {
        at++;
        if (at < word.size() && (word[at] == '+' || word[at] == '-')) at++;
        size_t exponent = 0;
        while (at < word.size() && std::isdigit(static_cast<unsigned char>(word[at]))) at++, exponent++;
        if (exponent == 0) return false;
    }
    if (at != word.size()) return false;
    value = std::strtod(word.c_str(), nullptr);
    return std::isfinite(value);
}

bool plain_word(const std::string &word) {
    for (char c : word) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.' && c != '+' && c != '-') return false;
    }
    return !word.empty();
}

std::string trim(const std::string &text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

bool read_parameters(const std::string &path, Parameters &parameters, std::string &error) {
    std::ifstream file(path);
    if (!file) {
        error = path + ": cannot open the parameter file";
        return false;
    }

    // LINES TO KEYS
    std::map<std::string, std::pair<int, std::vector<std::string>>> found;
    std::set<std::string> known;
    for (const Key &key : kKeys) known.insert(key.name);
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;
        size_t equals = line.find('=');
        std::string where = path + ":" + std::to_string(number);
        if (equals == std::string::npos) {
            error = where + ": no '=' in line";
            return false;
        }
        std::string name = trim(line.substr(0, equals));
        if (!known.count(name)) {
            error = where + ": unknown key " + name;
            return false;
        }
        if (found.count(name)) {
            error = where + ": key " + name + " given twice";
            return false;
        }
        std::istringstream words(line.substr(equals + 1));
        std::vector<std::string> values;
        std::string word;
        while (words >> word) values.push_back(word);
        found[name] = {number, values};
    }

    // VALUES
    Parameters result;
    std::map<std::string, std::vector<double>> arrays;
    for (const Key &key : kKeys) {
        auto entry = found.find(key.name);
        if (entry == found.end()) {
            error = path + ": key " + key.name + " is missing";
            return false;
        }
        std::string where = path + ":" + std::to_string(entry->second.first);
        const std::vector<std::string> &words = entry->second.second;
        if (words.empty() || (key.count && static_cast<int>(words.size()) != key.count)) {
            error = where + ": key " + key.name + " holds " + std::to_string(words.size()) + " values, expected " +
                    (key.count ? std::to_string(key.count) : std::string("at least one"));
            return false;
        }
        if (key.kind == Kind::Word) {
            if (!plain_word(words[0])) {
                error = where + ": key " + key.name + " must be one word, got '" + words[0] + "'";
                return false;
            }
            result.corner = words[0];
            continue;
        }
        std::vector<double> values;
        for (const std::string &word : words) {
            double value;
            if (!plain_number(word, value)) {
                error = where + ": key " + key.name + " holds '" + word + "', which is not a number";
                return false;
            }
            values.push_back(value);
        }
        if (key.count == 1) result.scalars[key.name] = values[0];
        arrays[key.name] = values;
    }
    result.unit_ps = result.scalars["unit_ps"];
    result.pulse_step_ps = result.scalars["pulse_step_ps"];
    result.pulse_start_ps = result.scalars["pulse_start_ps"];
    result.pulse_v = arrays["pulse_v"];
    result.fext_left_v = arrays["fext_left_v"];
    result.fext_right_v = arrays["fext_right_v"];
    result.pad_high_v = result.scalars["pad_high_v"];
    result.pad_low_v = result.scalars["pad_low_v"];
    result.vref_taps_v = arrays["vref_taps_v"];
    result.offset0_mv = result.scalars["offset0_mv"];
    result.offset1_mv = result.scalars["offset1_mv"];
    result.aperture_ps = result.scalars["aperture_ps"];
    result.deskew_ps = arrays["deskew_ps"];
    result.clock_delay_ps = result.scalars["clock_delay_ps"];
    result.ckb_spacing_ps = result.scalars["ckb_spacing_ps"];
    result.jitter_rms_ps = result.scalars["jitter_rms_ps"];
    result.noise_rms_mv = result.scalars["noise_rms_mv"];
    result.deskew_supply_ps = result.scalars["deskew_supply_ps"];

    // CONSISTENCY
    size_t length = result.pulse_v.size();
    if (result.fext_left_v.size() != length || result.fext_right_v.size() != length) {
        error = path + ": pulse_v, fext_left_v and fext_right_v differ in length";
        return false;
    }
    if (result.unit_ps <= 0 || result.pulse_step_ps <= 0) {
        error = path + ": unit_ps and pulse_step_ps must be positive";
        return false;
    }
    if (length < 2 || length * result.pulse_step_ps < result.unit_ps) {
        error = path + ": the responses span less than one unit";
        return false;
    }
    if (result.pad_high_v <= result.pad_low_v) {
        error = path + ": pad_high_v must be above pad_low_v";
        return false;
    }
    for (int code = 1; code < kTaps; code++) {
        if (result.vref_taps_v[code] <= result.vref_taps_v[code - 1]) {
            error = path + ": vref_taps_v must rise with the code";
            return false;
        }
    }
    if (std::fabs(result.deskew_ps[0]) > 1e-6) {
        error = path + ": deskew_ps must start at 0 (coarse 0 fine 0)";
        return false;
    }
    if (result.aperture_ps < 0 || result.jitter_rms_ps < 0 || result.noise_rms_mv < 0) {
        error = path + ": aperture_ps, jitter_rms_ps and noise_rms_mv must not be negative";
        return false;
    }
    if (result.ckb_spacing_ps <= 0) {
        error = path + ": ckb_spacing_ps must be positive";
        return false;
    }
    parameters = result;
    return true;
}

}  // namespace electrolane
