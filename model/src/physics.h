// Pad, timing and calibration physics
#pragma once

#include <cstdint>
#include <deque>
#include <optional>
#include <string>

#include "tables.h"

namespace model {

// Edge responses at the RX pad, with the victim's levels normalised so that a rise
// and a fall always return to the same two levels.
class PadResponse {
public:
    explicit PadResponse(const Edges& edges);

    double low() const { return low_; }
    double high() const { return high_; }
    double mid() const { return 0.5 * (low_ + high_); }
    double length() const { return length_; }

    // time from launch to the isolated edge's mid-rail crossing
    double rise_delay() const { return rise_delay_; }
    double fall_delay() const { return fall_delay_; }

    // Victim step as a fraction of the swing, 0 before launch and 1 once settled
    double rise_shape(double tau) const { return look(rise_, tau); }
    double fall_shape(double tau) const { return look(fall_, tau); }

    // Neighbour crosstalk, zero before the edge and the level shift once past the table
    double cross_rise(double tau) const { return cross(cross_rise_, cross_level_, tau); }
    double cross_fall(double tau) const { return cross(cross_fall_, -cross_level_, tau); }

    // Victim shift while a neighbour is high rather than low
    double cross_level() const { return cross_level_; }

    // Mid-rail slope of the isolated edges, V/s, the slower of the two
    double slope() const { return slope_; }

private:
    double look(const std::vector<double>& table, double tau) const;
    double cross(const std::vector<double>& table, double settled, double tau) const;

    double start_ = 0, step_ = 0, length_ = 0;
    double low_ = 0, high_ = 0;
    double rise_delay_ = 0, fall_delay_ = 0, slope_ = 0, cross_level_ = 0;
    std::vector<double> rise_, fall_, cross_rise_, cross_fall_;
};

// Largest crosstalk allowed at the start of its table, and between a rise and a fall's
// final values and exact cancellation
constexpr double cross_quiet_limit_v = 1e-4;

// Swing factor of a driver impedance against the 30 ohm of the edge table. The load
// seen by the driver is the 50 ohm termination plus the line's 30 ohm of DC resistance.
double swing_factor(double driver_ohm);
constexpr double edge_table_ohm = 30;
constexpr double driver_load_ohm = 80;

struct Transition {
    double time = 0;
    bool rising = false;
};

// One victim lane with its two neighbours, by superposition of edge responses
class PadLine {
public:
    explicit PadLine(const PadResponse& response) : response_(&response) {}

    void set_level(bool high) { victim_.level = high; }
    void set_swing(double pull_up_factor, double pull_down_factor);
    void launch(double time, bool rising) { victim_.active.push_back({time, rising}); }
    void launch_neighbour(int which, double time, bool rising) { neighbours_[which].active.push_back({time, rising}); }
    void set_neighbour_level(int which, bool high) { neighbours_[which].level = high; }

    double voltage(double t) const;

    // Settle every edge launched before time - length into the levels
    void fold(double time);

    // Crossing of the threshold in the edge's direction inside [from, to], if any
    std::optional<double> crossing(double from, double to, double threshold, bool rising) const;

    double low() const;
    double high() const;

private:
    struct Stream {
        bool level = false;
        std::deque<Transition> active;
    };
    const PadResponse* response_;
    Stream victim_;
    Stream neighbours_[2];
    double high_factor_ = 1, low_factor_ = 1;
};

// Supply and temperature over link time, in word clocks
struct Environment {
    double vdd = 1.2;
    double temp_c = 25;
    long ramp_start = 0;
    long ramp_length = 0;
    double ramp_delta_c = 0;
    long step_at = -1;
    double step_delta_v = 0;

    double vdd_at(long word_clock) const;
    double temp_at(long word_clock) const;
};

// Replica node and comparator of the impedance calibration
struct ZcalBench {
    double resistor_ohm = 300;  // off-chip zq; infinity for open, 0 for shorted
    double offset_v = 0;        // comparator offset, input referred

    double node(bool pulldown, const Impedance& replica, double vdd) const;
    bool comp(bool pulldown, bool swap, const Impedance& replica, double vdd) const;
};

// Gaussian tail: estimated error rate of a bit with the given margins, as log10
double log10_error_estimate(double margin_early, double margin_late, double sigma);
double log10_gaussian_tail(double x);
std::string format_log10(double log_value);

// Seeded random numbers that are the same with every standard library
class Random {
public:
    explicit Random(std::uint64_t seed);
    std::uint64_t next();
    double uniform();  // [0, 1)
    double gaussian();
    bool bit() { return next() >> 63; }

private:
    std::uint64_t state_;
    std::optional<double> spare_;
};

}  // namespace model
