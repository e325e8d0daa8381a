// Eye height and width
#include "eye.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "waveform.h"

namespace meas {

namespace {

// Snap to whole cycles first, so that rounding never folds a UI boundary to a phase of 1.
double phase_of(double t, double ui)
{
    double cycles = t / ui;
    double nearest = std::round(cycles);
    if (std::abs(cycles - nearest) < 1e-9)
        return 0;
    return cycles - std::floor(cycles);
}

}  // namespace

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                const EyeOptions& options, std::ostream* dump)
{
    const double ui = options.ui;
    if (!(ui > 0))
        throw std::runtime_error("ui must be positive");
    if (options.from < time.front() || options.to > time.back())
        throw std::runtime_error("the window lies outside the waveform");
    if (options.to - options.from < ui)
        throw std::runtime_error("the window is shorter than one UI");
    if (options.bins < 1)
        throw std::runtime_error("at least one phase bin is needed");

    // fold a fine grid into phase bins
    const double inf = std::numeric_limits<double>::infinity();
    std::vector<double> upper(options.bins, inf);
    std::vector<double> lower(options.bins, -inf);
    const double step = std::min(options.step, ui / (10.0 * options.bins));
    const long points = static_cast<long>(std::floor((options.to - options.from) / step));
    long last_cycle = 0;
    for (long i = 0; i <= points; ++i) {
        double t = options.from + i * step;
        double v = interpolate(time, value, t);
        double phase = phase_of(t, ui);
        int bin = std::min(options.bins - 1, static_cast<int>(phase * options.bins));
        if (v >= options.level)
            upper[bin] = std::min(upper[bin], v);
        else
            lower[bin] = std::max(lower[bin], v);
        if (dump) {
            long cycle = static_cast<long>(std::floor(t / ui + 1e-9));
            if (i > 0 && cycle != last_cycle)
                *dump << '\n';
            last_cycle = cycle;
            *dump << phase << ' ' << v << '\n';
        }
    }

    // take the height at the best instant
    std::vector<double> opening(options.bins, -inf);
    Eye eye;
    eye.height = -inf;
    for (int bin = 0; bin < options.bins; ++bin) {
        if (upper[bin] == inf || lower[bin] == -inf)
            continue;
        opening[bin] = upper[bin] - lower[bin];
        eye.height = std::max(eye.height, opening[bin]);
    }
    if (eye.height == -inf)
        throw std::runtime_error("no phase has samples on both sides of the level");

    // Centre the phase on the longest run of bins at the best height, because a flat
    // eye ties many bins.
    const double tie = 1e-9;
    int best_start = 0, best_length = 0;
    for (int start = 0; start < options.bins; ++start) {
        int previous = (start + options.bins - 1) % options.bins;
        if (opening[start] < eye.height - tie || (opening[previous] >= eye.height - tie && best_length > 0))
            continue;
        int length = 0;
        while (length < options.bins && opening[(start + length) % options.bins] >= eye.height - tie)
            ++length;
        if (length > best_length) {
            best_start = start;
            best_length = length;
        }
    }
    eye.phase = phase_of((best_start + best_length / 2.0) / options.bins, 1.0);

    // take the width from the folded crossings
    std::vector<double> phases;
    for (double t : crossings(time, value, options.level, Direction::both, options.from, options.to))
        phases.push_back(phase_of(t, ui));
    if (phases.empty())
        throw std::runtime_error("the waveform never crosses the level in the window");
    std::sort(phases.begin(), phases.end());
    eye.width = phases.front() + 1.0 - phases.back();
    for (std::size_t i = 1; i < phases.size(); ++i)
        eye.width = std::max(eye.width, phases[i] - phases[i - 1]);
    eye.crossings = phases.size();
    return eye;
}

}  // namespace meas
