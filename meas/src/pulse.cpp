// Pulse response from S21
#include "pulse.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace meas {

namespace {

const double pi = 3.14159265358979323846;

double sinc(double x)
{
    return x == 0 ? 1.0 : std::sin(pi * x) / (pi * x);
}

struct Peak {
    double value = 0;
    double time = 0;
};

// Take the largest magnitude and place it by a parabola through its neighbours.
Peak find_peak(const std::vector<double>& time, const std::vector<double>& value)
{
    std::size_t best = 0;
    for (std::size_t i = 1; i < value.size(); ++i)
        if (std::abs(value[i]) > std::abs(value[best]))
            best = i;
    Peak peak{value[best], time[best]};
    if (best == 0 || best + 1 == value.size())
        return peak;
    double t0 = time[best - 1], t1 = time[best], t2 = time[best + 1];
    double y0 = value[best - 1], y1 = value[best], y2 = value[best + 1];
    double denominator = (t0 - t1) * (t0 - t2) * (t1 - t2);
    double a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator;
    double b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator;
    if (a != 0) {
        double vertex = -b / (2 * a);
        if (vertex > t0 && vertex < t2)
            peak.time = vertex;
    }
    return peak;
}

}  // namespace

std::complex<double> Trapezoid::spectrum(double f) const
{
    // convolve a 50% width rectangle with a unit-area ramp window
    double phase = -2 * pi * f * centre();
    return amplitude * width * sinc(f * width) * sinc(f * ramp())
           * std::complex<double>(std::cos(phase), std::sin(phase));
}

FrequencyResponse response_from(const Waveform& ac)
{
    if (ac.vectors.size() != 2)
        throw std::runtime_error("the ac file must hold exactly freq, re(S21) and im(S21)");
    const auto& freq = ac.time;
    const auto& re = ac.vectors[0];
    const auto& im = ac.vectors[1];
    const std::size_t count = freq.size();
    if (freq.front() < 0)
        throw std::runtime_error("the ac grid starts below 0 Hz");

    // check the grid is uniform
    FrequencyResponse response;
    response.step = (freq.back() - freq.front()) / static_cast<double>(count - 1);
    const double step = response.step;
    for (std::size_t k = 0; k < count; ++k) {
        double expected = freq.front() + k * step;
        if (std::abs(freq[k] - expected) > 1e-3 * step + 1e-6 * freq[k])
            throw std::runtime_error("the ac grid is not uniform at " + format(freq[k]) + " Hz");
    }
    double first_bin = std::round(freq.front() / step);
    if (std::abs(freq.front() - first_bin * step) > 1e-3 * step)
        throw std::runtime_error("the ac grid does not start at a multiple of its step");

    // Fill the bins below the first point from a real DC value, because S21 of a real
    // network is real at 0 Hz.
    const std::size_t missing = static_cast<std::size_t>(first_bin);
    std::complex<double> lowest(re[0], im[0]);
    for (std::size_t k = 0; k < missing; ++k) {
        double fraction = static_cast<double>(k) / static_cast<double>(missing);
        response.s21.push_back((1 - fraction) * std::complex<double>(re[0], 0) + fraction * lowest);
    }
    for (std::size_t k = 0; k < count; ++k)
        response.s21.emplace_back(re[k], im[k]);
    return response;
}

std::vector<double> pulse_response(const FrequencyResponse& response, const Trapezoid& pulse,
                                   const std::vector<double>& time)
{
    const double step = response.step;
    const std::size_t bins = response.s21.size();

    // form the output spectrum, doubled above DC for the mirrored half
    std::vector<std::complex<double>> product(bins);
    for (std::size_t k = 0; k < bins; ++k)
        product[k] = (k == 0 ? 1.0 : 2.0) * step * pulse.spectrum(k * step) * response.s21[k];

    // sum the series at every time point, turning a phasor by one bin at a time
    std::vector<double> result;
    result.reserve(time.size());
    for (double t : time) {
        double turn = 2 * pi * std::fmod(step * t, 1.0);
        std::complex<double> rotation(std::cos(turn), std::sin(turn));
        std::complex<double> phasor(1, 0);
        double sum = 0;
        for (std::size_t k = 0; k < bins; ++k) {
            sum += (product[k] * phasor).real();
            phasor *= rotation;
        }
        result.push_back(sum);
    }
    return result;
}

PulseCheck check_pulse(const FrequencyResponse& response, const Trapezoid& pulse,
                       const std::vector<double>& time, const std::vector<double>& value,
                       double baseline)
{
    if (!(pulse.width > 0) || pulse.edge < 0)
        throw std::runtime_error("the pulse needs a positive width and a non-negative edge");
    if (pulse.ramp() > pulse.width)
        throw std::runtime_error("the pulse edge is too long for its width");
    if (time.front() < 0 || time.back() >= 1 / response.step)
        throw std::runtime_error("the tran record must lie within 0 and 1/step of the ac grid ("
                                 + format(1 / response.step) + " s)");

    // build both responses
    std::vector<double> simulated;
    for (double v : value)
        simulated.push_back(v - baseline);
    std::vector<double> synthesised = pulse_response(response, pulse, time);

    // find the peaks and their delays from the pulse centre
    Peak sim = find_peak(time, simulated);
    Peak fft = find_peak(time, synthesised);
    if (sim.value == 0)
        throw std::runtime_error("the simulated response is zero throughout");
    PulseCheck check;
    check.peak_sim = sim.value;
    check.peak_fft = fft.value;
    check.delay_sim = sim.time - pulse.centre();
    check.delay_fft = fft.time - pulse.centre();

    // scale the largest difference by the simulated peak
    double worst = 0;
    for (std::size_t i = 0; i < time.size(); ++i)
        worst = std::max(worst, std::abs(simulated[i] - synthesised[i]));
    check.error = worst / std::abs(sim.value);
    return check;
}

}  // namespace meas
