// Pulse check tests on an RC low-pass
#include <cmath>
#include <vector>

#include "check.h"
#include "pulse.h"
#include "rc.h"

using namespace meas;

namespace {

const double ps = 1e-12;

Waveform ac_table(const LowPass& filter, double first, double step, int count)
{
    Waveform ac;
    ac.vectors.assign(2, {});
    for (int k = 0; k < count; ++k) {
        double f = first + k * step;
        ac.time.push_back(f);
        ac.vectors[0].push_back(filter.s21(f).real());
        ac.vectors[1].push_back(filter.s21(f).imag());
    }
    return ac;
}

}  // namespace

int main()
{
    Check check;
    const LowPass filter;
    Trapezoid pulse;
    pulse.width = 500 * ps;
    pulse.edge = 40 * ps;
    pulse.start = 100 * ps;

    // closed-form transient on a 1 ps grid
    std::vector<double> time, value;
    for (int i = 0; i <= 4000; ++i) {
        time.push_back(i * ps);
        value.push_back(filter.trapezoid(i * ps, pulse.width, pulse.ramp(), pulse.start));
    }

    // The peak lies just after the falling ramp starts, where input and output meet.
    double rise = pulse.ramp();
    double peak = 1 - filter.tau / rise * std::exp(-(pulse.width - rise) / filter.tau)
                          * (1 - std::exp(-rise / filter.tau));
    double delay = pulse.start + pulse.width - pulse.centre();

    // grid from 0 Hz and from its first step
    FrequencyResponse from_zero = response_from(ac_table(filter, 0, 50e6, 2001));
    FrequencyResponse from_step = response_from(ac_table(filter, 50e6, 50e6, 2000));
    check.expect(from_step.s21.size() == 2001, "a grid from one step gains its DC bin");
    for (const FrequencyResponse* response : {&from_zero, &from_step}) {
        PulseCheck result = check_pulse(*response, pulse, time, value, 0);
        check.near(result.peak_sim, peak, 2e-4, "closed-form peak");
        check.near(result.peak_fft, peak, 2e-3, "peak from S21");
        check.near(result.delay_sim / ps, delay / ps, 2, "closed-form peak delay (ps)");
        check.near(result.delay_fft / ps, delay / ps, 2, "peak delay from S21 (ps)");
        check.near(result.error, 0, 5e-3, "largest difference over the peak");
    }

    // wrong transients
    std::vector<double> doubled, late, inverted, offset;
    for (std::size_t i = 0; i < time.size(); ++i) {
        doubled.push_back(2 * value[i]);
        late.push_back(filter.trapezoid(time[i], pulse.width, rise, pulse.start + 50 * ps));
        inverted.push_back(-value[i]);
        offset.push_back(value[i] + 0.6);
    }
    check.expect(check_pulse(from_zero, pulse, time, doubled, 0).error > 0.4, "a doubled transient is caught");
    PulseCheck shifted = check_pulse(from_zero, pulse, time, late, 0);
    check.expect(shifted.error > 0.2, "a transient 50 ps late is caught");
    check.near((shifted.delay_sim - shifted.delay_fft) / ps, 50, 2, "and its delay shows 50 ps (ps)");
    check.expect(check_pulse(from_zero, pulse, time, inverted, 0).error > 1.9, "an inverted transient is caught");
    check.near(check_pulse(from_zero, pulse, time, offset, 0.6).error, 0, 5e-3, "a baseline is taken off");

    // a different pulse
    Trapezoid narrow = pulse;
    narrow.width = 250 * ps;
    check.expect(check_pulse(from_zero, narrow, time, value, 0).error > 0.1, "a pulse of the wrong width is caught");

    // input that cannot be judged
    Waveform uneven = ac_table(filter, 0, 50e6, 100);
    uneven.time[50] += 10e6;
    check.throws([&] { response_from(uneven); }, "a non-uniform grid fails");
    Waveform offset_grid = ac_table(filter, 20e6, 50e6, 100);
    check.throws([&] { response_from(offset_grid); }, "a grid off the multiples of its step fails");
    FrequencyResponse coarse = response_from(ac_table(filter, 0, 1e9, 101));
    check.throws([&] { check_pulse(coarse, pulse, time, value, 0); },
                 "a transient longer than the grid's period fails");
    std::vector<double> zero(time.size(), 0.0);
    check.throws([&] { check_pulse(from_zero, pulse, time, zero, 0); }, "a zero transient fails");
    Trapezoid bad = pulse;
    bad.edge = 500 * ps;
    check.throws([&] { check_pulse(from_zero, bad, time, value, 0); }, "an edge longer than the width fails");

    return check.finish();
}
