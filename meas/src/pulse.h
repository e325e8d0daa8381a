// Pulse response from S21
#pragma once

#include <complex>
#include <vector>

#include "waveform.h"

namespace meas {

// Uniform grid from bin 0, with the bins below the file's lowest point filled in.
struct FrequencyResponse {
    double step = 0;
    std::vector<std::complex<double>> s21;
};

// Width is taken at 50% and edge is the 10-90% time of a linear ramp.
struct Trapezoid {
    double width = 0;
    double edge = 0;
    double start = 0;
    double amplitude = 1;

    double ramp() const { return edge / 0.8; }
    double centre() const { return start + ramp() / 2 + width / 2; }
    std::complex<double> spectrum(double f) const;
};

struct PulseCheck {
    double peak_sim = 0;
    double peak_fft = 0;
    double delay_sim = 0;
    double delay_fft = 0;
    double error = 0;
};

FrequencyResponse response_from(const Waveform& ac);

std::vector<double> pulse_response(const FrequencyResponse& response, const Trapezoid& pulse,
                                   const std::vector<double>& time);

PulseCheck check_pulse(const FrequencyResponse& response, const Trapezoid& pulse,
                       const std::vector<double>& time, const std::vector<double>& value,
                       double baseline);

}  // namespace meas
