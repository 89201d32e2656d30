// Model parameters, read strictly from a key = value file
#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double ui = 0;
    double ref_hz = 0;

    // channel, pads, termination and CTLE
    double pulse_dt = 0;
    double pulse_start = 0;
    std::vector<double> pulse;
    double dc_gain = 0;
    double coupling_tau = 0;

    // CTLE input high-pass
    double offset_tau = 0;
    double offset_gain = 0;

    // samplers, in phase order d0 e0 d1 e1 d2 e2 d3 e3
    std::array<double, 8> sampler_offset{};
    double sampler_noise = 0;
    double sampler_tau = 0;
    double sampler_delay = 0;

    // ring
    std::vector<double> ring_vctrl;
    std::array<std::vector<double>, 8> ring_f;
    double ring_jitter = 0;

    // V/I, signed currents into vctrl
    std::vector<double> vi_vctrl;
    std::array<std::vector<double>, 4> vi_up;
    std::array<std::vector<double>, 4> vi_dn;
    std::vector<double> vi_fll_up;
    std::vector<double> vi_fll_dn;
    std::vector<double> vi_leak;
    double pd_delay = 0;

    // filter
    double filter_r = 0;
    double filter_c = 0;
    double filter_ripple = 0;
    double filter_park = 0;
    double filter_park_tau = 0;

    // signal detector
    double sigdet_threshold = 0;
    double sigdet_assert = 0;
    double sigdet_release = 0;
    // its mean - 3 sigma and mean + 3 sigma over mismatch, optional and given together
    std::optional<double> sigdet_threshold_low3;
    std::optional<double> sigdet_threshold_high3;
};

// Throws ParamError naming the file and the key (or line) on any fault.
Params read_params(const std::string& path);
