#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <string>
#include <vector>

#include "params.h"
#include "runs.h"

namespace {

const char* usage = R"(usage: cdr_model RUN --params FILE [options]

runs
  lock      reset release to lock (logic knobs below apply)
  loop      cold lock, then Kvco * I_unit * R and R * C / T_ring at the lock point
  relock    for each idle length, lock, idle at the TX's common mode or held at a level, then the data again
  hold      cold lock, then --hold-for more of the same traffic with its errors, drops and FLL pulses
  jtol      largest sinusoidal jitter with a BER estimate at or below 1e-12, and the BER without it
  bathtub   BER estimate against the data samplers' phase offset from the loop's lock point
  replay    the transistor lane's start: no logic, offsets, noise and random jitter off
  stages    known answers of the filter, the park switch, the coupling capacitors and the input high-pass
  pattern   the --pattern generator alone: its period and longest run of equal bits (no --params)

every run
  --params FILE           model parameters (required but for pattern)
  --seed N                seed of every random stream (1)
  --stop T                longest simulated time, s
  --ppm P                 data rate against the reference, ppm (200)
  --rj S                  TX random jitter, s rms (0.5e-12)
  --sj UIPP               TX sinusoidal jitter, UI peak to peak (0)
  --sj-hz F               its frequency, Hz (10e6)
  --no-offsets --no-noise --no-rj   sampler offsets, sampler noise, TX and ring random jitter off
  --hold T                time with lock set and no word in error that confirms a lock (10e-6)
  --trace FILE            CSV at reference edges of time, state, band, count error, vctrl, vcap, lock, pd_en,
                          FLL pulses, and the word checker's bits compared and bit errors
  --trace-every N         every Nth reference cycle (1)
  --pattern NAME          TX data from the start: prbs7, prbs15, prbs31, 1010 or 1100 (prbs7)
  --pattern-at T NAME     TX data from T on, from the pattern's first bit
  --sigdet-threshold V    replaces sigdet_threshold

logic cases
  --ring-scale F          every ring frequency times F
  --kvco-scale F          each band's slope about vdd/2 times F
  --c-scale F             filter_c times F
  --vcap V                vcap and vctrl at t = 0 (filter_park)
  --silent-until T        TX at its common mode until T
  --zero-offset NAME      sampler d0..d3 or e0..e3 at zero offset
  --band-override B       band override set to band B through the control register
  --idle T D KIND         idle from T for D (0: to the end), KIND common or held
  --stop-ring T D         ring stopped at T, restarted after D (0: never) or when the logic parks or changes band
  --ring-push T F D       ring at F times its frequency at T (at vcap), whatever vctrl and band do, for D (0: to the end)
  --reset-at T W          reset pulse at T, W long
  --stuck-data T WORD     des_data held at WORD (hex, such as ffff) from T on; sig_det still sees the TX
  --disable-at T          enable bit and band override cleared at T
  --enable-at T           enable bit set and band override cleared at T
  --checker-lock          control bit 5 (checker_lock) set with the first control write
  --sigdet-edges FILE     CSV of sig_det's edges: time and level
  --tx-bits FILE          CSV of every TX bit: index, leading edge and level

relock
  --idle-length T         this one idle length in place of the sweep 10ns 20ns 50ns 200ns 1us 10us 50us;
                          --stop is the limit after each idle (50e-6)

hold
  --hold-for T            traffic after the cold lock, s (1e-3)

jtol
  --jtol-step UIPP        resolution of the amplitude search (0.05)
  --jtol-most UIPP        largest amplitude tried (16)
  --ber-window T          window of the BER estimate without sinusoidal jitter (20e-6)
  --settle-periods N      jitter periods before each measurement (5)
  --dwell-periods N       jitter periods measured at each amplitude (20)

bathtub
  --bathtub-points N      odd number of phase offsets from -0.5 to 0.5 UI (41); --ber-window is the window
  --curve FILE            CSV of phase offset (UI) and log10 BER estimate

replay
  --band B --vcap V       band, and vcap = vctrl at t = 0
  --tx-start T            first data bit's leading edge at the TX (100e-12)
  --pd-enable-at T        pd_en low until T
  --first-phase0 T        the ring's first phase-0 instant
  --margin-bits FIRST N   data samples 4n + k (d(k) of ring cycle n) compared

pattern
  --bits N                most bits generated in looking for the period (2^32)
)";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Arguments {
public:
    Arguments(int argc, char** argv) : words_(argv + 1, argv + argc) {}

    bool more() const { return at_ < words_.size(); }
    std::string next() { return words_.at(at_++); }

    std::string value(const std::string& option)
    {
        if (!more())
            throw UsageError(option + " needs a value");
        return next();
    }

    double number(const std::string& option)
    {
        std::string word = value(option);
        char* end = nullptr;
        double result = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end)
            throw UsageError(option + ": '" + word + "' is not a number");
        return result;
    }

    long whole(const std::string& option)
    {
        std::string word = value(option);
        char* end = nullptr;
        long result = std::strtol(word.c_str(), &end, 10);
        if (end == word.c_str() || *end)
            throw UsageError(option + ": '" + word + "' is not a whole number");
        return result;
    }

private:
    std::vector<std::string> words_;
    size_t at_ = 0;
};

std::string pattern_name(const std::string& option, const std::string& name)
{
    if (known_pattern(name))
        return name;
    std::string names;
    for (const std::string& known : pattern_names())
        names += (names.empty() ? "" : ", ") + known;
    throw UsageError(option + ": no pattern " + name + " (" + names + ")");
}

uint16_t data_word(const std::string& option, const std::string& word)
{
    bool hex = !word.empty() && word.size() <= 4 &&
               std::all_of(word.begin(), word.end(), [](unsigned char c) { return std::isxdigit(c); });
    if (!hex)
        throw UsageError(option + ": '" + word + "' is not a 16-bit word in hex");
    return static_cast<uint16_t>(std::stoul(word, nullptr, 16));
}

int sampler_index(const std::string& name)
{
    static const std::map<std::string, int> index = {{"d0", 0}, {"e0", 1}, {"d1", 2}, {"e1", 3},
                                                     {"d2", 4}, {"e2", 5}, {"d3", 6}, {"e3", 7}};
    auto it = index.find(name);
    if (it == index.end())
        throw UsageError("--zero-offset: no sampler " + name);
    return it->second;
}

Options parse(int argc, char** argv)
{
    Arguments args(argc, argv);
    Options o;
    Scenario& s = o.scenario;
    s.tx.start = 100e-12;
    double sj = 0;
    bool rj = true;
    if (!args.more())
        throw UsageError("no run named");
    o.run = args.next();
    while (args.more()) {
        std::string option = args.next();
        if (option == "--params")
            o.params = args.value(option);
        else if (option == "--seed")
            s.seed = static_cast<uint64_t>(args.whole(option));
        else if (option == "--stop")
            o.stop = args.number(option);
        else if (option == "--ppm")
            s.tx.ppm = args.number(option);
        else if (option == "--rj")
            o.rj = args.number(option);
        else if (option == "--sj")
            sj = args.number(option);
        else if (option == "--sj-hz")
            s.tx.sj_hz = args.number(option);
        else if (option == "--no-offsets")
            s.offsets = false;
        else if (option == "--no-noise")
            s.noise = false;
        else if (option == "--no-rj")
            rj = false;
        else if (option == "--hold")
            o.hold = args.number(option);
        else if (option == "--trace")
            o.trace = args.value(option);
        else if (option == "--trace-every")
            o.trace_every = static_cast<int>(args.whole(option));
        else if (option == "--pattern")
            s.tx.pattern = pattern_name(option, args.value(option));
        else if (option == "--pattern-at") {
            double from = args.number(option);
            s.tx.pattern_changes.push_back({from, pattern_name(option, args.value(option))});
        } else if (option == "--sigdet-threshold") {
            o.sigdet_threshold = args.number(option);
            if (!(o.sigdet_threshold >= 0))
                throw UsageError("--sigdet-threshold must not be negative");
        } else if (option == "--sigdet-edges")
            o.sigdet_edges = args.value(option);
        else if (option == "--tx-bits")
            o.tx_bits = args.value(option);
        else if (option == "--ring-scale")
            s.ring_scale = args.number(option);
        else if (option == "--kvco-scale")
            s.kvco_scale = args.number(option);
        else if (option == "--c-scale")
            s.c_scale = args.number(option);
        else if (option == "--vcap")
            s.vcap = args.number(option);
        else if (option == "--silent-until")
            s.tx.idles.push_back({-1, args.number(option), Silence::common_mode});
        else if (option == "--zero-offset")
            s.zero_offset = sampler_index(args.value(option));
        else if (option == "--band-override")
            s.band_override = static_cast<int>(args.whole(option));
        else if (option == "--idle") {
            o.idle_at = args.number(option);
            o.idle_for = args.number(option);
            std::string kind = args.value(option);
            if (kind != "common" && kind != "held")
                throw UsageError("--idle: KIND is common or held, not " + kind);
            o.idle_kind = kind == "held" ? Silence::held : Silence::common_mode;
        } else if (option == "--stop-ring") {
            s.ring_stop = args.number(option);
            s.ring_stop_for = args.number(option);
        } else if (option == "--reset-at") {
            double at = args.number(option);
            s.reset_pulses.push_back({at, args.number(option)});
        } else if (option == "--stuck-data") {
            s.stuck_at = args.number(option);
            s.stuck_word = data_word(option, args.value(option));
            if (!(s.stuck_at >= 0))
                throw UsageError("--stuck-data: T must not be negative");
        } else if (option == "--ring-push") {
            s.ring_push = args.number(option);
            s.ring_push_factor = args.number(option);
            s.ring_push_for = args.number(option);
            if (!(s.ring_push >= 0) || !(s.ring_push_factor > 0) || !(s.ring_push_for >= 0))
                throw UsageError("--ring-push: T and D must not be negative and F must be positive");
        } else if (option == "--checker-lock")
            s.checker_lock = true;
        else if (option == "--disable-at")
            s.enable_writes.push_back({args.number(option), false});
        else if (option == "--enable-at")
            s.enable_writes.push_back({args.number(option), true});
        else if (option == "--idle-length") {
            o.relock_idle = args.number(option);
            if (!(o.relock_idle > 0))
                throw UsageError("--idle-length must be positive");
        } else if (option == "--hold-for") {
            o.hold_for = args.number(option);
            if (!(o.hold_for >= 0))
                throw UsageError("--hold-for must not be negative");
        } else if (option == "--bits") {
            o.pattern_bits = double(args.whole(option));
            if (o.pattern_bits < 64)
                throw UsageError("--bits is at least 64");
        } else if (option == "--jtol-step")
            o.jtol_step = args.number(option);
        else if (option == "--jtol-most")
            o.jtol_most = args.number(option);
        else if (option == "--ber-window")
            o.ber_window = args.number(option);
        else if (option == "--settle-periods")
            o.settle_periods = static_cast<int>(args.whole(option));
        else if (option == "--dwell-periods")
            o.dwell_periods = static_cast<int>(args.whole(option));
        else if (option == "--bathtub-points")
            o.bathtub_points = static_cast<int>(args.whole(option));
        else if (option == "--curve")
            o.curve = args.value(option);
        else if (option == "--band")
            s.band = static_cast<int>(args.whole(option));
        else if (option == "--tx-start")
            s.tx.start = args.number(option);
        else if (option == "--pd-enable-at")
            s.pd_enable_at = args.number(option);
        else if (option == "--first-phase0")
            s.first_phase0 = args.number(option);
        else if (option == "--margin-bits") {
            o.margin_first = args.whole(option);
            o.margin_count = args.whole(option);
        } else
            throw UsageError("unknown option " + option);
    }
    if (o.params.empty() && o.run != "pattern")
        throw UsageError("--params FILE is required");
    if ((!o.sigdet_edges.empty() || !o.tx_bits.empty()) && o.run != "lock")
        throw UsageError("--sigdet-edges and --tx-bits are for the lock run");
    if (s.band < 0 || s.band > 7)
        throw UsageError("--band is 0 to 7");
    if (s.band_override < -1 || s.band_override > 7)
        throw UsageError("--band-override is 0 to 7");
    if (o.jtol_step <= 0 || s.tx.sj_hz <= 0 || o.hold <= 0)
        throw UsageError("--jtol-step, --sj-hz and --hold must be positive");
    if (sj > 0)
        s.tx.sj.push_back({-1, sj});
    s.tx.rj = rj ? o.rj : 0;
    s.ring_jitter = rj;
    std::sort(s.enable_writes.begin(), s.enable_writes.end());
    return o;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cdr_model: %s\n\n%s", error.what(), usage);
        return 2;
    }

    try {
        if (options.run == "pattern") {
            run_pattern(options);
            return 0;
        }
        Params params = read_params(options.params);
        if (options.sigdet_threshold >= 0)
            params.sigdet_threshold = options.sigdet_threshold;
        if (options.run == "lock")
            run_lock(params, options);
        else if (options.run == "loop")
            run_loop(params, options);
        else if (options.run == "relock")
            run_relock(params, options);
        else if (options.run == "hold")
            run_hold(params, options);
        else if (options.run == "jtol")
            run_jtol(params, options);
        else if (options.run == "bathtub")
            run_bathtub(params, options);
        else if (options.run == "replay")
            run_replay(params, options);
        else if (options.run == "stages")
            run_stages(params, options);
        else {
            std::fprintf(stderr, "cdr_model: unknown run %s\n\n%s", options.run.c_str(), usage);
            return 2;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cdr_model: %s\n", error.what());
        return 1;
    }
    return 0;
}
