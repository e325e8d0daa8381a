// Waveform reader tests
#include <sstream>

#include "check.h"
#include "waveform.h"

using namespace meas;

namespace {

Waveform read(const std::string& text, Layout layout = Layout::detect)
{
    std::istringstream in(text);
    return read_wrdata(in, "text", layout);
}

}  // namespace

int main()
{
    Check check;

    // paired layout
    Waveform paired = read(" 0.000000e+00  1.0e+00  0.000000e+00  5.0e-01\n"
                           " 1.000000e-09  2.0e+00  1.000000e-09  7.0e-01\n"
                           " 2.000000e-09  4.0e+00  2.000000e-09  9.0e-01\n");
    check.expect(paired.vectors.size() == 2, "paired file gives two vectors");
    check.near(paired.column(2)[1], 0.7, 1e-12, "paired second vector");
    check.near(paired.at(1, 1.5e-9), 3.0, 1e-12, "interpolation between rows");

    // single time column
    Waveform single = read("0 1 5\n1e-9 2 6\n2e-9 3 7\n");
    check.expect(single.vectors.size() == 2, "singlescale file gives two vectors");
    check.near(single.column(2)[2], 7.0, 1e-12, "singlescale second vector");
    Waveform forced = read("0 1 0 5\n1e-9 2 1e-9 6\n", Layout::singlescale);
    check.expect(forced.vectors.size() == 3, "forced singlescale keeps every column");

    // crossings both ways
    Waveform ramp = read("0 0\n1 1\n2 0\n3 1\n");
    auto rising = crossings(ramp.time, ramp.column(1), 0.25, Direction::rise);
    auto falling = crossings(ramp.time, ramp.column(1), 0.25, Direction::fall);
    check.expect(rising.size() == 2 && falling.size() == 1, "two rising and one falling crossing");
    check.near(rising.empty() ? -1 : rising[0], 0.25, 1e-12, "rising crossing time");
    check.near(falling.empty() ? -1 : falling[0], 1.75, 1e-12, "falling crossing time");
    check.expect(crossings(ramp.time, ramp.column(1), 0.25, Direction::both, 1.0).size() == 2,
                 "crossings before the start time are dropped");

    // garbled input
    check.throws([] { read("0 1\n1e-9 x\n"); }, "a non-number is refused");
    check.throws([] { read("0 1 2\n1e-9 1\n"); }, "unequal column counts are refused");
    check.throws([] { read("0 1\n1e-9 2\n1e-9 3\n"); }, "repeated time is refused");
    check.throws([] { read("0 1\n2e-9 2\n1e-9 3\n"); }, "falling time is refused");
    check.throws([] { read("0 1\n"); }, "a single row is refused");
    check.throws([] { read(""); }, "an empty file is refused");
    check.throws([] { read("0 1 1 2\n1 2 2 3\n", Layout::paired); }, "paired layout with unequal times");
    check.throws([] { read("0 nan\n1 2\n"); }, "nan is refused");
    check.throws([] { load_wrdata("/nonexistent/wave.txt"); }, "a missing file is refused");
    check.throws([&] { paired.column(3); }, "a column past the last is refused");
    check.throws([&] { paired.column(0); }, "column 0 is refused");
    check.throws([&] { paired.at(1, 3e-9); }, "interpolation outside the waveform is refused");

    return check.finish();
}
