// Capture margins
#include "margin.h"

#include <algorithm>
#include <limits>
#include <stdexcept>

namespace meas {

Margin capture_margin(const std::vector<double>& time, const std::vector<double>& data,
                      const std::vector<double>& clock, Direction edge, double threshold,
                      double from)
{
    const double inf = std::numeric_limits<double>::infinity();
    std::vector<double> edges = crossings(time, clock, threshold, edge);
    std::vector<double> changes = crossings(time, data, threshold, Direction::both);
    if (changes.empty())
        throw std::runtime_error("the data never crosses the threshold");

    // Each edge looks back to the previous active edge and forward to the next one.
    Margin margin{inf, inf, 0};
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (edges[k] < from)
            continue;
        ++margin.edges;
        double window_start = k > 0 ? edges[k - 1] : time.front();
        double window_end = k + 1 < edges.size() ? edges[k + 1] : time.back();

        auto after = std::upper_bound(changes.begin(), changes.end(), edges[k]);
        if (after != changes.begin() && *(after - 1) > window_start)
            margin.setup = std::min(margin.setup, edges[k] - *(after - 1));
        if (after != changes.end() && *after <= window_end)
            margin.hold = std::min(margin.hold, *after - edges[k]);
    }

    if (margin.edges == 0)
        throw std::runtime_error("no active clock edge after the start time");
    if (margin.setup == inf)
        throw std::runtime_error("no data crossing lies before any clock edge within its cycle");
    if (margin.hold == inf)
        throw std::runtime_error("no data crossing lies after any clock edge within its cycle");
    return margin;
}

LeastMargin least_capture_margin(const std::vector<double>& time, const std::vector<double>& data,
                                 const std::vector<std::vector<double>>& clocks, Direction edge,
                                 double threshold, double from)
{
    if (clocks.empty())
        throw std::runtime_error("no clock is given");
    LeastMargin result;
    for (std::size_t k = 0; k < clocks.size(); ++k) {
        result.each.push_back(capture_margin(time, data, clocks[k], edge, threshold, from));
        const Margin& margin = result.each.back();
        if (k == 0 || margin.setup < result.least.setup) {
            result.least.setup = margin.setup;
            result.setup_clock = k;
        }
        if (k == 0 || margin.hold < result.least.hold) {
            result.least.hold = margin.hold;
            result.hold_clock = k;
        }
        result.least.edges += margin.edges;
    }
    return result;
}

}  // namespace meas
