#include "runs.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <limits>

#include "word_checker.h"

namespace {

const double never = -1;

void print(const char* name, double value, int decimals = 3)
{
    std::printf("%s = %.*f\n", name, decimals, value);
}

void print(const char* name, long value)
{
    std::printf("%s = %ld\n", name, value);
}

// A search span of twice the lag and two words more either side, a few hundred bits.
int search_span(double lag)
{
    return 64 * int(std::ceil((2 * lag + 128) / 64));
}

// Lock is the first time after which no delivered bit differs from the one sent and the lock
// flag stays set, confirmed over `hold` of run; a candidate needs an alignment of the word
// checker. The logic's PRBS7 checker only gives the printed count, cleared when the watch
// starts and whenever it saturates.
class LockWatch {
public:
    LockWatch(Link& link, double hold)
        : link_(link), hold_(hold), checker_(int(std::lround(link.word_lag())), search_span(link.word_lag()))
    {
        link_.on_bit = [this](const Bit& bit) { checker_.sent(bit); };
        link_.on_word = [this](double t, uint32_t word) { checker_.delivered(t, word); };
    }

    LockWatch(const LockWatch&) = delete;
    LockWatch& operator=(const LockWatch&) = delete;

    void start(double after)
    {
        link_.write_register(after + 50e-9, 2, 0);
        after_ = after;
        counting_ = false;
        candidate_ = never;
        margin_ = std::numeric_limits<double>::infinity();
        run_margin_ = std::numeric_limits<double>::infinity();
        fll_time_ = 0;
        tracked_ = false;
        last_ = after;
    }

    bool update(double t)
    {
        if (t >= after_ && !counting_) {
            counting_ = true;
            from_ = totals();
        }
        if (t >= after_ && link_.state() == 3 && !tracked_)
            fll_time_ += t - std::max(last_, after_);
        if (t >= after_ && link_.state() >= 4 && link_.state() <= 5)
            tracked_ = true;
        last_ = t;

        if (link_.errors_read() && link_.errors() != checker_errors_) {
            checker_errors_ = link_.errors();
            if (checker_errors_ == 0xffff)
                link_.write_register(t, 2, 0);
        }

        if (checker_.last_error() >= candidate_)
            candidate_ = never;
        if (!link_.lock() || t < after_ || !checker_.aligned())
            candidate_ = never;
        else if (candidate_ == never) {
            candidate_ = t;
            band_ = link_.band();
            vcap_ = link_.vcap();
            margin_ = std::numeric_limits<double>::infinity();
        }
        return confirmed(t);
    }

    bool confirmed(double t) const { return candidate_ != never && t - candidate_ >= hold_; }

    // noisy vertical margin: the decided input, signed by the bit sent, from the lock on
    void sample(const DataSample& sample)
    {
        const Bit* bit = link_.channel().bit_at(sample.time);
        if (!bit || bit->level == 0 || sample.time < after_)
            return;
        double margin = bit->level > 0 ? sample.input : -sample.input;
        run_margin_ = std::min(run_margin_, margin);
        if (candidate_ != never)
            margin_ = std::min(margin_, margin);
    }

    double candidate() const { return candidate_; }
    int band() const { return band_; }
    double vcap() const { return vcap_; }
    // From the lock on, or over the whole watch when there was none. A candidate that the run's
    // end cut short may have seen no sample yet, so it gives no margin.
    double margin(bool locked) const { return locked ? margin_ : run_margin_; }
    double fll_time() const { return fll_time_; }

    struct Counts {
        long bits_compared = 0;
        long bit_errors = 0;
        long errored_words = 0;
        long slips = 0;
    };

    Counts totals() const
    {
        return {checker_.bits_compared(), checker_.bit_errors(), checker_.errored_words(), checker_.slips()};
    }

    // from the watch's start
    Counts counts() const
    {
        if (!counting_)
            return {};
        Counts now = totals();
        return {now.bits_compared - from_.bits_compared, now.bit_errors - from_.bit_errors,
                now.errored_words - from_.errored_words, now.slips - from_.slips};
    }

private:
    Link& link_;
    double hold_;
    WordChecker checker_;
    double after_ = 0;
    bool counting_ = false;
    Counts from_;
    double candidate_ = never;
    uint16_t checker_errors_ = 0;
    int band_ = 0;
    double vcap_ = 0;
    double margin_ = 0;
    double run_margin_ = 0;
    double fll_time_ = 0;
    bool tracked_ = false;
    double last_ = 0;
};

std::ofstream open_csv(const std::string& path, const char* header)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << header << '\n';
    return file;
}

class Trace {
public:
    Trace(const std::string& path, int every, double ref_hz) : every_(std::max(1, every)), ref_hz_(ref_hz)
    {
        if (path.empty())
            return;
        file_.open(path);
        if (!file_)
            throw std::runtime_error("cannot write the trace " + path);
        file_ << "time_us,state,band,count_error,vctrl,vcap,lock,pd_en,fll_pulses,bits_compared,bit_errors\n";
    }

    // count error of a 128-cycle FLL window, from the ring's present frequency, and the word
    // checker's counts from the run's start
    void row(const Link& link, double t, const LockWatch::Counts& counts)
    {
        if (!file_.is_open() || count_++ % every_)
            return;
        double count = link.ring_frequency() / 4 * 128 / ref_hz_;
        char line[200];
        std::snprintf(line, sizeof line, "%.4f,%d,%d,%.2f,%.5f,%.5f,%d,%d,%d,%ld,%ld\n", t * 1e6, link.state(),
                      link.band(), count - 1024, link.vctrl(), link.vcap(), link.lock() ? 1 : 0,
                      link.pd_en() ? 1 : 0, link.fll_pulses(), counts.bits_compared, counts.bit_errors);
        file_ << line;
    }

private:
    std::ofstream file_;
    int every_;
    double ref_hz_;
    long count_ = 0;
};

class Excursion {
public:
    void watch(double from, double to)
    {
        from_ = from;
        to_ = to;
    }

    void observe(double t, double vctrl, bool pd_en)
    {
        if (from_ < 0 || t < from_ || (to_ > from_ && t > to_))
            return;
        if (pd_off_ < 0 && !pd_en)
            pd_off_ = t;
        if (!started_) {
            entry_ = vctrl;
            started_ = true;
        }
        largest_ = std::max(largest_, std::fabs(vctrl - entry_));
        low_ = std::min(low_, vctrl);
        high_ = std::max(high_, vctrl);
    }

    bool active() const { return from_ >= 0; }
    double largest() const { return largest_; }
    double low() const { return low_; }
    double high() const { return high_; }
    // from the start to pd_en seen low, or to `end` if it never was
    double pd_en_off(double end) const { return (pd_off_ >= 0 ? pd_off_ : end) - from_; }

private:
    double from_ = -1;
    double pd_off_ = -1;
    double to_ = -1;
    bool started_ = false;
    double entry_ = 0;
    double largest_ = 0;
    double low_ = INFINITY;
    double high_ = -INFINITY;
};

// natural log of the Gaussian tail Q(x)
double log_q(double x)
{
    if (x < 30)
        return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    double inverse = 1 / (x * x);
    return -0.5 * x * x - std::log(x) - 0.5 * std::log(2 * M_PI) +
           std::log1p(-inverse + 3 * inverse * inverse - 15 * inverse * inverse * inverse);
}

// Mean decision error probability over data samples, from Gaussian noise and timing
// jitter around each sample's noiseless input.
class BitErrorEstimate {
public:
    BitErrorEstimate(const Link& link, double noise, double jitter) : link_(link), noise_(noise), jitter_(jitter) {}

    void reset()
    {
        log_sum_ = -INFINITY;
        count_ = 0;
        wrong_ = 0;
        worst_ = INFINITY;
    }

    void sample(const DataSample& sample)
    {
        const Bit* bit = link_.channel().bit_at(sample.time);
        if (!bit || bit->level == 0)
            return;
        double margin = bit->level > 0 ? sample.input : -sample.input;
        if ((sample.value ? 1 : -1) != (bit->level > 0 ? 1 : -1))
            ++wrong_;
        double slope = link_.channel().slope(sample.time);
        double sigma = std::sqrt(noise_ * noise_ + slope * slope * jitter_ * jitter_);
        double log_p = sigma > 0 ? log_q(margin / sigma) : (margin > 0 ? -INFINITY : 0);
        if (sigma > 0)
            worst_ = std::min(worst_, margin / sigma);
        double high = std::max(log_sum_, log_p);
        if (high > -INFINITY)
            log_sum_ = high + std::log(std::exp(log_sum_ - high) + std::exp(log_p - high));
        ++count_;
    }

    double log10_ber() const { return count_ ? (log_sum_ - std::log(double(count_))) / std::log(10.0) : 0; }
    long count() const { return count_; }
    long wrong() const { return wrong_; }
    double worst_sigmas() const { return worst_; }

private:
    const Link& link_;
    double noise_;
    double jitter_;
    double log_sum_ = -INFINITY;
    long count_ = 0;
    long wrong_ = 0;
    double worst_ = INFINITY;
};

double last_disturbance(const Options& options)
{
    const Scenario& s = options.scenario;
    double last = s.reset_release;
    for (auto [at, width] : s.reset_pulses)
        last = std::max(last, at + width);
    for (auto [at, enable] : s.enable_writes)
        last = std::max(last, at);
    for (const Idle& idle : s.tx.idles)
        last = std::max(last, idle.to);
    for (const PatternChange& change : s.tx.pattern_changes)
        last = std::max(last, change.from);
    if (s.ring_stop >= 0)
        last = std::max(last, s.ring_stop + s.ring_stop_for);
    if (s.ring_push >= 0)
        last = std::max(last, s.ring_push + s.ring_push_for);
    last = std::max(last, s.stuck_at);
    if (options.idle_at >= 0)
        last = std::max(last, options.idle_at + options.idle_for);
    return last;
}

Scenario with_idle(const Options& options)
{
    Scenario scenario = options.scenario;
    if (options.idle_at >= 0) {
        double to = options.idle_for > 0 ? options.idle_at + options.idle_for : INFINITY;
        scenario.tx.idles.push_back({options.idle_at, to, options.idle_kind});
    }
    return scenario;
}

void report_speed(double bits, std::clock_t started)
{
    double cpu = double(std::clock() - started) / CLOCKS_PER_SEC;
    std::fprintf(stderr, "model: %.0f bits in %.2f CPU s, %.3g bits per CPU second\n", bits, cpu,
                 cpu > 0 ? bits / cpu : 0);
}

struct Locked {
    bool locked;
    double time;
};

// Runs until lock is confirmed after `after`, or to `stop`.
Locked run_to_lock(Link& link, LockWatch& watch, Trace& trace, Excursion& excursion, double after, double stop)
{
    watch.start(after);
    link.on_reference = [&](double t) {
        trace.row(link, t, watch.totals());
        excursion.observe(t, link.vctrl(), link.pd_en());
        return watch.update(t);
    };
    link.on_data = [&](const DataSample& sample) {
        watch.sample(sample);
        excursion.observe(sample.time, link.vctrl(), link.pd_en());
    };
    link.run(stop);
    bool locked = watch.confirmed(link.time());
    return {locked, locked ? watch.candidate() : link.time()};
}

void print_loop(const Link& link, int band, double vcap)
{
    double kvco = link.kvco_at(band, vcap);
    double unit = link.unit_current_at(vcap);
    double period = 1 / link.ring_frequency_at(band, vcap);
    print("ring_ghz", link.ring_frequency_at(band, vcap) * 1e-9, 4);
    print("kvco_ghz_per_v", kvco * 1e-9, 4);
    print("iunit_ua", unit * 1e6, 4);
    print("kvco_iunit_r_mhz", kvco * unit * link.filter_r() * 1e-6, 3);
    print("rc_over_tring", link.filter_r() * link.filter_c() / period, 3);
}

}  // namespace

double run_lock(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    Link link(params, with_idle(options));
    LockWatch watch(link, options.hold);
    Trace trace(options.trace, options.trace_every, params.ref_hz);
    Excursion excursion;
    if (options.idle_at >= 0)
        excursion.watch(options.idle_at, options.idle_for > 0 ? options.idle_at + options.idle_for : -1);

    std::ofstream bits;
    if (!options.tx_bits.empty()) {
        bits = open_csv(options.tx_bits, "index,edge_s,level");
        link.on_bit = [&, checked = link.on_bit](const Bit& bit) {
            checked(bit);
            char line[80];
            std::snprintf(line, sizeof line, "%ld,%.9e,%g\n", bit.index, bit.edge, bit.level);
            bits << line;
        };
    }

    double after = last_disturbance(options);
    double stop = options.stop > 0 ? options.stop : after + 100e-6;
    Locked result = run_to_lock(link, watch, trace, excursion, after, stop);
    if (!options.sigdet_edges.empty()) {
        std::ofstream edges = open_csv(options.sigdet_edges, "time_s,sig_det");
        char line[64];
        for (const SignalDetector::Edge& edge : link.sigdet_edges()) {
            std::snprintf(line, sizeof line, "%.9e,%d\n", edge.time, edge.level ? 1 : 0);
            edges << line;
        }
    }
    double release = options.scenario.reset_release;
    if (!result.locked)
        std::fprintf(stderr, "model: no lock within the %.2f us run; its length stands as the lock time\n",
                     link.time() * 1e6);

    print("locked", long(result.locked));
    print("cold_lock_us", (result.time - release) * 1e6);
    print("lock_time_us", result.time * 1e6);
    print("lock_after_us", (result.time - after) * 1e6);
    int band = result.locked ? watch.band() : link.band();
    double vcap = result.locked ? watch.vcap() : link.vcap();
    print("band", long(band));
    print("vcap_v", vcap, 5);
    print("fll_windows", std::round(watch.fll_time() * params.ref_hz / 128), 0);
    print("fll_pulses", long(link.fll_pulses()));
    print("noisy_margin_mv", watch.margin(result.locked) * 1e3, 2);
    print_loop(link, band, vcap);
    print("state", long(link.state()));
    print("cal_fail", long(link.cal_fail()));
    print("checker_errors", long(link.errors()));
    LockWatch::Counts counts = watch.counts();
    print("bits_compared", counts.bits_compared);
    print("bit_errors", counts.bit_errors);
    print("errored_words", counts.errored_words);
    print("slips", counts.slips);
    if (excursion.active()) {
        print("vctrl_excursion_mv", excursion.largest() * 1e3, 2);
        print("vctrl_idle_low_v", excursion.low(), 4);
        print("vctrl_idle_high_v", excursion.high(), 4);
        print("pd_en_off_ns", excursion.pd_en_off(link.time()) * 1e9, 2);
    }
    if (options.scenario.ring_stop >= 0) {
        print("ring_restarted", long(link.ring_restarted_at() >= 0));
        print("ring_restart_us", link.ring_restarted_at() * 1e6);
    }
    print("run_us", link.time() * 1e6);
    report_speed(link.bits_sent(), started);
    return link.bits_sent();
}

double run_loop(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    Link link(params, options.scenario);
    LockWatch watch(link, options.hold);
    Trace trace(options.trace, options.trace_every, params.ref_hz);
    Excursion excursion;
    double release = options.scenario.reset_release;
    Locked result = run_to_lock(link, watch, trace, excursion, release,
                                options.stop > 0 ? options.stop : release + 100e-6);
    if (!result.locked)
        std::fprintf(stderr, "model: no lock within the %.2f us run; loop figures are at the run's end\n",
                     link.time() * 1e6);
    print("locked", long(result.locked));
    int band = result.locked ? watch.band() : link.band();
    double vcap = result.locked ? watch.vcap() : link.vcap();
    print("band", long(band));
    print("vcap_v", vcap, 5);
    print_loop(link, band, vcap);
    report_speed(link.bits_sent(), started);
    return link.bits_sent();
}

namespace {

struct Relock {
    bool cold_locked = true;
    bool locked = false;
    double time = 0;
    double swing = 0;
    bool band_kept = true;
    double bits = 0;
};

// A fresh cold lock, the idle, and the relock after it within --stop.
Relock relock_after(const Params& params, const Options& options, Silence kind, double length,
                    const std::string& trace_path, const std::string& label)
{
    Link link(params, options.scenario);
    LockWatch watch(link, options.hold);
    Trace trace(trace_path, options.trace_every, params.ref_hz);
    Excursion excursion;
    double release = options.scenario.reset_release;
    double limit = options.stop > 0 ? options.stop : 50e-6;
    Relock relock;

    // With no lock before it an idle proves nothing, so it stands missed at the limit.
    if (!run_to_lock(link, watch, trace, excursion, release, release + 100e-6).locked) {
        std::fprintf(stderr, "model: no cold lock before the idle (%s); it counts as missed\n", label.c_str());
        relock.cold_locked = false;
        relock.time = limit;
        relock.bits = link.bits_sent();
        return relock;
    }
    int band = link.band();

    double idle = std::max(link.time(), link.sent_to()) + 1e-9;
    double resume = idle + length;
    link.add_idle({idle, resume, kind});
    excursion.watch(idle, resume);
    Locked again = run_to_lock(link, watch, trace, excursion, resume, resume + limit);
    if (!again.locked)
        std::fprintf(stderr, "model: no relock within %.2f us after the idle (%s); the run stands as the time\n",
                     (link.time() - resume) * 1e6, label.c_str());
    relock.locked = again.locked;
    relock.time = again.time - resume;
    relock.swing = excursion.largest();
    relock.band_kept = link.band() == band;
    relock.bits = link.bits_sent();
    return relock;
}

// 10ns, 200ns, 1us and so on
std::string length_name(double seconds)
{
    char name[32];
    if (seconds < 1e-6 - 1e-12)
        std::snprintf(name, sizeof name, "%gns", std::round(seconds * 1e9 * 1000) / 1000);
    else
        std::snprintf(name, sizeof name, "%gus", std::round(seconds * 1e6 * 1000) / 1000);
    return name;
}

}  // namespace

double run_relock(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    std::vector<double> lengths = {10e-9, 20e-9, 50e-9, 200e-9, 1e-6, 10e-6, 50e-6};
    if (options.relock_idle > 0)
        lengths = {options.relock_idle};
    const char* kind_names[2] = {"common", "held"};
    Silence kinds[2] = {Silence::common_mode, Silence::held};

    double bits = 0;
    double worst[2] = {0, 0};
    double swings[2] = {0, 0};
    double worst_length = lengths.front();
    double worst_time = -1;
    long missed = 0;
    bool kept = true;
    std::vector<std::pair<std::string, double>> figures;
    Relock unlocked;
    bool cold = true;
    for (int i = 0; i < 2; ++i) {
        for (double length : lengths) {
            std::string name = std::string(kind_names[i]) + "_" + length_name(length);
            bool first = i == 0 && length == lengths.front();
            // Every run is the same up to its idle, so one without a cold lock stands for all.
            Relock relock = cold ? relock_after(params, options, kinds[i], length,
                                                first ? options.trace : std::string(), name)
                                 : unlocked;
            if (cold && !relock.cold_locked) {
                cold = false;
                unlocked = relock;
                unlocked.bits = 0;
            }
            bits += relock.bits;
            figures.push_back({"relock_" + name + "_us", relock.time});
            worst[i] = std::max(worst[i], relock.time);
            swings[i] = std::max(swings[i], relock.swing);
            kept = kept && relock.band_kept;
            missed += relock.locked ? 0 : 1;
            if (relock.time > worst_time) {
                worst_time = relock.time;
                worst_length = length;
            }
        }
    }
    report_speed(bits, started);

    print("relock_common_us", worst[0] * 1e6);
    print("relock_held_us", worst[1] * 1e6);
    print("relock_us", std::max(worst[0], worst[1]) * 1e6);
    for (const auto& [name, time] : figures)
        print(name.c_str(), time * 1e6);
    print("relock_worst_idle_us", worst_length * 1e6);
    print("relocks_missed", missed);
    print("vctrl_excursion_common_mv", swings[0] * 1e3, 2);
    print("vctrl_excursion_held_mv", swings[1] * 1e3, 2);
    print("band_kept", long(kept));
    print("idle_us", *std::max_element(lengths.begin(), lengths.end()) * 1e6, 3);
    return bits;
}

// Cold lock as the lock run has it, then `hold_for` more of the same traffic, counted apart.
double run_hold(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    Link link(params, with_idle(options));
    LockWatch watch(link, options.hold);
    Trace trace(options.trace, options.trace_every, params.ref_hz);
    Excursion excursion;
    double after = last_disturbance(options);
    double stop = options.stop > 0 ? options.stop : after + 100e-6;
    Locked cold = run_to_lock(link, watch, trace, excursion, after, stop);
    if (!cold.locked)
        std::fprintf(stderr, "model: no cold lock within the %.2f us run; the hold runs on and reads as a failure\n",
                     link.time() * 1e6);

    double from = link.time();
    LockWatch::Counts before = watch.totals();
    int lock_drops = link.lock_drops();
    int pd_en_drops = link.pd_en_drops();
    int fll_pulses = link.fll_pulses();
    bool failed = !cold.locked;
    link.on_data = nullptr;
    link.on_reference = [&](double t) {
        trace.row(link, t, watch.totals());
        failed = failed || link.cal_fail() || link.state() == 7;
        return false;
    };
    link.run(from + options.hold_for);
    failed = failed || link.cal_fail() || link.state() == 7;
    LockWatch::Counts after_hold = watch.totals();

    print("locked", long(cold.locked));
    print("cold_lock_us", (cold.time - options.scenario.reset_release) * 1e6);
    print("hold_us", (link.time() - from) * 1e6);
    print("hold_bits_compared", after_hold.bits_compared - before.bits_compared);
    print("hold_bit_errors", after_hold.bit_errors - before.bit_errors);
    print("hold_errored_words", after_hold.errored_words - before.errored_words);
    print("hold_slips", after_hold.slips - before.slips);
    print("hold_lock_drops", long(link.lock_drops() - lock_drops));
    print("hold_fail", long(failed));
    print("hold_pd_en_drops", long(link.pd_en_drops() - pd_en_drops));
    print("hold_fll_pulses", long(link.fll_pulses() - fll_pulses));
    print("state", long(link.state()));
    print("cal_fail", long(link.cal_fail()));
    print("checker_errors", long(link.errors()));
    print("run_us", link.time() * 1e6);
    report_speed(link.bits_sent(), started);
    return link.bits_sent();
}

namespace {

struct Trial {
    bool locked = false;
    bool pass = false;
    double log10_ber = 0;
    double worst_sigmas = 0;
    long estimated = 0;
    double bits = 0;
};

// Lock without sinusoidal jitter, then apply it from a zero crossing, let the loop settle
// and estimate the BER over the window.
Trial jitter_trial(const Params& params, const Options& options, double uipp, double hold, double window)
{
    Scenario scenario = options.scenario;
    // Sampler noise and the TX's random jitter enter the estimate, not the decisions.
    scenario.noise = false;
    scenario.tx.rj = 0;
    scenario.tx.sj.clear();
    Link link(params, scenario);
    LockWatch watch(link, hold);
    Trace trace(std::string(), 1, params.ref_hz);
    Excursion excursion;
    double release = scenario.reset_release;
    Trial trial;
    trial.locked = run_to_lock(link, watch, trace, excursion, release, release + 100e-6).locked;
    if (trial.locked) {
        double period = 1 / scenario.tx.sj_hz;
        link.on_data = nullptr;
        link.on_reference = nullptr;
        if (uipp > 0) {
            double from = std::ceil((std::max(link.time(), link.sent_to()) + 5e-9) / period) * period;
            link.add_sj_step({from, uipp});
            link.run(from + options.settle_periods * period);
        }
        BitErrorEstimate estimate(link, options.scenario.noise ? params.sampler_noise : 0, options.scenario.tx.rj);
        estimate.reset();
        long before = watch.totals().errored_words;
        link.on_data = [&](const DataSample& sample) { estimate.sample(sample); };
        link.run(link.time() + window);
        trial.log10_ber = estimate.log10_ber();
        trial.worst_sigmas = estimate.worst_sigmas();
        trial.estimated = estimate.count();
        trial.pass = trial.log10_ber <= -12 && watch.totals().errored_words == before && link.lock();
    }
    trial.bits = link.bits_sent();
    return trial;
}

}  // namespace

double run_jtol(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    double bits = 0;
    int trials = 0;
    auto trial = [&](double uipp, double hold, double window) {
        Trial result = jitter_trial(params, options, uipp, hold, window);
        bits += result.bits;
        ++trials;
        return result;
    };

    Trial quiet = trial(0, options.hold, options.ber_window);
    if (!quiet.locked)
        std::fprintf(stderr, "model: no lock, so no jitter tolerance or BER\n");
    else if (!quiet.pass)
        std::fprintf(stderr, "model: the BER estimate or the checker fails without sinusoidal jitter\n");

    // Double the amplitude until a trial fails, then halve the bracket down to the step.
    double period = 1 / options.scenario.tx.sj_hz;
    double window = options.dwell_periods * period;
    double hold = std::min(options.hold, 2e-6);
    double passed = 0;
    double failed = -1;
    if (quiet.locked && quiet.pass) {
        for (double uipp = 8 * options.jtol_step; uipp <= options.jtol_most + 1e-9; uipp *= 2) {
            if (!trial(uipp, hold, window).pass) {
                failed = uipp;
                break;
            }
            passed = uipp;
        }
        if (failed < 0 && passed < options.jtol_most && trial(options.jtol_most, hold, window).pass)
            passed = options.jtol_most;
        else if (failed < 0 && passed < options.jtol_most)
            failed = options.jtol_most;
        while (failed > 0 && failed - passed > options.jtol_step + 1e-9) {
            double middle = std::round((passed + failed) / 2 / options.jtol_step) * options.jtol_step;
            if (middle <= passed || middle >= failed)
                break;
            if (trial(middle, hold, window).pass)
                passed = middle;
            else
                failed = middle;
        }
        if (failed < 0)
            std::fprintf(stderr, "model: the largest amplitude tried, %.2f UIpp, passed\n", options.jtol_most);
    }

    bool ten = std::fabs(options.scenario.tx.sj_hz - 10e6) < 1;
    print(ten ? "jtol_10mhz_uipp" : "jtol_uipp", passed, 3);
    print("jtol_failed_uipp", failed, 3);
    print("ber_log10", quiet.log10_ber, 2);
    print("ber_worst_sigmas", quiet.worst_sigmas, 2);
    print("locked", long(quiet.locked));
    print("sj_hz", options.scenario.tx.sj_hz, 0);
    print("ppm", options.scenario.tx.ppm, 1);
    print("rj_ps", options.scenario.tx.rj * 1e12, 3);
    print("noise_mv", (options.scenario.noise ? params.sampler_noise : 0) * 1e3, 3);
    print("ring_jitter_ps", options.scenario.ring_jitter ? params.ring_jitter * 1e12 : 0, 3);
    print("bits_estimated", quiet.estimated);
    print("trials", long(trials));
    report_speed(bits, started);
    return bits;
}

// The loop keeps its own lock point; each data sample's BER estimate is also taken at instants
// shifted from it by a fraction of a UI, with the sampler's offset and the bit it holds.
double run_bathtub(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    if (options.bathtub_points < 3 || options.bathtub_points % 2 == 0)
        throw std::runtime_error("--bathtub-points must be odd and at least 3");
    Scenario scenario = options.scenario;
    // Sampler noise and the TX's random jitter enter the estimate, not the decisions.
    scenario.noise = false;
    scenario.tx.rj = 0;
    Link link(params, scenario);
    LockWatch watch(link, options.hold);
    Trace trace(std::string(), 1, params.ref_hz);
    Excursion excursion;
    double release = scenario.reset_release;
    if (!run_to_lock(link, watch, trace, excursion, release, release + 100e-6).locked)
        throw std::runtime_error("no lock, so no bathtub");

    int points = options.bathtub_points;
    double noise = options.scenario.noise ? params.sampler_noise : 0;
    double rj = options.scenario.tx.rj;
    double ui = 1 / link.data_rate();
    std::vector<double> phase(points);
    std::vector<double> log_sum(points, -INFINITY);
    for (int i = 0; i < points; ++i)
        phase[i] = -0.5 + double(i) / (points - 1);
    long count = 0;

    link.on_reference = nullptr;
    link.on_data = [&](const DataSample& sample) {
        const Bit* bit = link.channel().bit_at(sample.time);
        if (!bit || bit->level == 0)
            return;
        double sign = bit->level > 0 ? 1 : -1;
        double offset = sample.input - sample.output;
        for (int i = 0; i < points; ++i) {
            double t = sample.time + phase[i] * ui;
            double margin = sign * (link.channel().output(t) + offset);
            double slope = link.channel().slope(t);
            double sigma = std::sqrt(noise * noise + slope * slope * rj * rj);
            double log_p = sigma > 0 ? log_q(margin / sigma) : (margin > 0 ? -INFINITY : 0);
            double high = std::max(log_sum[i], log_p);
            if (high > -INFINITY)
                log_sum[i] = high + std::log(std::exp(log_sum[i] - high) + std::exp(log_p - high));
        }
        ++count;
    };
    link.run(link.time() + options.ber_window);
    if (count == 0)
        throw std::runtime_error("no data sample in the bathtub window");

    std::vector<double> ber(points);
    for (int i = 0; i < points; ++i)
        ber[i] = (log_sum[i] - std::log(double(count))) / std::log(10.0);

    // opening at 1e-12 about the best point, interpolated in log10 BER
    int best = int(std::min_element(ber.begin(), ber.end()) - ber.begin());
    double open = 0;
    if (ber[best] <= -12) {
        auto edge = [&](int step) {
            int i = best;
            while (i + step >= 0 && i + step < points && ber[i + step] <= -12)
                i += step;
            if (i + step < 0 || i + step >= points)
                return phase[i];
            double share = (-12 - ber[i]) / (ber[i + step] - ber[i]);
            return phase[i] + share * (phase[i + step] - phase[i]);
        };
        open = edge(1) - edge(-1);
    }

    if (!options.curve.empty()) {
        std::ofstream file(options.curve);
        if (!file)
            throw std::runtime_error("cannot write the bathtub curve " + options.curve);
        file << "phase_ui,ber_log10\n";
        char line[80];
        for (int i = 0; i < points; ++i) {
            std::snprintf(line, sizeof line, "%.4f,%.3f\n", phase[i], std::max(ber[i], -999.0));
            file << line;
        }
    }

    print("bathtub_open_ui", open, 3);
    print("ber_log10_centre", std::max(ber[points / 2], -999.0), 2);
    print("ber_log10_best", std::max(ber[best], -999.0), 2);
    print("best_phase_ui", phase[best], 4);
    print("bits_estimated", count);
    print("bathtub_points", long(points));
    print("rj_ps", rj * 1e12, 3);
    print("noise_mv", noise * 1e3, 3);
    print("ring_jitter_ps", options.scenario.ring_jitter ? params.ring_jitter * 1e12 : 0, 3);
    report_speed(link.bits_sent(), started);
    return link.bits_sent();
}

double run_replay(const Params& params, const Options& options)
{
    std::clock_t started = std::clock();
    Scenario scenario = options.scenario;
    scenario.logic = false;
    scenario.offsets = false;
    scenario.noise = false;
    scenario.ring_jitter = false;
    scenario.tx.rj = 0;
    scenario.tx.sj.clear();
    if (scenario.vcap < 0)
        throw std::runtime_error("replay needs --vcap");
    if (options.margin_count <= 0)
        throw std::runtime_error("replay needs --margin-bits FIRST COUNT with COUNT > 0");
    Link link(params, scenario);

    long first = options.margin_first;
    long last = first + options.margin_count;
    double margin = INFINITY;
    long compared = 0;
    long wrong = 0;
    link.on_data = [&](const DataSample& sample) {
        if (sample.index < first || sample.index >= last)
            return;
        margin = std::min(margin, std::fabs(sample.output));
        ++compared;
        const Bit* bit = link.channel().bit_at(sample.time);
        if (!bit || bit->level == 0 || (bit->level > 0) != sample.value)
            ++wrong;
    };
    link.on_reference = [&](double) { return compared >= options.margin_count; };

    double f = link.ring_frequency_at(scenario.band, scenario.vcap);
    double stop = options.stop > 0 ? options.stop : scenario.first_phase0 + 4 * (last / 4.0 + 8) / f + 100e-9;
    link.run(stop);
    if (compared < options.margin_count)
        throw std::runtime_error("the run ended after " + std::to_string(compared) + " of " +
                                 std::to_string(options.margin_count) + " data samples");

    double target = link.data_rate() / 4;
    double at_enable = link.ring_frequency_at_pd_enable();
    print("sampling_margin_mv", margin * 1e3, 2);
    print("bits_compared", compared);
    print("bit_errors", wrong);
    if (link.pd_enabled_at() >= 0) {
        print("ring_ghz_at_pd_en", at_enable * 1e-9, 5);
        print("ring_error_pct", (at_enable / target - 1) * 100, 4);
    } else {
        std::fprintf(stderr, "model: pd_en stayed low, so there is no ring error at its rise\n");
    }
    print("band", long(scenario.band));
    print("vcap_end_v", link.vcap(), 5);
    print("vctrl_end_v", link.vctrl(), 5);
    report_speed(link.bits_sent(), started);
    return link.bits_sent();
}

// Known answers of single stages, from the parameters alone.
double run_stages(const Params& params, const Options&)
{
    // 4 uA into vctrl for 1 ns from rest at vdd/2
    LoopFilter filter(params, 1);
    filter.set(params.vdd / 2, params.vdd / 2);
    filter.advance(1e-9, 4e-6, false);
    print("filter_step_mv", (filter.vctrl() - params.vdd / 2) * 1e3, 6);
    print("filter_step_vcap_mv", (filter.vcap() - params.vdd / 2) * 1e3, 6);

    // park from 0 V for one filter_park_tau
    filter.set(0, 0);
    filter.advance(params.filter_park_tau, 0, true);
    print("park_vcap_v", filter.vcap(), 6);

    // TX held at +1 for 50 us, then at its common mode for 10 us
    Channel channel(params);
    long bits = std::lround(50e-6 / params.ui);
    for (long n = 0; n < bits; ++n)
        channel.send({n, n * params.ui, 1});
    double end = bits * params.ui;
    print("baseline_held_v", channel.output(end + channel.settle()), 6);
    long more = std::lround(10e-6 / params.ui);
    for (long n = bits; n < bits + more; ++n)
        channel.send({n, n * params.ui, 0});
    print("baseline_released_v", channel.output((bits + more) * params.ui + channel.settle()), 6);
    print("step_final_v", channel.step_final(), 6);

    // TX from rest to +1 for 100 ns, while the input high-pass takes the level out
    Channel stepped(params);
    long step_bits = std::lround(100e-9 / params.ui);
    for (long n = 0; n < step_bits; ++n)
        stepped.send({n, n * params.ui, 1});
    print("offset_step_100ns_v", stepped.output(step_bits * params.ui + stepped.settle()), 6);
    return 0;
}

// A pattern's period, found where the first 64 bits come round again, and its longest run of
// equal bits over one period and the 64 bits after it.
double run_pattern(const Options& options)
{
    Pattern pattern = make_pattern(options.scenario.tx.pattern);
    uint64_t head = 0;
    uint64_t window = 0;
    double period = 0;
    long run = 0;
    long longest = 0;
    int last = -1;
    double bits = 0;
    for (; bits < options.pattern_bits; bits += 1) {
        int bit = pattern();
        window = window >> 1 | uint64_t(bit) << 63;
        run = bit == last ? run + 1 : 1;
        longest = std::max(longest, run);
        last = bit;
        if (bits == 63)
            head = window;
        else if (bits > 63 && window == head) {
            period = bits - 63;
            bits += 1;
            break;
        }
    }
    print("pattern_bits", bits, 0);
    print("period_bits", period, 0);
    print("longest_run", longest);
    return bits;
}
