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

    // Two clock legs, the second rising 500 ps after the first, in both orders
    // Against the first leg setup is least at 1.45 ns (50 ps) and hold at 2.6 ns (100 ps);
    // against the second leg setup is least at 3.9 ns (100 ps) and hold at 4.06 ns (60 ps).
    std::vector<double> second_clock = node(grid, {1.0 * ns, 1.5 * ns, 2.0 * ns, 2.5 * ns, 3.0 * ns, 3.5 * ns,
                                                   4.0 * ns, 4.5 * ns, 5.0 * ns});
    std::vector<double> legs_data = node(grid, {0.25 * ns, 1.45 * ns, 1.7 * ns, 2.6 * ns, 2.8 * ns, 3.9 * ns,
                                                4.06 * ns, 4.3 * ns});
    LeastMargin least = least_capture_margin(grid, legs_data, {clock, second_clock}, Direction::rise, 0.6, 0);
    check.near(least.least.setup * 1e12, 50, 0.5, "least setup of two legs (ps)");
    check.near(least.least.hold * 1e12, 60, 0.5, "least hold of two legs (ps)");
    check.expect(least.setup_clock == 0 && least.hold_clock == 1, "setup set by the first leg, hold by the second");
    check.near(least.each[1].setup * 1e12, 100, 0.5, "the second leg's own setup (ps)");
    least = least_capture_margin(grid, legs_data, {second_clock, clock}, Direction::rise, 0.6, 0);
    check.near(least.least.setup * 1e12, 50, 0.5, "least setup with the legs swapped (ps)");
    check.near(least.least.hold * 1e12, 60, 0.5, "least hold with the legs swapped (ps)");
    check.expect(least.setup_clock == 1 && least.hold_clock == 0, "and the setting legs swap too");
    check.expect(least.least.edges == 10, "ten rising edges over both legs");
    check.throws([&] { least_capture_margin(grid, legs_data, {}, Direction::rise, 0.6, 0); }, "no clock fails");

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
