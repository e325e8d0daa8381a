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

}  // namespace meas
