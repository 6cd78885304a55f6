#ifndef ELECTROLANE_PARAMETERS_H
#define ELECTROLANE_PARAMETERS_H

#include <map>
#include <string>
#include <vector>

namespace electrolane {

constexpr int kTaps = 128;
constexpr int kFineCodes = 128;
constexpr int kCoarseCodes = 2;

struct Parameters {
    std::string corner;
    double unit_ps = 0;
    double pulse_step_ps = 0;
    double pulse_start_ps = 0;
    std::vector<double> pulse_v;
    std::vector<double> fext_left_v;
    std::vector<double> fext_right_v;
    double pad_high_v = 0;
    double pad_low_v = 0;
    std::vector<double> vref_taps_v;
    double offset0_mv = 0;
    double offset1_mv = 0;
    double aperture_ps = 0;
    std::vector<double> deskew_ps;
    double clock_delay_ps = 0;
    double ckb_spacing_ps = 0;
    double jitter_rms_ps = 0;
    double noise_rms_mv = 0;
    double deskew_supply_ps = 0;

    std::map<std::string, double> scalars;  // every one-number key, for el_model_param

    double deskew(int coarse, int fine) const { return deskew_ps[coarse * kFineCodes + fine]; }
    double threshold(int sampler, int code) const {
        return vref_taps_v[code] + 1e-3 * (sampler == 0 ? offset0_mv : offset1_mv);
    }
};

// Reads a parameter file; on failure returns false with a message naming the file, line and key.
bool read_parameters(const std::string &path, Parameters &parameters, std::string &error);

}  // namespace electrolane

#endif
