// RC low-pass in closed form
#pragma once

#include <cmath>
#include <complex>

struct LowPass {
    double tau = 100e-12;

    std::complex<double> s21(double f) const
    {
        return 1.0 / std::complex<double>(1.0, 2 * M_PI * f * tau);
    }

    // response to a unit ramp of the given rise time starting at 0
    double ramp(double t, double rise) const
    {
        return t <= 0 ? 0 : (t - tau * (1 - std::exp(-t / tau))) / rise;
    }

    // response to a trapezoid with a 50% width and a 0-100% rise time, starting at start
    double trapezoid(double t, double width, double rise, double start) const
    {
        double s = t - start;
        return ramp(s, rise) - ramp(s - rise, rise) - ramp(s - width, rise) + ramp(s - width - rise, rise);
    }
};
