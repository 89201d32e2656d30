// The model's runs: each prints name = value lines on stdout
#pragma once

#include <string>

#include "link.h"
#include "params.h"

struct Options {
    std::string run;
    std::string params;
    std::string trace;
    int trace_every = 1;
    std::string sigdet_edges;
    std::string tx_bits;
    double sigdet_threshold = -1;
    Scenario scenario;

    double stop = -1;
    double hold = 10e-6;
    double rj = 0.5e-12;

    double idle_at = -1;
    double idle_for = 0;
    Silence idle_kind = Silence::common_mode;
    // one idle length in place of the relock sweep
    double relock_idle = -1;
    double hold_for = 1e-3;
    double pattern_bits = 4294967296.0;

    long margin_first = 0;
    long margin_count = 0;

    double sj_uipp = 0;
    double jtol_step = 0.05;
    double jtol_most = 16.0;
    double ber_window = 20e-6;
    int settle_periods = 5;
    int dwell_periods = 20;

    int bathtub_points = 41;
    std::string curve;
};

// Each returns the number of TX bits simulated.
double run_lock(const Params& params, const Options& options);
double run_loop(const Params& params, const Options& options);
double run_relock(const Params& params, const Options& options);
double run_hold(const Params& params, const Options& options);
double run_jtol(const Params& params, const Options& options);
double run_bathtub(const Params& params, const Options& options);
double run_replay(const Params& params, const Options& options);
double run_stages(const Params& params, const Options& options);
double run_pattern(const Options& options);
