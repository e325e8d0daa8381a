// Waveform tables and crossings
#pragma once

#include <istream>
#include <limits>
#include <string>
#include <vector>

namespace meas {

// ngspice wrdata writes "t a t b ..." unless wr_singlescale gives "t a b ..."
enum class Layout { detect, paired, singlescale };

enum class Direction { rise, fall, both };

struct Waveform {
    std::vector<double> time;
    std::vector<std::vector<double>> vectors;

    // Vectors are numbered from 1 in the order wrdata was given them.
    const std::vector<double>& column(int number) const;
    double at(int number, double t) const;
};

Waveform read_wrdata(std::istream& in, const std::string& name,
                     Layout layout = Layout::detect, std::size_t min_rows = 2);
Waveform load_wrdata(const std::string& path, Layout layout = Layout::detect,
                     std::size_t min_rows = 2);

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Direction direction,
                              double from = -std::numeric_limits<double>::infinity(),
                              double to = std::numeric_limits<double>::infinity());

std::string format(double value);
double parse_number(const std::string& text, const std::string& what);
Direction parse_direction(const std::string& text);

}  // namespace meas
