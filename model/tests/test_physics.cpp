// Pad, calibration and estimate tests
#include <algorithm>
#include <cmath>
#include <string>

#include "check.h"
#include "physics.h"
#include "tables.h"

using namespace model;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_physics CASES\n");
        return 2;
    }
    const double ps = 1e-12, ns = 1e-9;
    Check check;
    std::printf("loading %s/edges.txt\n", argv[1]);
    Edges edges = load_edges(std::string(argv[1]) + "/edges.txt");
    PadResponse response(edges);

    // isolated edges
    check.near(response.rise_delay(), 150 * ps, 0.01 * ps, "isolated rise crosses mid-rail at 150 ps");
    check.near(response.fall_delay(), 170 * ps, 0.01 * ps, "isolated fall crosses mid-rail at 170 ps");
    check.near(response.mid(), 0.6, 1e-9, "mid-rail from the two long levels");
    check.near(response.slope(), 6e9, 1e6, "mid-rail slope 6 mV/ps");

    // a single edge's crossing time
    {
        PadLine line(response);
        line.launch(1 * ns, true);
        auto rise = line.crossing(1 * ns, 1.4 * ns, 0.6, true);
        check.expect(rise.has_value(), "a rising edge crosses");
        check.near(rise.value_or(0), 1.150 * ns, 0.01 * ps, "rising crossing 150 ps after launch");
        check.expect(!line.crossing(1 * ns, 1.4 * ns, 0.6, false).has_value(), "no falling crossing on a rise");
    }
    {
        PadLine line(response);
        line.set_level(true);
        line.launch(2 * ns, false);
        check.near(line.crossing(2 * ns, 2.4 * ns, 0.6, false).value_or(0), 2.170 * ns, 0.01 * ps,
                   "falling crossing 170 ps after launch");

        // an offset of 30 mV on a 6 mV/ps edge moves the fall 5 ps earlier
        check.near(line.crossing(2 * ns, 2.4 * ns, 0.63, false).value_or(0), 2.165 * ns, 0.01 * ps,
                   "positive offset makes the fall earlier by 5 ps");
    }
    {
        PadLine line(response);
        line.launch(0, true);
        check.near(line.crossing(0, 0.4 * ns, 0.63, true).value_or(0), 155 * ps, 0.01 * ps,
                   "positive offset makes the rise later by 5 ps");
        check.near(line.crossing(0, 0.4 * ns, 0.57, true).value_or(0), 145 * ps, 0.01 * ps,
                   "negative offset makes the rise earlier by 5 ps");
    }

    // superposition of a rise and a fall
    {
        PadLine line(response);
        line.launch(0, true);
        line.launch(50 * ps, false);
        check.near(line.voltage(175 * ps), 0.3 + 0.6 * (0.75 - 0.05), 1e-9, "a rise and a fall add");
        check.near(line.voltage(1 * ns), 0.3, 1e-9, "and settle back to the low level");
        PadLine runt(response);
        runt.launch(0, true);
        runt.launch(20 * ps, false);
        check.expect(!runt.crossing(0, 0.5 * ns, 0.6, true).has_value(), "a runt pulse below mid-rail never crosses");
    }

    // neighbour crosstalk
    {
        PadLine line(response);
        line.launch_neighbour(0, 0, true);
        check.near(line.voltage(150 * ps), 0.31, 1e-9, "a rising neighbour lifts the quiet victim 10 mV");
        line.launch_neighbour(1, 0, false);
        check.near(line.voltage(150 * ps), 0.30, 1e-9, "the other neighbour falling cancels it");
        line.launch_neighbour(0, 1 * ns, false);
        line.fold(20 * ns);
        check.near(line.voltage(20 * ns), 0.30, 1e-9, "folded edges leave no residue");
    }

    // crosstalk with a level shift: the triangle plus 2 mV reached from 100 to 300 ps
    Edges shifted = edges;
    for (std::size_t i = 0; i < shifted.cross_rise.size(); ++i) {
        double tau = shifted.start + i * shifted.step;
        double step = 0.002 * std::clamp((tau - 100 * ps) / (200 * ps), 0.0, 1.0);
        shifted.cross_rise[i] += step;
        shifted.cross_fall[i] -= step;
    }
    PadResponse shifted_response(shifted);
    check.near(shifted_response.cross_level(), 0.002, 1e-12, "a neighbour high shifts the victim by 2 mV");
    {
        Edges nudged = shifted;
        nudged.cross_rise.front() = 0.5 * cross_quiet_limit_v;
        PadResponse nudged_response(nudged);
        PadLine line(nudged_response);
        line.launch_neighbour(0, 5 * ns, true);
        check.near(line.voltage(1 * ns), 0.3, 1e-12, "an edge not yet launched adds nothing");
    }
    {
        PadLine line(shifted_response);
        line.launch_neighbour(0, 0, true);
        line.launch_neighbour(0, 5 * ns, false);
        check.near(line.voltage(150 * ps), 0.3 + 0.010 + 0.0005, 1e-9, "a rise adds its table value");
        check.near(line.voltage(4.5 * ns), 0.302, 1e-9, "a rise past the table keeps the level shift");
        check.near(line.voltage(10 * ns), 0.3, 1e-9, "a rise then a fall leave the victim where it was");
        check.near(line.voltage(5.15 * ns), 0.302 - 0.010 - 0.0005, 1e-9, "the fall subtracts its table value");
    }
    {
        PadLine line(shifted_response);
        line.set_neighbour_level(1, true);
        check.near(line.voltage(0), 0.302, 1e-12, "a neighbour held high shifts the victim");
        line.launch_neighbour(1, 1 * ns, false);
        line.launch_neighbour(1, 3 * ns, true);
        check.near(line.voltage(2.5 * ns), 0.3, 1e-9, "a fall removes the shift");
        check.near(line.voltage(9 * ns), 0.302, 1e-9, "a fall then a rise leave the victim where it was");
        line.fold(9 * ns);
        check.near(line.voltage(9 * ns), 0.302, 1e-9, "and so do the same edges folded into the level");
    }
    {
        PadLine line(shifted_response);
        for (int n = 0; n < 200; ++n)
            line.launch_neighbour(n % 2, n * 1 * ns, n % 4 < 2);
        check.near(line.voltage(210 * ns), 0.3, 1e-9, "a hundred rise and fall pairs leave no drift");
    }

    // refuse crosstalk that would drift
    {
        Edges offset = edges;
        for (auto& value : offset.cross_rise)
            value -= 0.0022;
        check.throws([&] { PadResponse bad(offset); }, "crosstalk that starts off the quiet victim fails");
        Edges uneven = shifted;
        uneven.cross_fall.back() += 0.0029;
        check.throws([&] { PadResponse bad(uneven); }, "a rise and a fall that do not cancel fail");
        Edges short_column = edges;
        short_column.cross_fall.pop_back();
        check.throws([&] { PadResponse bad(short_column); }, "a short crosstalk column fails");
    }

    // driver impedance scales the swing about mid-rail
    check.near(swing_factor(30), 1, 1e-12, "30 ohm keeps the table's swing");
    check.near(swing_factor(60), 110.0 / 140.0, 1e-12, "60 ohm shrinks it to 110/140");
    {
        PadLine line(response);
        line.set_swing(swing_factor(60), 1);
        check.near(line.high(), 0.6 + 0.3 * 110.0 / 140.0, 1e-9, "weaker pull-up lowers the high level only");
        check.near(line.low(), 0.3, 1e-9, "low level kept");
    }

    // supply and temperature over link time
    Environment environment;
    environment.vdd = 1.2;
    environment.temp_c = 25;
    environment.ramp_start = 1000;
    environment.ramp_length = 4000;
    environment.ramp_delta_c = 100;
    environment.step_at = 3000;
    environment.step_delta_v = -0.06;
    check.near(environment.temp_at(500), 25, 1e-12, "no ramp before its start");
    check.near(environment.temp_at(2000), 50, 1e-12, "a quarter of the ramp");
    check.near(environment.temp_at(9000), 125, 1e-12, "ramp holds at its end");
    check.near(environment.vdd_at(2999), 1.2, 1e-12, "supply before the step");
    check.near(environment.vdd_at(3000), 1.14, 1e-12, "supply after the step");

    // calibration comparator
    Impedance replica;
    replica.replica_pu = 200;
    replica.replica_pd = 400;
    ZcalBench zcal;
    check.near(zcal.node(false, replica, 1.2), 0.72, 1e-12, "pull-up node against 300 ohm");
    check.near(zcal.node(true, replica, 1.2), 0.8, 1e-12, "pull-down node against the pull-up");
    check.expect(zcal.comp(false, false, replica, 1.2), "node above reference reads 1");
    check.expect(!zcal.comp(false, true, replica, 1.2), "and 0 with the inputs swapped");
    replica.replica_pu = 300;
    zcal.offset_v = 0.01;
    check.expect(zcal.comp(false, false, replica, 1.2) && zcal.comp(false, true, replica, 1.2),
                 "at balance the offset wins in both orders");
    zcal.offset_v = 0;
    zcal.resistor_ohm = INFINITY;
    check.expect(zcal.comp(false, false, replica, 1.2), "an open resistor reads 1 at every code");
    zcal.resistor_ohm = 0;
    check.expect(!zcal.comp(false, false, replica, 1.2), "a shorted resistor reads 0 at every code");

    // error-rate estimate against the closed form
    double closed = 0.5 * (0.5 * std::erfc(2 / std::sqrt(2.0)) + 0.5 * std::erfc(3 / std::sqrt(2.0)));
    check.near(std::pow(10, log10_error_estimate(10 * ps, 15 * ps, 5 * ps)), closed, 1e-7,
               "margins of 2 and 3 sigma");
    check.near(log10_error_estimate(15 * ps, 10 * ps, 5 * ps), log10_error_estimate(10 * ps, 15 * ps, 5 * ps), 1e-12,
               "early and late in either order");
    double doubled = 0.5 * (0.5 * std::erfc(4 / std::sqrt(2.0)) + 0.5 * std::erfc(6 / std::sqrt(2.0)));
    check.near(std::pow(10, log10_error_estimate(20 * ps, 30 * ps, 5 * ps)) / doubled, 1, 1e-6,
               "margins of 4 and 6 sigma");
    check.near(log10_gaussian_tail(25), std::log10(0.5 * std::erfc(25 / std::sqrt(2.0))), 1e-3,
               "tail series meets erfc at 25 sigma");
    check.near(std::pow(10, log10_error_estimate(-1 * ps, 15 * ps, 5 * ps)), 0.5, 1e-12, "a closed eye gives one half");
    check.throws([] { log10_error_estimate(10e-12, 10e-12, 0); }, "zero sigma fails");
    check.expect(format_log10(-545.3) == "5.01e-546", "estimate printed far below a double: " + format_log10(-545.3));

    // seeded numbers repeat
    Random first(7), second(7);
    double sum = 0, squares = 0;
    bool same = true;
    for (int i = 0; i < 20000; ++i) {
        double a = first.gaussian();
        same = same && a == second.gaussian();
        sum += a;
        squares += a * a;
    }
    check.expect(same, "one seed gives one sequence");
    check.near(std::sqrt(squares / 20000), 1, 0.03, "unit Gaussian sigma");
    check.near(sum / 20000, 0, 0.03, "zero Gaussian mean");
    return check.finish();
}
