// Eye tests
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "signals.h"
#include "eye.h"

using namespace meas;

namespace {

const double ps = 1e-12;
const double ui = 500 * ps;
const double ramp = 50 * ps;

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// NRZ with linear edges starting at n UI + offset + jitter(n), each bit's level set by
// its own value and the one before it.
Trace nrz(const std::string& bits, double offset, double jitter, double high_after_high,
          double high_after_low, double low_after_low, double low_after_high)
{
    Trace trace;
    auto level = [&](std::size_t n) {
        bool now = bits[n] == '1';
        bool before = n > 0 && bits[n - 1] == '1';
        return now ? (before ? high_after_high : high_after_low) : (before ? low_after_high : low_after_low);
    };
    trace.time.push_back(0);
    trace.value.push_back(level(0));
    for (std::size_t n = 1; n < bits.size(); ++n) {
        double start = n * ui + offset + (n % 3 == 0 ? jitter : -jitter);
        trace.time.push_back(start);
        trace.value.push_back(level(n - 1));
        trace.time.push_back(start + ramp);
        trace.value.push_back(level(n));
    }
    trace.time.push_back(bits.size() * ui + ui);
    trace.value.push_back(level(bits.size() - 1));
    return trace;
}

EyeOptions window(double level)
{
    EyeOptions options;
    options.ui = ui;
    options.from = 2 * ui;
    options.to = 250 * ui;
    options.level = level;
    return options;
}

}  // namespace

int main()
{
    Check check;
    const std::string bits = prbs7(254);

    // clean levels with two-valued jitter
    Trace clean = nrz(bits, 0, 20 * ps, 1.0, 1.0, 0.2, 0.2);
    Eye eye = measure_eye(clean.time, clean.value, window(0.6));
    check.near(eye.height * 1e3, 800, 0.5, "height of a 0.2 to 1.0 V eye (mV)");
    check.near(eye.width, 1 - 40 * ps / ui, 1e-6, "width with crossings spread by 40 ps (UI)");
    check.near(eye.phase, 0.55, 0.011, "best instant midway between the edges (UI)");

    // shifted by half a UI
    Trace shifted = nrz(bits, 250 * ps, 20 * ps, 1.0, 1.0, 0.2, 0.2);
    eye = measure_eye(shifted.time, shifted.value, window(0.6));
    check.near(eye.phase, 0.05, 0.011, "the phase follows the time origin (UI)");
    check.near(eye.width, 1 - 40 * ps / ui, 1e-6, "and the width is unchanged (UI)");

    // crossings either side of the time origin
    Trace straddling = nrz(bits, -25 * ps, 20 * ps, 1.0, 1.0, 0.2, 0.2);
    eye = measure_eye(straddling.time, straddling.value, window(0.6));
    check.near(eye.width, 1 - 40 * ps / ui, 1e-6, "width when the crossings straddle phase 0 (UI)");
    check.near(eye.phase, 0.5, 0.011, "and its best instant (UI)");

    // intersymbol interference
    Trace isi = nrz(bits, 0, 0, 1.0, 0.9, 0.2, 0.3);
    eye = measure_eye(isi.time, isi.value, window(0.6));
    check.near(eye.height * 1e3, 600, 0.5, "height is the weaker high less the weaker low (mV)");
    check.expect(eye.width < 1.0 && eye.width > 0.95, "unequal swings spread the crossings a little");

    // level off centre
    eye = measure_eye(clean.time, clean.value, window(0.4));
    double expected = 1 - (40 * ps + 0.5 * ramp) / ui;
    check.near(eye.width, expected, 1e-6, "a low level splits rising and falling crossings (UI)");

    // folded dump
    std::ostringstream dump;
    EyeOptions short_window = window(0.6);
    short_window.to = 12 * ui;
    measure_eye(clean.time, clean.value, short_window, &dump);
    std::istringstream lines(dump.str());
    double phase, value;
    std::size_t rows = 0;
    bool inside = true;
    while (lines >> phase >> value) {
        ++rows;
        inside = inside && phase >= 0 && phase < 1 && value >= 0.2 - 1e-12 && value <= 1.0 + 1e-12;
    }
    check.expect(rows > 4000 && inside, "the dump holds folded phases and values");

    // input that cannot be judged
    Trace flat{{0, 1e-9, 2e-9}, {0.5, 0.5, 0.5}};
    check.throws([&] {
        EyeOptions options = window(0.6);
        options.from = 0;
        options.to = 2e-9;
        measure_eye(flat.time, flat.value, options);
    }, "a node that never crosses the level fails");
    check.throws([&] {
        EyeOptions options = window(0.6);
        options.to = 1e-6;
        measure_eye(clean.time, clean.value, options);
    }, "a window past the end of the waveform fails");
    check.throws([&] {
        EyeOptions options = window(0.6);
        options.to = options.from + 0.5 * ui;
        measure_eye(clean.time, clean.value, options);
    }, "a window shorter than a UI fails");

    return check.finish();
}
