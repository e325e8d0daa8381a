// Capture margins
#pragma once

#include <vector>

#include "waveform.h"

namespace meas {

struct Margin {
    double setup = 0;
    double hold = 0;
    std::size_t edges = 0;
};

Margin capture_margin(const std::vector<double>& time, const std::vector<double>& data,
                      const std::vector<double>& clock, Direction edge, double threshold,
                      double from);

// Least setup and hold over several clocks against the same data, such as the two legs
// of a half-rate sampler pair, with the clock that sets each
struct LeastMargin {
    Margin least;
    std::size_t setup_clock = 0;
    std::size_t hold_clock = 0;
    std::vector<Margin> each;
};

LeastMargin least_capture_margin(const std::vector<double>& time, const std::vector<double>& data,
                                 const std::vector<std::vector<double>>& clocks, Direction edge,
                                 double threshold, double from);

}  // namespace meas
