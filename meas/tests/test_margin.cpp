// Capture margin tests
#include <vector>

#include "check.h"
#include "margin.h"

using namespace meas;

namespace {

const double ns = 1e-9;
const double ramp = 20e-12;
const double stop = 5.2 * ns;

// Piecewise-linear 0/1.2 V node crossing 0.6 V at the given times.
std::vector<double> node(const std::vector<double>& grid, const std::vector<double>& changes)
{
    std::vector<double> value;
    for (double t : grid) {
        double level = 0;
        for (double change : changes) {
            double into = (t - change) / ramp + 0.5;
            double step = into <= 0 ? 0 : into >= 1 ? 1 : into;
            level = level + (1 - 2 * level) * step;
            if (into < 1)
                break;
        }
        value.push_back(1.2 * level);
    }
    return value;
}

std::vector<double> make_grid()
{
    std::vector<double> grid;
    for (int i = 0; i <= 5200; ++i)
        grid.push_back(i * 1e-12);
    return grid;
}

std::vector<double> clock_changes()
{
    std::vector<double> changes;
    for (int k = 0; k < 5; ++k) {
        changes.push_back((k + 0.5) * ns);
        changes.push_back((k + 1.0) * ns);
    }
    return changes;
}

}  // namespace

int main()
{
    Check check;
    const std::vector<double> grid = make_grid();
    const std::vector<double> clock = node(grid, clock_changes());

    // worst setup late, worst hold early
    std::vector<double> late = node(grid, {0.2 * ns, 1.3 * ns, 2.1 * ns, 3.45 * ns, 4.2 * ns});
    Margin margin = capture_margin(grid, late, clock, Direction::rise, 0.6, 0);
    check.near(margin.setup * 1e12, 50, 0.5, "setup on the fourth edge (ps)");
    check.near(margin.hold * 1e12, 600, 0.5, "hold on the second edge (ps)");
    check.expect(margin.edges == 5, "five rising edges");

    // worst setup early, worst hold late
    std::vector<double> early = node(grid, {0.45 * ns, 1.2 * ns, 2.1 * ns, 3.3 * ns, 4.35 * ns, 5.05 * ns});
    margin = capture_margin(grid, early, clock, Direction::rise, 0.6, 0);
    check.near(margin.setup * 1e12, 50, 0.5, "setup on the first edge (ps)");
    check.near(margin.hold * 1e12, 550, 0.5, "hold on the last edge (ps)");

    // falling edges
    margin = capture_margin(grid, late, clock, Direction::fall, 0.6, 0);
    check.near(margin.setup * 1e12, 550, 0.5, "setup against falling edges (ps)");
    check.near(margin.hold * 1e12, 100, 0.5, "hold against falling edges (ps)");

    // start time
    margin = capture_margin(grid, late, clock, Direction::rise, 0.6, 3 * ns);
    check.near(margin.setup * 1e12, 50, 0.5, "setup after 3 ns (ps)");
    check.near(margin.hold * 1e12, 700, 0.5, "hold after 3 ns (ps)");
    check.expect(margin.edges == 2, "two rising edges after 3 ns");

    // input that cannot be judged
    std::vector<double> quiet(grid.size(), 0.0);
    check.throws([&] { capture_margin(grid, quiet, clock, Direction::rise, 0.6, 0); },
                 "data that never crosses fails");
    check.throws([&] { capture_margin(grid, late, clock, Direction::rise, 0.6, 6 * ns); },
                 "no clock edge after the start time fails");
    check.throws([&] { capture_margin(grid, late, clock, Direction::rise, 1.5, 0); },
                 "a threshold above the clock fails");
    check.throws([&] { capture_margin(grid, late, clock, Direction::rise, 0.6, 4 * ns); },
                 "an edge with no later crossing leaves hold unbounded and fails");

    return check.finish();
}
