// Slice logic bench
#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "slice.h"

using namespace model;

namespace {

struct Corner {
    const char* name;
    double vdd;
    double temp_c;
};

const Corner corners[] = {{"typical", 1.2, 25}, {"slow", 1.14, 125}, {"fast", 1.26, -40}};
constexpr int state_check = 7;
constexpr int dead_lane = 5;

struct Result {
    bool pass = false;
    std::string detail;
};

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string text(const char* format, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

Environment at(const Corner& corner)
{
    Environment environment;
    environment.vdd = corner.vdd;
    environment.temp_c = corner.temp_c;
    return environment;
}

bool train(Slice& slice, long limit = 20000)
{
    slice.reset();
    while (!slice.trained() && slice.word_clock() < limit)
        slice.step();
    return slice.trained();
}

// Run until the sequencer leaves calibration
void calibrate(Slice& slice)
{
    slice.reset();
    while (slice.word_clock() < 8192 && slice.state_code() <= 1 && !slice.zcal_fail())
        slice.step();
}

struct Mission {
    long bits = 0, errors = 0;
    double early = INFINITY, late = INFINITY;
};

// Measure the model's own errors and margins over some mission words
Mission mission(Slice& slice, long words, std::uint32_t skip = 0, const std::function<void(long)>& each = {})
{
    slice.link.clear_stats();
    slice.link.measure(true);
    for (long i = 0; i < words; ++i) {
        if (each)
            each(i);
        slice.step();
    }
    slice.link.measure(false);
    Mission result;
    for (int lane = 0; lane < track_lane; ++lane) {
        if ((skip >> lane) & 1)
            continue;
        const LaneStats& stats = slice.link.stats(lane);
        result.bits += stats.bits;
        result.errors += stats.errors;
        if (stats.crossings > 0) {
            result.early = std::min(result.early, stats.early);
            result.late = std::min(result.late, stats.late);
        }
    }
    return result;
}

// One pass through idle and wake, word clock by word clock
// Each figure is the word clock at which the event first applied, -1 if never. Codes
// are watched from the lanes turning off up to the first data word after wake.
struct IdleRun {
    long start = -1, ready_low = -1, lanes_off = -1, park = -1, request = -1, clock_word = -1, token = -1, unpark = -1;
    long lanes_on = -1, ready_high = -1, first_word = -1, first_right = -1;
    long parked_clocks = 0, missed_ticks = 0;
    bool parked_with_lanes_on = false;
    bool codes_moved = false;
    bool ready_while_idle = false;
};

// Whether every data lane and Valid send a low word, as in idle
bool quiet(const Slice& slice)
{
    for (int lane = 0; lane <= valid_lane; ++lane)
        if (slice.tx_lane_word(lane) != 0)
            return false;
    return true;
}

// Drop Valid for low_words, stay idle for idle_clocks more, then ask to send and run on
IdleRun idle_pass(Slice& slice, int low_words, long idle_clocks, long after_clocks)
{
    IdleRun run;
    for (long k = 0; k < 5000 && !slice.tx_ready(); ++k)
        slice.step();
    if (!slice.tx_ready())
        throw std::runtime_error("tx_ready never rose");
    std::vector<int> codes;
    run.start = slice.word_clock();
    const long request = run.start + low_words + idle_clocks;
    const long end = request + after_clocks;
    long received = slice.traffic().received;
    for (long k = run.start; k < end; ++k) {
        slice.tx_valid = k >= request;
        if (k == request)
            run.request = k;

        // note what applies to this word clock
        const bool ready = slice.tx_ready(), park = slice.tx_clock_park(), lanes = slice.rx_lanes_on();
        if (!ready && run.ready_low < 0)
            run.ready_low = k;
        if (ready && run.ready_low >= 0 && run.ready_high < 0)
            run.ready_high = k;
        if (!lanes && run.lanes_off < 0) {
            run.lanes_off = k;
            codes = slice.codes();
        }
        if (lanes && run.lanes_off >= 0 && run.lanes_on < 0)
            run.lanes_on = k;
        if (park && run.park < 0)
            run.park = k;
        if (!park && run.park >= 0 && run.unpark < 0)
            run.unpark = k;
        if (run.request >= 0 && run.token < 0 && !ready && slice.tx_lane_word(valid_lane) == 0xffff)
            run.token = k;
        if (run.request >= 0 && k > run.request && run.token < 0 && run.clock_word < 0 && !park && quiet(slice))
            run.clock_word = k;
        run.parked_with_lanes_on = run.parked_with_lanes_on || (park && lanes);
        run.parked_clocks += park;
        run.ready_while_idle = run.ready_while_idle || (ready && run.ready_low >= 0 && run.request < 0);

        slice.step();
        run.missed_ticks += !slice.rx_ticked();
        if (slice.traffic().received > received && run.request >= 0) {
            if (run.first_word < 0)
                run.first_word = slice.traffic().last_received;
            if (run.first_right < 0 && slice.traffic().last_right)
                run.first_right = slice.traffic().last_received;
        }
        received = slice.traffic().received;
        if (run.lanes_off >= 0 && run.first_word < 0 && slice.codes() != codes)
            run.codes_moved = true;
    }
    slice.tx_valid = true;
    return run;
}

std::string describe(const IdleRun& run)
{
    auto at = [&](long clock) { return clock < 0 ? -1L : clock - run.start; };
    return text("ready low %ld, lanes off %ld, park %ld, request %ld, clock word %ld, token %ld, unpark %ld, lanes on "
                "%ld, ready %ld, first word %ld, parked %ld, RX ticks missed %ld", at(run.ready_low), at(run.lanes_off),
                at(run.park), at(run.request), at(run.clock_word), at(run.token), at(run.unpark), at(run.lanes_on),
                at(run.ready_high), at(run.first_right), run.parked_clocks, run.missed_ticks);
}

// Run until the Track code has held long enough for its last step to reach every lane
// After Track's 4 word clocks of settling, one adder takes a step to the lanes one a
// word clock. Track dithering faster than that for 4,000 word clocks fails the case.
void hold_track(Slice& slice)
{
    constexpr int settle = 4;
    constexpr long most = 4000;
    int track = slice.code(track_lane);
    int held = 0;
    for (long k = 0; held < track_lane + settle; ++k) {
        if (k == most)
            throw std::runtime_error("Track stepped at least every " + std::to_string(track_lane + settle) +
                                     " word clocks for " + std::to_string(most));
        slice.step();
        held = slice.code(track_lane) == track ? held + 1 : 0;
        track = slice.code(track_lane);
    }
}

double step_size(const Tables& tables, const Environment& environment)
{
    auto delays = tables.rx_delay.at(environment.vdd, environment.temp_c);
    return (delays[31].rise - delays[0].rise) / 31;
}

class Bench {
public:
    Bench(const std::string& folder, std::uint64_t seed) : folder_(folder), seed_(seed) {}

    void run(const std::string& name, const std::function<Result()>& body)
    {
        std::printf("case %s: running\n", name.c_str());
        std::fflush(stdout);
        Result result;
        try {
            result = body();
        } catch (const std::exception& problem) {
            result = {false, problem.what()};
        }
        ++cases_;

        // A listed miss that fails is counted apart; one that passes must leave the list
        auto listed = misses_.find(name);
        const char* verdict = result.pass ? "pass" : "FAIL";
        if (listed != misses_.end()) {
            listed->second.seen = true;
            if (result.pass) {
                ++failures_;
                verdict = "pass, but listed as a miss";
            } else {
                ++missed_;
                verdict = "MISS";
            }
        } else {
            failures_ += !result.pass;
        }
        std::printf("case %s: %s (%s)\n", name.c_str(), verdict, result.detail.c_str());
        if (listed != misses_.end())
            std::printf("case %s: listed miss: %s\n", name.c_str(), listed->second.reason.c_str());
        std::fflush(stdout);
    }

    // Read the listed misses: a case name and its reason on each line
    void read_misses(const std::string& path)
    {
        std::ifstream file(path);
        if (!file)
            throw std::runtime_error("cannot read " + path);
        std::string line;
        int number = 0;
        while (std::getline(file, line)) {
            ++number;
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            std::string name, reason;
            fields >> name;
            std::getline(fields >> std::ws, reason);
            if (name.empty() || reason.empty() || misses_.count(name))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": want a new case name and a reason");
            misses_[name] = {reason, false};
        }
    }

    // A listed case that never ran is a failure too
    void finish()
    {
        for (const auto& [name, miss] : misses_)
            if (!miss.seen) {
                std::printf("case %s: listed as a miss, but no such case ran\n", name.c_str());
                ++failures_;
            }
    }

    const Tables& typical()
    {
        if (!typical_loaded_) {
            typical_ = load_tables(folder_ + "/typical");
            typical_loaded_ = true;
        }
        return typical_;
    }

    Settings settings() const
    {
        Settings settings;
        settings.seed = seed_;
        return settings;
    }

    int failures() const { return failures_; }
    int cases() const { return cases_; }
    int misses() const { return missed_; }
    const std::string& folder() const { return folder_; }

private:
    std::string folder_;
    std::uint64_t seed_;
    Tables typical_;
    bool typical_loaded_ = false;
    struct Miss {
        std::string reason;
        bool seen;
    };
    std::map<std::string, Miss> misses_;
    int failures_ = 0;
    int cases_ = 0;
    int missed_ = 0;
};

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string misses;
    if (args.size() >= 2 && args[0] == "--misses") {
        misses = args[1];
        args.erase(args.begin(), args.begin() + 2);
    }
    if (args.empty() || args.size() > 2) {
        std::fprintf(stderr, "usage: logic_bench [--misses FILE] CASES [SEED]\n");
        return 2;
    }
    Bench bench(args[0], args.size() == 2 ? std::stoull(args[1]) : 1);
    if (!misses.empty()) {
        try {
            bench.read_misses(misses);
        } catch (const std::exception& problem) {
            std::fprintf(stderr, "logic_bench: %s\n", problem.what());
            return 1;
        }
    }
    const Corner& typical = corners[0];

    // Calibration at each corner lands the driver within 27 to 33 ohm
    for (const Corner& corner : corners) {
        bench.run(std::string("calibration_") + corner.name, [&] {
            Tables tables = load_tables(bench.folder() + "/" + corner.name);
            Slice slice(tables, bench.settings(), at(corner));
            calibrate(slice);
            auto driver = tables.zcal.at(slice.pu_code(), slice.pd_code(), corner.vdd, corner.temp_c);
            bool ok = !slice.zcal_fail() && slice.state_code() > 1 && driver.pu >= 27 && driver.pu <= 33 &&
                      driver.pd >= 27 && driver.pd <= 33;
            return Result{ok, text("pu %d pd %d, %.1f and %.1f ohm, resistor %.1f ohm, offset %+.0f mV, %ld word clocks",
                                   slice.pu_code(), slice.pd_code(), driver.pu, driver.pd,
                                   slice.link.zcal.resistor_ohm, slice.link.zcal.offset_v * 1e3, slice.word_clock())};
        });
    }

    // Calibration that cannot succeed
    for (double resistor : std::initializer_list<double>{INFINITY, 0.0}) {
        bench.run(std::isinf(resistor) ? "calibration_resistor_open" : "calibration_resistor_shorted", [&] {
            Slice slice(bench.typical(), bench.settings(), at(typical));
            slice.link.zcal.resistor_ohm = resistor;
            calibrate(slice);
            return Result{slice.zcal_fail(), text("zcal_fail %d, pu %d pd %d after %ld word clocks", slice.zcal_fail(),
                                                  slice.pu_code(), slice.pd_code(), slice.word_clock())};
        });
    }

    // Training with skews across the code reach, then clean mission data
    bench.run("training_skews", [&] {
        const Tables& tables = bench.typical();
        auto delays = tables.rx_delay.at(typical.vdd, typical.temp_c);
        const double reach = 0.7 * (delays[31].rise - delays[0].rise) / 2;
        Slice slice(tables, bench.settings(), at(typical));
        for (int lane = 0; lane < track_lane; ++lane)
            slice.link.skew[lane] = reach * (2.0 * lane / (track_lane - 1) - 1);
        if (!train(slice))
            return Result{false, "not trained"};
        int low = 31, high = 0;
        for (int lane = 0; lane < track_lane; ++lane) {
            low = std::min(low, slice.code(lane));
            high = std::max(high, slice.code(lane));
        }
        Mission run = mission(slice, 600);
        bool ordered = slice.code(0) > slice.code(track_lane - 1);
        bool ok = slice.lane_timeout() == 0 && ordered && low > 0 && high < 31 && run.errors == 0 &&
                  run.bits > 100000 && std::min(run.early, run.late) > 0.25 * 500e-12;
        return Result{ok, text("skews +-%.0f ps, codes %d (earliest) to %d (latest), range %d..%d, timeouts 0x%05x, "
                               "%ld errors in %ld bits, margins %.3f and %.3f UI, %ld word clocks",
                               reach * 1e12, slice.code(0), slice.code(track_lane - 1), low, high,
                               slice.lane_timeout(), run.errors, run.bits, run.early / 500e-12, run.late / 500e-12,
                               slice.word_clock())};
    });

    // A lane whose eye never opens ends in its own time-out flag
    const std::pair<const char*, Fault> dead[] = {
        {"dead_lane_stuck_low", Fault::stuck_low}, {"dead_lane_stuck_high", Fault::stuck_high},
        {"dead_lane_random", Fault::random}};
    for (const auto& [name, fault] : dead) {
        bench.run(name, [&, fault = fault] {
            Slice slice(bench.typical(), bench.settings(), at(typical));
            slice.link.fault[dead_lane] = fault;
            bool trained = train(slice);
            Mission run = mission(slice, 300, 1u << dead_lane);
            bool ok = trained && slice.lane_timeout() == (1u << dead_lane) && run.errors == 0 && run.bits > 50000;
            return Result{ok, text("trained %d, timeouts 0x%05x (lane %d expected), %ld errors in %ld bits on the "
                                   "other lanes", trained, slice.lane_timeout(), dead_lane, run.errors, run.bits)};
        });
    }

    // Track follows a common drift of every lane, and the data lanes follow Track
    bench.run("track_drift", [&] {
        const Tables& tables = bench.typical();
        Slice slice(tables, bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        // Snapshot the codes and the Track offset at one word clock, since a register read
        // returns the state from before its own clock edge. The snapshot waits until every
        // lane carries the Track offset, and is taken again if Track steps during the read.
        auto snapshot = [&](std::vector<int>& codes) {
            for (;;) {
                hold_track(slice);
                const int track = slice.code(track_lane);
                codes.clear();
                for (int lane = 0; lane < lane_count; ++lane)
                    codes.push_back(slice.code(lane));
                const auto offset = static_cast<std::int8_t>(slice.read_register(reg::track) >> 8);
                if (slice.code(track_lane) == track)
                    return offset;
            }
        };
        std::vector<int> before, after;
        const int offset_before = snapshot(before);
        const double step = step_size(tables, at(typical));
        const double drift = 5 * step;
        const long words = 4000;
        Mission run = mission(slice, words + 500, 0, [&](long i) {
            for (auto& delay : slice.link.extra_delay)
                delay = drift * std::min(1.0, static_cast<double>(i) / words);
        });
        const int offset_after = snapshot(after);
        const int moved = after[track_lane] - before[track_lane];
        bool followed = offset_after - offset_before == moved;
        for (int lane = 0; lane < track_lane; ++lane)
            followed = followed && after[lane] - before[lane] == moved;
        // the code that takes the drift back out, from the table
        auto delays = tables.rx_delay.at(typical.vdd, typical.temp_c);
        int wanted = before[track_lane];
        for (int code = 0; code < 32; ++code)
            if (std::abs(delays[before[track_lane]].rise - delays[code].rise - drift) <
                std::abs(delays[before[track_lane]].rise - delays[wanted].rise - drift))
                wanted = code;
        const int expected = wanted - before[track_lane];
        bool ok = std::abs(moved - expected) <= 2 && followed && run.errors == 0 && !slice.track_saturated() &&
                  slice.lane_timeout() == 0 && std::min(run.early, run.late) > 0.2 * 500e-12;
        return Result{ok, text("drift %.0f ps (5 average steps), Track code %d to %d (%+d expected), lanes followed "
                               "%d, %ld errors in %ld bits, margins %.3f and %.3f UI", drift * 1e12, before[track_lane],
                               after[track_lane], expected, followed, run.errors, run.bits, run.early / 500e-12,
                               run.late / 500e-12)};
    });

    // Track driven to a rail raises its flag
    bench.run("track_rail", [&] {
        const Tables& tables = bench.typical();
        Slice slice(tables, bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        const double drift = 40 * step_size(tables, at(typical));
        const long words = 4000;
        bool early_flag = false;
        mission(slice, words + 500, 0, [&](long i) {
            for (auto& delay : slice.link.extra_delay)
                delay = drift * std::min(1.0, static_cast<double>(i) / words);
            early_flag = early_flag || (i < 100 && slice.track_saturated());
        });
        bool ok = slice.track_saturated() && !early_flag && slice.code(track_lane) == 0;
        return Result{ok, text("drift %.0f ps, Track code %d, track_saturated %d", drift * 1e12,
                               slice.code(track_lane), slice.track_saturated())};
    });

    // Track that never reverses its votes never locks, and no data code moves
    bench.run("track_one_sided", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        slice.link.fault[track_lane] = Fault::stuck_low;
        bool trained = train(slice, 30000);
        int moved = 0;
        for (int lane = 0; lane < track_lane; ++lane) {
            int value = slice.read_register(reg::code_base + lane);
            moved += ((value >> 8) & 31) != (value & 31);
        }
        bool ok = trained && !slice.track_locked() && ((slice.lane_timeout() >> track_lane) & 1) && moved == 0;
        return Result{ok, text("trained %d, track_locked %d, Track code %d, timeouts 0x%05x, lanes moved %d", trained,
                               slice.track_locked(), slice.code(track_lane), slice.lane_timeout(), moved)};
    });

    // Injected PRBS errors are counted exactly on the lane chosen for the count
    // The checker visits one lane at a time, locking for 8 words and then checking
    // 32. The flips start 8 words after it reaches the lane, so that with the
    // words' few word clocks through the link they land in its check words, and
    // come 5 words apart to keep the checker locked between them.
    bench.run("prbs_errors", [&] {
        const int lane = 3, injected = 5, first = 8, apart = 5;
        Slice slice(bench.typical(), bench.settings(), at(typical));
        slice.reset();
        slice.write_register(reg::prbs_lane, lane);
        long reached = -1;
        int placed = 0;
        while (!slice.trained() && slice.word_clock() < 20000) {
            if (slice.state_code() == state_check && reached < 0) {
                // Follow the checker's lane, which reads back beside the chosen one
                const int value = slice.read_register(reg::prbs_lane);
                if (((value >> 8) & 31) == lane)
                    reached = slice.word_clock();
                continue;
            }
            if (reached >= 0 && placed < injected && slice.word_clock() == reached + first + apart * placed) {
                slice.link.flip_bit(lane, slice.word_clock() * word_bits + 5);
                ++placed;
            }
            slice.step();
        }
        const int counted = slice.read_register(reg::prbs_errors);
        const int passed = slice.read_register(reg::pass_low) | ((slice.read_register(reg::valid_lane) >> 1 & 1) << 16);
        const int others = 0x1ffff & ~(1 << lane);
        bool ok = slice.trained() && placed == injected && counted == injected && passed == others &&
                  slice.lane_timeout() == (1u << lane);
        return Result{ok, text("%d flipped on lane %d, %d counted, lanes passed 0x%05x, timeouts 0x%05x", placed,
                               lane, counted, passed, slice.lane_timeout())};
    });

    // Three low Valid words are not idle
    bench.run("idle_three_low_words", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        IdleRun run = idle_pass(slice, 3, 0, 60);
        Mission after = mission(slice, 200);
        const int status = slice.read_register(reg::idle);
        bool ok = run.ready_low < 0 && run.lanes_off < 0 && run.park < 0 && (status >> 8) == 0 &&
                  slice.traffic().wrong == 0 && after.errors == 0 && after.bits > 50000;
        return Result{ok, text("%s; idle entries %d, %ld wrong words, %ld errors in %ld bits", describe(run).c_str(),
                               status >> 8, slice.traffic().wrong, after.errors, after.bits)};
    });

    // Four low words enter idle; the clock parks eight word clocks later, after the RX lanes are off
    // The first data word leaves the RX 11 word clocks after the request: the clock restarts
    // with a quiet word a word later, then the token, the four-word preamble, the model's
    // three words from launch to the logic and the logic's input register.
    bench.run("idle_entry_and_wake", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        IdleRun run = idle_pass(slice, 4, 200, 60);
        Mission after = mission(slice, 400);
        const UserTraffic& traffic = slice.traffic();
        const int status = slice.read_register(reg::idle);
        const long parked = run.unpark - run.park;
        bool ok = run.ready_low - run.start == 4 && run.park - run.ready_low == 8 && run.lanes_off >= 0 &&
                  run.lanes_off < run.park && !run.parked_with_lanes_on && run.missed_ticks == parked &&
                  run.parked_clocks == parked && run.unpark == run.request + 1 && run.clock_word == run.unpark &&
                  run.token == run.clock_word + 1 && run.ready_high == run.token + 5 && !run.ready_while_idle &&
                  run.first_right == run.first_word && run.first_right - run.request == 11 &&
                  traffic.wrong == 0 && traffic.received > 300 && traffic.taken - traffic.received <= 4 &&
                  after.errors == 0 && after.bits > 100000 && (status >> 8) == 1 && (status & 1) == 1;
        return Result{ok, text("%s; wake %ld word clocks, %ld words taken, %ld received, %ld wrong, %ld errors in %ld "
                               "bits after wake, idle entries %d", describe(run).c_str(), run.first_right - run.request,
                               traffic.taken, traffic.received, traffic.wrong, after.errors, after.bits, status >> 8)};
    });

    // A wake request before the clock parks still sends the token and the preamble
    bench.run("idle_wake_before_park", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        IdleRun run = idle_pass(slice, 4, 3, 60);
        Mission after = mission(slice, 400);
        bool ok = run.park < 0 && run.missed_ticks == 0 && run.token == run.request + 1 && run.clock_word < 0 &&
                  run.lanes_off >= 0 && run.lanes_on > run.lanes_off && run.first_right == run.first_word &&
                  run.first_word > 0 && slice.traffic().wrong == 0 && after.errors == 0 && after.bits > 100000;
        return Result{ok, text("%s; %ld wrong words, %ld errors in %ld bits after wake", describe(run).c_str(),
                               slice.traffic().wrong, after.errors, after.bits)};
    });

    // A wake request on the last hold word sends the quiet clock word without a park
    // The RX skips the word after the hold, so a token sent in its place would be lost.
    bench.run("idle_wake_on_last_hold_word", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        IdleRun run = idle_pass(slice, 4, 7, 60);
        Mission after = mission(slice, 400);
        const int status = slice.read_register(reg::idle);
        bool ok = run.park < 0 && run.missed_ticks == 0 && run.request - run.ready_low == 7 &&
                  run.clock_word == run.request + 1 && run.token == run.clock_word + 1 &&
                  run.ready_high == run.token + 5 && run.lanes_on > run.lanes_off && run.lanes_off >= 0 &&
                  run.first_right == run.first_word && run.first_right - run.request == 11 &&
                  slice.traffic().wrong == 0 && after.errors == 0 && after.bits > 100000 && (status >> 8) == 1;
        return Result{ok, text("%s; %ld wrong words, %ld errors in %ld bits after wake, idle entries %d",
                               describe(run).c_str(), slice.traffic().wrong, after.errors, after.bits, status >> 8)};
    });

    // Every code survives idle, and Track stays frozen while the lanes are off
    // The first pass keeps the forwarded clock running, so the RX takes some 2,000 words
    // from lanes that are off, and the Track sampler reads the front end's constant
    // output, each word one-sided. Unfrozen, Track would step once every 8 words. Codes
    // are compared up to the first data word after wake, since Track dithers by a step
    // once it runs again.
    bench.run("idle_codes_kept", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        mission(slice, 200);
        const int track_before = slice.code(track_lane);
        slice.park_pin = false;
        IdleRun running = idle_pass(slice, 4, 2000, 60);
        slice.park_pin = true;
        IdleRun parked = idle_pass(slice, 4, 2000, 60);
        Mission after = mission(slice, 400);
        const long off = running.lanes_on - running.lanes_off;
        bool ok = !running.codes_moved && !parked.codes_moved && running.first_word > 0 && parked.first_word > 0 &&
                  running.missed_ticks == 0 && running.lanes_off >= 0 && off > 2000 && parked.park >= 0 &&
                  slice.traffic().wrong == 0 && after.errors == 0 && after.bits > 100000;
        return Result{ok, text("clock running: %ld word clocks with the lanes off, codes moved %d (Track code %d); "
                               "clock parked for %ld word clocks, codes moved %d; %ld wrong words, %ld errors in %ld "
                               "bits after wake", off, running.codes_moved, track_before, parked.parked_clocks,
                               parked.codes_moved, slice.traffic().wrong, after.errors, after.bits)};
    });

    // Register writes and reads
    bench.run("registers", [&] {
        Slice slice(bench.typical(), bench.settings(), at(typical));
        if (!train(slice))
            return Result{false, "not trained"};
        std::vector<std::string> wrong;
        auto expect = [&](bool ok, const std::string& what) {
            if (!ok)
                wrong.push_back(what);
        };
        hold_track(slice);
        const int spacing = slice.code(2) - slice.code(3);
        slice.write_register(reg::force_base + 2, 9);
        slice.write_register(reg::zcal_force, (11 << 8) | 20);
        expect(slice.read_register(reg::force_base + 2) == 9, "forced code reads back");
        hold_track(slice);
        expect(slice.code(2) - slice.code(3) == spacing, "no override before the control bit");
        slice.write_register(reg::control, 0x0c);
        slice.step();
        expect(slice.read_register(reg::control) == 0x0c, "control reads back");
        expect(slice.code(2) == 9, "override drives the lane's code");
        expect(slice.pu_code() == 20 && slice.pd_code() == 11, "override drives the impedance codes");
        expect(slice.read_register(reg::zcal_codes) == ((11 << 8) | 20), "impedance codes read back");
        expect((slice.read_register(reg::code_base + 2) & 31) == 9, "lane code register shows the override");
        slice.write_register(reg::control, 0);
        hold_track(slice);
        expect(slice.code(2) - slice.code(3) == spacing, "the lane follows Track again beside its neighbour");
        expect(slice.read_register(reg::lane_low) == static_cast<int>(slice.lane_timeout() & 0xffff),
               "time-out flags read back");
        expect((slice.read_register(reg::track) & 31) == slice.code(track_lane), "Track code reads back");
        expect((slice.read_register(reg::status) & 1) == 1, "trained bit in the status");
        std::string detail = wrong.empty() ? "every read matched" : "";
        for (const auto& what : wrong)
            detail += (detail.empty() ? "" : ", ") + what + ": wrong";
        return Result{wrong.empty(), detail};
    });

    bench.finish();
    std::printf("failures = %d\n", bench.failures());
    std::printf("listed_misses = %d\n", bench.misses());
    std::printf("cases = %d\n", bench.cases());
    return 0;
}
