// Block tables
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace model {

// Values on a supply and temperature grid, interpolated bilinearly inside it
// An axis with one value is answered at that value only.
class Grid {
public:
    Grid() = default;
    Grid(std::vector<double> supplies, std::vector<double> temperatures);

    std::size_t size() const { return supplies_.size() * temperatures_.size(); }
    std::size_t index(double vdd, double temp_c) const;  // exact grid point
    const std::vector<double>& supplies() const { return supplies_; }
    const std::vector<double>& temperatures() const { return temperatures_; }

    // Weights of the four corners of the cell holding (vdd, temp_c)
    struct Weights {
        std::array<std::size_t, 4> point{};
        std::array<double, 4> weight{};
    };
    Weights weights(double vdd, double temp_c) const;

private:
    std::vector<double> supplies_;
    std::vector<double> temperatures_;
};

struct Edges {
    double step = 0;                 // uniform resampling step, s
    double start = 0;                // time of the first sample, s
    std::vector<double> rise, fall;  // victim pad voltage
    std::vector<double> cross_rise, cross_fall;
    std::string generator;
};

struct DelayPair {
    double rise = 0;
    double fall = 0;
};

struct RxDelay {
    Grid grid;
    std::vector<std::array<DelayPair, 32>> points;  // one per grid point
    std::array<DelayPair, 32> at(double vdd, double temp_c) const;
};

struct ClockDelay {
    Grid grid;
    std::vector<DelayPair> points;  // rise = CKP leg, fall = CKN leg
    DelayPair at(double vdd, double temp_c) const;
};

struct Launch {
    double train = 0;
    double mission = 0;
    double edge_rate = 0;
};

struct Sampler {
    double aperture = 0;
    double offset = 0;
    double frontend_sigma = 0;
    double flip_rise = 0;  // data edge after the clock crossing at which the decision flips, s
    double flip_fall = 0;
};

// Data path delay under 1010 less that after the delay table's isolated pulse, s
struct RxHistory {
    double rise = 0;
    double fall = 0;
};

struct Impedance {
    double pu = 0, pd = 0, replica_pu = 0, replica_pd = 0;
};

struct Zcal {
    Grid grid;
    std::vector<std::array<Impedance, 32>> points;
    Impedance at(int code_pu, int code_pd, double vdd, double temp_c) const;
};

struct Tables {
    Edges edges;
    RxDelay rx_delay;
    ClockDelay clock_delay;
    Launch launch;
    Sampler sampler;
    RxHistory rx_history;
    Zcal zcal;
};

// Each loader throws std::runtime_error naming the file and line on any fault.
Edges load_edges(const std::string& path);
RxDelay load_rx_delay(const std::string& path);
ClockDelay load_clock_delay(const std::string& path);
Launch load_launch(const std::string& path);
Sampler load_sampler(const std::string& path);
RxHistory load_rx_history(const std::string& path);
Zcal load_zcal(const std::string& path);
Tables load_tables(const std::string& folder);

}  // namespace model
