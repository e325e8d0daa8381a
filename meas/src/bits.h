// Bit streams
#pragma once

#include <istream>
#include <string>
#include <vector>

#include "waveform.h"

namespace meas {

struct Alignment {
    long shift = 0;
    std::size_t bits = 0;
    std::size_t errors = 0;
};

std::string sample_bits(const Waveform& wave, int clock, const std::vector<int>& bit_columns,
                        Direction edge, double delay, double threshold, double from);

std::string read_bits(std::istream& in, const std::string& name);
std::string load_bits(const std::string& path);

Alignment align(const std::string& sent, const std::string& received, std::size_t min_bits,
                std::size_t max_shift);

}  // namespace meas
