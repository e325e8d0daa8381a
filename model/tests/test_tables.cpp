// Table loader tests
#include <string>

#include "check.h"
#include "tables.h"

using namespace model;

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_tables CASES\n");
        return 2;
    }
    const std::string cases = argv[1];
    const std::string bad = cases + "/bad";
    Check check;

    // load the whole set
    std::printf("loading %s\n", cases.c_str());
    Tables tables = load_tables(cases);
    check.near(tables.edges.step, 0.5e-12, 1e-18, "edges resampled at 0.5 ps");
    check.expect(tables.edges.generator.find("make_tables") != std::string::npos, "generator read from the first line");
    check.near(tables.launch.mission, 10e-12, 1e-18, "mission launch error");
    check.near(tables.sampler.aperture, 4e-12, 1e-18, "sampler aperture");
    check.near(tables.sampler.flip_rise, 30e-12, 1e-18, "decision flip of a rising data edge");
    check.near(tables.sampler.flip_fall, 10e-12, 1e-18, "decision flip of a falling data edge");
    check.near(tables.rx_history.rise, -25e-12, 1e-18, "1010 term of a rising edge");
    check.near(tables.rx_history.fall, -3e-12, 1e-18, "1010 term of a falling edge");
    check.near(tables.edges.cross_rise[300], 0.010, 1e-9, "x_rise read from the fourth column");
    check.near(tables.edges.cross_fall[300], -0.010, 1e-9, "x_fall read from the fifth column");

    // interpolate on and between grid points
    check.near(tables.rx_delay.at(1.2, 25)[16].rise, 528e-12, 1e-16, "data rise delay at a grid point");
    check.near(tables.rx_delay.at(1.2, 25)[16].fall, 538e-12, 1e-16, "data fall delay at a grid point");
    check.near(tables.rx_delay.at(1.2, 75)[0].rise, 420e-12, 1e-16, "halfway to 125 C takes half the 20 ps kink");
    check.near(tables.rx_delay.at(1.17, 25)[0].rise, 415e-12, 1e-16, "halfway to 1.14 V");
    check.near(tables.rx_delay.at(1.23, -7.5)[31].rise, (400 + 248 - 15 - 6.5) * 1e-12, 1e-16,
               "inside a cell on both axes");
    check.near(tables.clock_delay.at(1.14, 75).rise, 580e-12, 1e-16, "CKP leg between temperatures");
    check.near(tables.clock_delay.at(1.14, 75).fall, 584e-12, 1e-16, "CKN leg kept apart");
    check.near(tables.zcal.at(16, 14, 1.2, 25).replica_pu, 300, 1e-3, "replica pull-up at its 300 ohm code");
    check.near(tables.zcal.at(16, 14, 1.2, 25).replica_pd, 300, 1e-3, "replica pull-down at its 300 ohm code");
    check.near(tables.zcal.at(16, 14, 1.2, 25).pu, 30, 1e-4, "driver pull-up a tenth of the replica");
    check.throws([&] { tables.rx_delay.at(1.3, 25); }, "a supply outside the grid fails");
    check.throws([&] { tables.rx_delay.at(1.2, 150); }, "a temperature outside the grid fails");
    check.throws([&] { tables.zcal.at(32, 0, 1.2, 25); }, "a code outside 0 to 31 fails");

    // answer a one-point table at its point alone
    ClockDelay point;
    point.grid = Grid({1.14}, {125});
    point.points = {{580e-12, 584e-12}};
    check.near(point.at(1.14, 125).rise, 580e-12, 1e-18, "one-point table at its point");
    check.throws([&] { point.at(1.2, 125); }, "one-point table at another supply fails");
    check.throws([&] { point.at(1.14, 124.9); }, "one-point table at another temperature fails");

    // refuse missing and garbled tables
    check.throws([&] { load_tables(bad); }, "a folder without the tables fails");
    check.throws([&] { load_launch(bad + "/none.txt"); }, "a missing file fails");
    check.throws([&] { load_launch(bad + "/launch_missing.txt"); }, "a missing key fails");
    check.throws([&] { load_launch(bad + "/launch_garbled.txt"); }, "a garbled number fails");
    check.throws([&] { load_sampler(bad + "/sampler_no_header.txt"); }, "a table without its generator line fails");
    check.throws([&] { load_sampler(bad + "/sampler_no_flip.txt"); }, "a sampler without its fall flip fails");
    check.throws([&] { load_sampler(bad + "/sampler_flip_garbled.txt"); }, "a garbled flip fails");
    check.throws([&] { load_sampler(bad + "/sampler_flip_far.txt"); }, "a flip of 300 ps fails");
    check.throws([&] { load_rx_history(bad + "/rx_history_missing.txt"); }, "a 1010 table without its fall term fails");
    check.throws([&] { load_rx_history(bad + "/rx_history_far.txt"); }, "a 1010 term of 300 ps fails");
    check.throws([&] { load_clock_delay(bad + "/clock_incomplete.txt"); }, "an incomplete grid fails");
    check.throws([&] { load_clock_delay(bad + "/clock_columns.txt"); }, "a short row fails");
    check.throws([&] { load_clock_delay(bad + "/clock_twice.txt"); }, "a point given twice fails");
    check.throws([&] { load_edges(bad + "/edges_short.txt"); }, "edges shorter than 4 ns fail");
    check.throws([&] { load_edges(bad + "/edges_coarse.txt"); }, "edges coarser than 1 ps fail");
    check.throws([&] { load_rx_delay(cases + "/zcal.txt"); }, "a table of the wrong kind fails");
    return check.finish();
}
