// saulane model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "eye.h"
#include "slice.h"
#include "trace.h"

using namespace model;

namespace {

const char* usage =
    "usage: saulane_model COMMAND [options]\n"
    "\n"
    "  run       --tables DIR --seed N [--vdd V] [--temp C] [--ramp-words N]\n"
    "            [--jitter S] [--noise V] [--train-limit N] [--codes FILE] [--idle-words N]\n"
    "            [--trace FILE]\n"
    "  padeye    --tables DIR --bits FILE --nb1 FILE --nb2 FILE --ui S --from S [--to S]\n"
    "            [--delay S] [--nb1-delay S] [--nb2-delay S] [--level V]\n"
    "  margins   --tables DIR --bits FILE --nb1 FILE --nb2 FILE --ui S --from S [--to S]\n"
    "            [--delay S] [--nb1-delay S] [--nb2-delay S] --code N --pu-code N --pd-code N\n"
    "            [--vdd V] [--temp C] [--ckp-bit 0|1]\n"
    "  calibrate --tables DIR [--seed N] [--vdd V] [--temp C] [--zq OHM]\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (!known.count(name))
                throw std::runtime_error("unknown option '" + name + "'");
            if (i + 1 >= argc)
                throw std::runtime_error(name + " needs a value");
            values_[name] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw std::runtime_error(name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        std::size_t used = 0;
        double result = 0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(result))
            throw std::runtime_error(name + ": '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }

    long count(const std::string& name, long fallback) const
    {
        double value = number(name, static_cast<double>(fallback));
        if (value != std::floor(value) || value < 0)
            throw std::runtime_error(name + " must be a whole number");
        return static_cast<long>(value);
    }

private:
    std::map<std::string, std::string> values_;
};

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}

std::vector<bool> read_bits(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot be read");
    std::vector<bool> bits;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            continue;
        auto last = line.find_last_not_of(" \t\r");
        std::string word = line.substr(first, last - first + 1);
        if (word != "0" && word != "1")
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 0 or 1");
        bits.push_back(word == "1");
    }
    if (bits.size() < 2)
        throw std::runtime_error(path + ": fewer than two bits");
    return bits;
}

// Supply and temperature at the start, from the options
Environment start_environment(const Options& options)
{
    Environment environment;
    environment.vdd = options.number("--vdd", 1.2);
    environment.temp_c = options.number("--temp", 25);
    return environment;
}

int calibrate(const Options& options)
{
    Tables tables = load_tables(options.text("--tables"));
    Settings settings;
    settings.seed = options.count("--seed", 1);
    Slice slice(tables, settings, start_environment(options));
    if (options.has("--zq"))
        slice.link.zcal.resistor_ohm = options.number("--zq");
    std::printf("calibrate: resistor %.2f ohm, comparator offset %.1f mV\n", slice.link.zcal.resistor_ohm,
                slice.link.zcal.offset_v * 1e3);

    // run until the sequencer leaves calibration
    slice.reset();
    const long limit = 8192;
    while (slice.word_clock() < limit && slice.state_code() <= 1 && !slice.zcal_fail())
        slice.step();
    print("calibration_word_clocks", slice.word_clock());
    print("pu_code", static_cast<long>(slice.pu_code()));
    print("pd_code", static_cast<long>(slice.pd_code()));
    print("zcal_fail", static_cast<long>(slice.zcal_fail()));
    if (slice.word_clock() >= limit || slice.zcal_fail()) {
        std::fprintf(stderr, "calibrate: the calibration did not finish\n");
        return 1;
    }
    return 0;
}

// Given bits of a victim and its neighbours, each placed in time by its bit 0
struct GivenBits {
    std::vector<bool> victim;
    std::vector<bool> neighbours[2];
    double ui = 0;
    double delay = 0;
    double neighbour_delay[2] = {0, 0};
};

GivenBits read_given_bits(const Options& options)
{
    GivenBits given;
    given.victim = read_bits(options.text("--bits"));
    given.neighbours[0] = read_bits(options.text("--nb1"));
    given.neighbours[1] = read_bits(options.text("--nb2"));
    given.ui = options.number("--ui");
    if (!(given.ui > 0))
        throw std::runtime_error("--ui must be positive");
    given.delay = options.number("--delay", 0);
    given.neighbour_delay[0] = options.number("--nb1-delay", 0);
    given.neighbour_delay[1] = options.number("--nb2-delay", 0);
    return given;
}

// Launch bit n of each line at its delay plus n UI
void launch_given(PadLine& line, const GivenBits& given)
{
    line.set_level(given.victim[0]);
    for (std::size_t n = 1; n < given.victim.size(); ++n)
        if (given.victim[n] != given.victim[n - 1])
            line.launch(given.delay + n * given.ui, given.victim[n]);
    for (int side = 0; side < 2; ++side) {
        const auto& bits = given.neighbours[side];
        line.set_neighbour_level(side, bits[0]);
        for (std::size_t n = 1; n < bits.size(); ++n)
            if (bits[n] != bits[n - 1])
                line.launch_neighbour(side, given.neighbour_delay[side] + n * given.ui, bits[n]);
    }
}

int padeye(const Options& options)
{
    Tables tables = load_tables(options.text("--tables"));
    PadResponse response(tables.edges);
    const GivenBits given = read_given_bits(options);
    const auto& bits = given.victim;
    const double ui = given.ui, delay = given.delay;
    PadLine line(response);
    launch_given(line, given);

    // sample the pad on a 1 ps grid and fold it
    const double end = delay + bits.size() * ui;
    const long points = std::lround(end / 1e-12);
    std::vector<double> time, value;
    for (long i = 0; i <= points; ++i) {
        time.push_back(i * end / points);
        value.push_back(line.voltage(time.back()));
    }
    meas::EyeOptions eye_options;
    eye_options.ui = ui;
    eye_options.from = options.number("--from");
    eye_options.to = options.number("--to", time.back());
    eye_options.level = options.number("--level", response.mid());
    meas::Eye eye = meas::measure_eye(time, value, eye_options);
    print("eye_height_mv", eye.height * 1e3);
    print("eye_width_ui", eye.width);
    print("eye_phase_ui", eye.phase);
    print("eye_crossings", static_cast<long>(eye.crossings));
    print("eye_level_v", eye_options.level);
    print("bits", static_cast<long>(bits.size()));
    return 0;
}

// Sampler margins of given bits at fixed codes, supply and temperature
// Each victim edge takes the link's chain with no jitter, noise or front-end offset: pad
// crossing, data path at the code with the 1010 term, and the clock instants placed
// against the data as the mission launch places them.
int margins(const Options& options)
{
    Tables tables = load_tables(options.text("--tables"));
    const GivenBits given = read_given_bits(options);
    const double ui = given.ui;
    for (const char* name : {"--code", "--pu-code", "--pd-code"})
        if (!options.has(name) || options.count(name, 0) > 31)
            throw std::runtime_error(std::string(name) + " from 0 to 31 is required");
    const long code = options.count("--code", 0);
    const long pu_code = options.count("--pu-code", 0), pd_code = options.count("--pd-code", 0);
    const long ckp_bit = options.count("--ckp-bit", 0);
    if (ckp_bit > 1)
        throw std::runtime_error("--ckp-bit must be 0 or 1");
    const double from = options.number("--from");
    const double to = options.number("--to", given.delay + given.victim.size() * ui);
    if (!(to > from))
        throw std::runtime_error("--to must come after --from");

    Settings settings;
    settings.ui = ui;
    const Environment environment = start_environment(options);
    const Link link(tables, settings, environment);
    const PadResponse& response = link.response();
    const double vdd = environment.vdd, temp = environment.temp_c;
    const DelayPair path = tables.rx_delay.at(vdd, temp)[code];
    const DelayPair clock = tables.clock_delay.at(vdd, temp);
    const Impedance impedance = tables.zcal.at(pu_code, pd_code, vdd, temp);
    PadLine line(response);
    line.set_swing(swing_factor(impedance.pu), swing_factor(impedance.pd));
    launch_given(line, given);

    // Sampling instant of bit m at the sampler's clock input, CKP for bits of parity ckp_bit
    const double clock_start = given.delay - link.launch_offset(false) + link.sampling_base();
    auto instant = [&](long m) {
        return clock_start + m * ui + ((m & 1) == ckp_bit ? clock.rise : clock.fall);
    };

    const double inf = std::numeric_limits<double>::infinity();
    double early = inf, late = inf, decision_early = inf, decision_late = inf;
    long crossings = 0, missing = 0, early_bit = -1, late_bit = -1;
    const double sampler_shift = tables.sampler.offset / tables.launch.edge_rate;
    const auto& bits = given.victim;
    for (std::size_t index = 1; index < bits.size(); ++index) {
        if (bits[index] == bits[index - 1])
            continue;
        const long n = static_cast<long>(index);
        const bool rising = bits[index];

        // find the pad crossing and follow it to the sampler input
        const double launch = given.delay + n * ui;
        const double predicted = launch + (rising ? response.rise_delay() : response.fall_delay());
        line.fold(predicted - ui);
        auto pad = line.crossing(predicted - ui / 2, predicted + ui / 2, response.mid(), rising);
        if (!pad) {
            ++missing;
            continue;
        }
        double x = *pad + (rising ? path.rise : path.fall);
        const double low = line.low(), high = line.high();
        const double start = line.voltage(*pad - ui / 2);
        const double fraction = rising ? (start - low) / (high - low) : (high - start) / (high - low);
        x += link.history_weight(rising, fraction) * (rising ? tables.rx_history.rise : tables.rx_history.fall);

        // The decision point adds the sampler's offset and flip delay, as the link does.
        const double decision =
            x + (rising ? sampler_shift - tables.sampler.flip_rise : -sampler_shift - tables.sampler.flip_fall);

        // measure against the instants inside the window
        bool counted = false;
        if (instant(n) >= from && instant(n) <= to) {
            if (instant(n) - x < early)
                early_bit = n;
            early = std::min(early, instant(n) - x);
            decision_early = std::min(decision_early, instant(n) - decision);
            counted = true;
        }
        if (instant(n - 1) >= from && x <= to) {
            if (x - instant(n - 1) < late)
                late_bit = n;
            late = std::min(late, x - instant(n - 1));
            decision_late = std::min(decision_late, decision - instant(n - 1));
            counted = true;
        }
        crossings += counted;
    }
    if (early == inf || late == inf)
        throw std::runtime_error("no victim crossing lies on both sides of a sampling instant in the window");

    print("sampler_early_ps", early * 1e12);
    print("sampler_late_ps", late * 1e12);
    print("decision_early_ps", decision_early * 1e12);
    print("decision_late_ps", decision_late * 1e12);
    print("early_bit", early_bit);
    print("late_bit", late_bit);
    print("margin_crossings", crossings);
    print("missing_edges", missing);
    print("ckp_bit", ckp_bit);
    print("path_rise_ps", path.rise * 1e12);
    print("path_fall_ps", path.fall * 1e12);
    print("clock_ckp_ps", clock.rise * 1e12);
    print("clock_ckn_ps", clock.fall * 1e12);
    return 0;
}

// Idle while supply and temperature move, then wake and count the errors
// Temperature moves 50 C towards the middle of the range over the first half of the
// idle, and the supply steps by 5% of 1.2 V halfway, both done before the wake.
bool idle_and_wake(Slice& slice, long idle_words, double ui)
{
    const long limit = 1000;

    // enter idle and wait for the park
    std::printf("run: idle after four low Valid words\n");
    slice.tx_valid = false;
    const long entry = slice.word_clock();
    std::vector<int> codes;
    while (!slice.tx_clock_park() && slice.word_clock() < entry + limit) {
        if (codes.empty() && !slice.rx_lanes_on())
            codes = slice.codes();
        slice.step();
    }
    if (!slice.tx_clock_park() || codes.empty()) {
        std::fprintf(stderr, "run: the slice did not enter idle within %ld word clocks\n", limit);
        return false;
    }
    print("idle_park_word_clocks", slice.word_clock() - entry);

    // move supply and temperature while parked
    Environment& moving = slice.link.environment;
    const double temp = slice.link.temp_c(), vdd = slice.link.vdd();
    moving.vdd = vdd;
    moving.temp_c = temp;
    moving.ramp_start = slice.word_clock();
    moving.ramp_length = idle_words / 2;
    moving.ramp_delta_c = temp > 42.5 ? -50 : 50;
    moving.step_at = slice.word_clock() + idle_words / 2;
    moving.step_delta_v = vdd > 1.17 ? -0.06 : 0.06;
    std::printf("run: parked for %ld word clocks through %+.0f C and %+.2f V\n", idle_words, moving.ramp_delta_c,
                moving.step_delta_v);
    long missed = 0;
    for (long i = 0; i < idle_words; ++i) {
        slice.step();
        missed += !slice.rx_ticked();
    }

    // ask to send, and wait for the first right word
    // The clock restarts with a quiet word before the token, as the logic sends it.
    std::printf("run: wake\n");
    slice.link.clear_stats();
    slice.link.measure(true);
    slice.tx_valid = true;
    const long request = slice.word_clock();
    const long received = slice.traffic().received, wrong = slice.traffic().wrong;
    long first_word = -1, first_right = -1, changed = 0, restart = -1, token = -1;
    while (first_right < 0 && slice.word_clock() < request + limit) {
        if (restart < 0 && !slice.tx_clock_park())
            restart = slice.word_clock();
        if (token < 0 && !slice.tx_ready() && slice.tx_lane_word(valid_lane) == 0xffff)
            token = slice.word_clock();
        slice.step();
        if (slice.traffic().received > received && first_word < 0)
            first_word = slice.traffic().last_received;
        if (slice.traffic().received > received && slice.traffic().last_right)
            first_right = slice.traffic().last_received;
    }
    if (first_right < 0) {
        std::fprintf(stderr, "run: no right word within %ld word clocks of the wake request\n", limit);
        return false;
    }
    if (restart < 0 || token < 0) {
        std::fprintf(stderr, "run: the clock restart or the token was never sent before the first right word\n");
        return false;
    }
    const std::vector<int> after = slice.codes();
    for (std::size_t i = 0; i < codes.size(); ++i)
        changed += codes[i] != after[i];

    // run on with Track and count the errors
    const long words = 2000;
    for (long i = 0; i < words; ++i)
        slice.step();
    slice.link.measure(false);
    std::vector<LaneStats> lanes;
    long bits = 0, errors = 0;
    for (int lane = 0; lane < track_lane; ++lane) {
        lanes.push_back(slice.link.stats(lane));
        bits += lanes.back().bits;
        errors += lanes.back().errors;
    }
    const Worst worst = worst_margins(lanes);
    print("idle_word_clocks", idle_words);
    print("idle_missed_rx_clocks", missed);
    print("idle_temp_start_c", temp);
    print("idle_temp_end_c", slice.link.temp_c());
    print("idle_vdd_start_v", vdd);
    print("idle_vdd_end_v", slice.link.vdd());
    print("idle_codes_changed", changed);
    print("wake_restart_word_clocks", restart - request);
    print("wake_token_word_clocks", token - request);
    print("wake_word_clocks", first_right - request);
    print("wake_first_word_right", static_cast<long>(first_word == first_right));
    print("wake_bits_compared", bits);
    print("wake_bit_errors", errors);
    print("wake_words_received", slice.traffic().received - received);
    print("wake_words_wrong", slice.traffic().wrong - wrong);
    print("wake_margin_early_ui", worst.early / ui);
    print("wake_margin_late_ui", worst.late / ui);
    return true;
}

int run(const Options& options)
{
    Tables tables = load_tables(options.text("--tables"));
    Settings settings;
    settings.seed = options.count("--seed", 0);
    if (!options.has("--seed"))
        throw std::runtime_error("--seed is required");
    settings.jitter_rms = options.number("--jitter", settings.jitter_rms);
    settings.noise_rms = options.number("--noise", settings.noise_rms);
    Environment environment = start_environment(options);
    const long ramp_words = options.count("--ramp-words", 125000);
    const long train_limit = options.count("--train-limit", 20000);
    const long idle_words = options.count("--idle-words", 20000);
    if (idle_words != 0 && idle_words < 100)
        throw std::runtime_error("--idle-words must be 0 or at least 100");
    const double ui = settings.ui;
    Slice slice(tables, settings, environment);
    std::printf("run: seed %llu, start at %.3f V and %.1f C\n", static_cast<unsigned long long>(settings.seed),
                environment.vdd, environment.temp_c);

    // open the trace before anything runs, so that a bad file name stops the run at once
    std::unique_ptr<TrainingTrace> trace;
    if (options.has("--trace")) {
        const long mission_words = 512;
        trace = std::make_unique<TrainingTrace>(options.text("--trace"), mission_words);
        slice.watch_trainer = true;
        slice.on_step = [&trace](const Slice& traced) { trace->record(traced); };
        std::printf("run: tracing training and %ld mission word clocks to %s\n", mission_words,
                    options.text("--trace").c_str());
    }
    auto close_trace = [&]() {
        if (!trace)
            return;
        trace->finish(slice);
        slice.on_step = nullptr;
        slice.watch_trainer = false;
        std::printf("run: trace closed at word clock %ld after %ld lines\n", slice.word_clock(), trace->lines());
        trace.reset();
    };

    // train
    std::printf("run: training\n");
    slice.reset();
    if (trace)
        trace->record(slice);
    long lock_code = -1, lock_clock = -1;
    while (!slice.trained() && slice.word_clock() < train_limit) {
        slice.step();
        if (lock_code < 0 && slice.track_locked()) {
            lock_code = slice.code(track_lane);
            lock_clock = slice.word_clock();
        }
    }
    const long training = slice.word_clock();
    print("trained", static_cast<long>(slice.trained()));
    print("training_word_clocks", training);
    print("pu_code", static_cast<long>(slice.pu_code()));
    print("pd_code", static_cast<long>(slice.pd_code()));
    print("zcal_fail", static_cast<long>(slice.zcal_fail()));
    print("track_lock_code", lock_code);
    print("track_lock_word_clock", lock_clock);
    for (int lane = 0; lane < track_lane; ++lane)
        print("lane_" + std::to_string(lane) + "_code", static_cast<long>(slice.code(lane)));
    if (!slice.trained()) {
        close_trace();
        std::fprintf(stderr, "run: the slice did not train within %ld word clocks\n", train_limit);
        return 1;
    }

    // hand the trained codes of lane 0 to the transistor lane
    if (options.has("--codes")) {
        std::ofstream codes(options.text("--codes"));
        codes << "# written by saulane_model run after training, seed " << settings.seed << "\n"
              << "pu_code = " << slice.pu_code() << "\npd_code = " << slice.pd_code()
              << "\ndeskew_code = " << slice.code(0) << "\n";
        if (!codes)
            throw std::runtime_error(options.text("--codes") + ": cannot write");
    }

    // let the marker and the pipeline pass
    for (int i = 0; i < 64; ++i)
        slice.step();

    // Ramp 100 C towards the far end of the range and step the supply by 5% of 1.2 V
    // halfway through, towards the middle of the range or down from 1.2 V.
    Environment& moving = slice.link.environment;
    moving.ramp_start = slice.word_clock();
    moving.ramp_length = ramp_words;
    moving.ramp_delta_c = environment.temp_c + 100 <= 125 ? 100 : -100;
    moving.step_at = ramp_words > 0 ? slice.word_clock() + ramp_words / 2 : -1;
    moving.step_delta_v = environment.vdd > 1.17 ? -0.06 : 0.06;
    std::printf("run: mission PRBS15 with Track through %+.0f C in %ld word clocks, supply step %+.2f V\n",
                moving.ramp_delta_c, ramp_words, moving.step_delta_v);
    slice.link.clear_stats();
    slice.link.measure(true);
    const long end = slice.word_clock() + ramp_words + 1000;
    const long report_every = std::max(1000L, ramp_words / 4);
    long next_report = slice.word_clock() + report_every;
    while (slice.word_clock() < end) {
        slice.step();
        if (trace && trace->finished())
            close_trace();
        if (slice.word_clock() >= next_report) {
            std::printf("run: word clock %ld, %.1f C, %.3f V, Track code %d\n", slice.word_clock(),
                        slice.link.temp_c(), slice.link.vdd(), slice.code(track_lane));
            next_report += report_every;
        }
    }

    close_trace();

    // gather the margins and counts
    std::vector<LaneStats> lanes;
    long bits = 0, errors = 0, aperture = 0, missing = 0;
    for (int lane = 0; lane < track_lane; ++lane) {
        const LaneStats& stats = slice.link.stats(lane);
        lanes.push_back(stats);
        bits += stats.bits;
        errors += stats.errors;
        aperture += stats.aperture_hits;
        missing += stats.missing_edges;
        if (stats.crossings == 0)
            continue;
        print("lane_" + std::to_string(lane) + "_margin_early_ui", stats.early / ui);
        print("lane_" + std::to_string(lane) + "_margin_late_ui", stats.late / ui);
    }
    const Worst worst = worst_margins(lanes);
    const double early = worst.early, late = worst.late;
    const double slope = slice.link.response().slope();
    const double sigma = std::hypot(settings.jitter_rms, settings.noise_rms / slope);

    print("final_track_code", static_cast<long>(slice.code(track_lane)));
    print("track_saturated", static_cast<long>(slice.track_saturated()));
    print("lane_timeouts", static_cast<long>(__builtin_popcount(slice.lane_timeout())));
    print("temp_start_c", environment.temp_c);
    print("temp_end_c", slice.link.temp_c());
    print("vdd_start_v", environment.vdd);
    print("vdd_end_v", slice.link.vdd());
    print("ramp_word_clocks", ramp_words);
    print("bits_compared", bits);
    print("bit_errors", errors);
    print("aperture_hits", aperture);
    print("missing_edges", missing);
    print("jitter_rms_ps", settings.jitter_rms * 1e12);
    print("noise_rms_mv", settings.noise_rms * 1e3);
    print("frontend_offset_sigma_mv", tables.sampler.frontend_sigma * 1e3);
    print("sampler_flip_rise_ps", tables.sampler.flip_rise * 1e12);
    print("sampler_flip_fall_ps", tables.sampler.flip_fall * 1e12);
    print("rx_1010_rise_ps", tables.rx_history.rise * 1e12);
    print("rx_1010_fall_ps", tables.rx_history.fall * 1e12);
    print("package_skew_max_ps", settings.package_skew * 1e12);
    print("pad_slope_mv_per_ps", slope * 1e-9);
    print("sigma_total_ps", sigma * 1e12);
    print("margin_early_lane", static_cast<long>(worst.early_lane));
    print("margin_late_lane", static_cast<long>(worst.late_lane));
    print("margin_early_ui", early / ui);
    print("margin_late_ui", late / ui);
    std::printf("error_rate_estimate = %s\n", format_log10(log10_error_estimate(early, late, sigma)).c_str());

    // skip the idle and the wake when asked, since both move supply and temperature
    if (idle_words == 0) {
        std::printf("run: no idle and no wake\n");
        return 0;
    }
    return idle_and_wake(slice, idle_words, ui) ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    const std::string command = argv[1];
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        if (command == "run")
            return run(Options(argc, argv, {"--tables", "--seed", "--vdd", "--temp", "--ramp-words", "--jitter",
                                            "--noise", "--train-limit", "--codes", "--idle-words", "--trace"}));
        if (command == "padeye")
            return padeye(Options(argc, argv, {"--tables", "--bits", "--nb1", "--nb2", "--ui", "--from", "--to",
                                               "--delay", "--nb1-delay", "--nb2-delay", "--level"}));
        if (command == "margins")
            return margins(Options(argc, argv, {"--tables", "--bits", "--nb1", "--nb2", "--ui", "--from", "--to",
                                                "--delay", "--nb1-delay", "--nb2-delay", "--code", "--pu-code",
                                                "--pd-code", "--vdd", "--temp", "--ckp-bit"}));
        if (command == "calibrate")
            return calibrate(Options(argc, argv, {"--tables", "--seed", "--vdd", "--temp", "--zq"}));
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception& problem) {
        std::fprintf(stderr, "saulane_model %s: %s\n", command.c_str(), problem.what());
        return 1;
    }
}
