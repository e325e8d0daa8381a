// Slice logic bench
#include <algorithm>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <functional>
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
        failures_ += !result.pass;
        std::printf("case %s: %s (%s)\n", name.c_str(), result.pass ? "pass" : "FAIL", result.detail.c_str());
        std::fflush(stdout);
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
    const std::string& folder() const { return folder_; }

private:
    std::string folder_;
    std::uint64_t seed_;
    Tables typical_;
    bool typical_loaded_ = false;
    int failures_ = 0;
    int cases_ = 0;
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: logic_bench CASES [SEED]\n");
        return 2;
    }
    Bench bench(argv[1], argc == 3 ? std::stoull(argv[2]) : 1);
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
        // returns the state from before its own clock edge.
        auto snapshot = [&](std::vector<int>& codes) {
            codes.clear();
            for (int lane = 0; lane < lane_count; ++lane)
                codes.push_back(slice.code(lane));
            return static_cast<std::int8_t>(slice.read_register(reg::track) >> 8);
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

    // Injected PRBS errors are counted exactly
    bench.run("prbs_errors", [&] {
        const int lane = 3, injected = 5;
        Slice slice(bench.typical(), bench.settings(), at(typical));
        slice.reset();
        long check_start = -1;
        int placed = 0;
        while (!slice.trained() && slice.word_clock() < 20000) {
            if (check_start < 0 && slice.state_code() == state_check)
                check_start = slice.word_clock();

            // Flip one bit every 16 words from 8 words into the check, to keep the
            // checker locked between them.
            if (check_start >= 0 && placed < injected && slice.word_clock() == check_start + 8 + 16 * placed) {
                slice.link.flip_bit(lane, slice.word_clock() * word_bits + 5);
                ++placed;
            }
            slice.step();
        }
        int counted = slice.read_register(reg::error_base + lane);
        int others = 0;
        for (int other = 0; other < track_lane; ++other)
            if (other != lane)
                others += slice.read_register(reg::error_base + other);
        bool ok = slice.trained() && placed == injected && counted == injected && others == 0 &&
                  slice.lane_timeout() == (1u << lane);
        return Result{ok, text("%d flipped on lane %d, %d counted, %d on the other lanes, timeouts 0x%05x", placed,
                               lane, counted, others, slice.lane_timeout())};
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
        const int spacing = slice.code(2) - slice.code(3);
        slice.write_register(reg::force_base + 2, 9);
        slice.write_register(reg::zcal_force, (11 << 8) | 20);
        expect(slice.read_register(reg::force_base + 2) == 9, "forced code reads back");
        expect(slice.code(2) - slice.code(3) == spacing, "no override before the control bit");
        slice.write_register(reg::control, 0x0c);
        slice.step();
        expect(slice.read_register(reg::control) == 0x0c, "control reads back");
        expect(slice.code(2) == 9, "override drives the lane's code");
        expect(slice.pu_code() == 20 && slice.pd_code() == 11, "override drives the impedance codes");
        expect(slice.read_register(reg::zcal_codes) == ((11 << 8) | 20), "impedance codes read back");
        expect((slice.read_register(reg::code_base + 2) & 31) == 9, "lane code register shows the override");
        slice.write_register(reg::control, 0);
        slice.step();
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

    std::printf("failures = %d\n", bench.failures());
    std::printf("cases = %d\n", bench.cases());
    return 0;
}
