// Eye height and width
#pragma once

#include <ostream>
#include <vector>

namespace meas {

struct EyeOptions {
    double ui = 0;
    double from = 0;
    double to = 0;
    double level = 0;
    double step = 1e-12;
    int bins = 100;
};

struct Eye {
    double height = 0;
    double phase = 0;
    double width = 0;
    std::size_t crossings = 0;
};

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                const EyeOptions& options, std::ostream* dump = nullptr);

}  // namespace meas
