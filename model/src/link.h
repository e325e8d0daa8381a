// Analog link of one slice, word clock by word clock
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <limits>
#include <vector>

#include "physics.h"
#include "tables.h"

namespace model {

constexpr int lane_count = 18;
constexpr int valid_lane = 16;
constexpr int track_lane = 17;
constexpr int word_bits = 16;

struct Settings {
    std::uint64_t seed = 1;
    double ui = 500e-12;
    double jitter_rms = 2e-12;     // data edge against clock edge, Gaussian
    double noise_rms = 2e-3;       // at the front end's threshold, Gaussian
    double package_skew = 20e-12;  // each lane uniform within plus or minus this
    double zq_ohm = 300;
    double zq_tolerance = 0.01;
    double zcal_offset = 25e-3;    // comparator offset magnitude; its sign is seeded
};

enum class Fault { none, stuck_low, stuck_high, random };

// What the logic drives into the analog side for one word clock
struct WordInputs {
    std::array<std::uint16_t, lane_count> tx{};
    bool train = false;
    std::array<int, lane_count> code{};
    bool lanes_on = true;       // data and Track front ends; Valid's stays on
    bool clock_parked = false;  // forwarded clock held for this word, so the RX word clock stops
    int pu_code = 16;
    int pd_code = 16;
};

struct LaneStats {
    double early = std::numeric_limits<double>::infinity();  // s
    double late = std::numeric_limits<double>::infinity();   // s
    long bits = 0;
    long errors = 0;
    long aperture_hits = 0;
    long crossings = 0;
    long missing_edges = 0;
};

// Worst early and late margins over the lanes that saw crossings
struct Worst {
    double early = std::numeric_limits<double>::infinity();
    double late = std::numeric_limits<double>::infinity();
    int early_lane = -1;
    int late_lane = -1;
};
Worst worst_margins(const std::vector<LaneStats>& lanes);

// Fraction of the swing that a rise has covered, or a fall has fallen, half a bit before its crossing
struct StartFractions {
    double rise = 0;
    double fall = 0;
};

class Link {
public:
    Link(const Tables& tables, const Settings& settings, const Environment& environment);

    // Launch word w, resolve the edges of word w - 1 and sample word w - 2
    void step(const WordInputs& in);

    long word_clock() const { return word_; }

    // Whether the RX word clock ticked with the last word, and how often it has
    bool rx_ticked() const { return rx_ticked_; }
    long rx_word_clock() const { return rx_words_; }
    double vdd() const { return environment.vdd_at(word_); }
    double temp_c() const { return environment.temp_at(word_); }

    // Word presented to the logic after the last step, with its own bit offset and slip
    std::uint16_t rx_word(int lane, int slip) const;

    bool zcal_comp(bool pulldown, bool swap, int pu_code, int pd_code) const;

    // Invert one launched bit, as a transmission error the logic must count
    void flip_bit(int lane, long bit) { flips_.push_back({lane, bit}); }

    void measure(bool on) { measuring_ = on; }
    const LaneStats& stats(int lane) const { return lanes_[lane].stats; }
    void clear_stats();

    // Seeded per lane, and open to a bench
    std::array<double, lane_count> skew{};
    std::array<double, lane_count> frontend_offset{};
    std::array<int, lane_count> bit_offset{};
    std::array<Fault, lane_count> fault{};
    std::array<double, lane_count> extra_delay{};  // added to the data path, s
    double clock_shift = 0;                        // added to every sampling instant, s
    ZcalBench zcal;
    Environment environment;

    const PadResponse& response() const { return response_; }
    double launch_offset(bool train) const;

    // Share of the 1010 term added to an edge whose pad was at this fraction of the swing
    // half a bit before its crossing
    double history_weight(bool rising, double fraction) const;
    double pulse_start(bool rising) const { return rising ? pulse_start_.rise : pulse_start_.fall; }
    double alternating_start(bool rising) const { return rising ? alternating_start_.rise : alternating_start_.fall; }
    double sampling_base() const;

private:
    struct Pending {
        double time;
        bool rising;
        bool mission;
        long bit;
    };
    struct Crossing {
        double time;
        bool level;
    };
    struct Lane {
        explicit Lane(const PadResponse& response) : line(response) {}
        PadLine line;
        Random random{0};
        Random neighbour_random[2]{Random(0), Random(0)};
        bool neighbour_level[2] = {false, false};
        bool last_bit = false;
        std::deque<Pending> pending;
        std::deque<Crossing> crossings;
        bool level = false;
        double last_crossing = -std::numeric_limits<double>::infinity();
        std::vector<std::uint16_t> sent;
        std::vector<std::uint8_t> mission;
        std::vector<std::uint8_t> samples;
        LaneStats stats;
    };

    void launch(int lane, const WordInputs& in);
    void resolve(int lane, const WordInputs& in, const std::array<DelayPair, 32>& delays, const DelayPair& clock);
    void sample(int lane, const WordInputs& in, const DelayPair& clock);
    void margins(Lane& lane, double x, long bit, const DelayPair& clock);
    bool front_end_on(int lane, double time) const;

    const Tables& tables_;
    Settings settings_;
    PadResponse response_;

    // Fraction of the swing half a bit before a crossing, after the table's pulse and under 1010
    StartFractions pulse_start_, alternating_start_;
    std::vector<Lane> lanes_;
    std::vector<std::pair<int, long>> flips_;
    long word_ = 0;
    long rx_words_ = 0;
    bool rx_ticked_ = true;
    std::vector<std::uint8_t> parked_, lanes_on_;
    std::vector<long> rx_index_;
    bool measuring_ = false;
    static constexpr int history_words = 64;
};

}  // namespace model
