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
    std::size_t longest_run = 0;  // of the sent bits compared, see longest_inner_run
};

std::string sample_bits(const Waveform& wave, int clock, const std::vector<int>& bit_columns,
                        Direction edge, double delay, double threshold, double from);

std::string read_bits(std::istream& in, const std::string& name);
std::string load_bits(const std::string& path);

// Longest run of equal bits among count bits from first, counting only a run with a
// different bit on both sides inside that span, so that a run cut by either end is left out
std::size_t longest_inner_run(const std::string& bits, std::size_t first, std::size_t count);

Alignment align(const std::string& sent, const std::string& received, std::size_t min_bits,
                std::size_t max_shift);

}  // namespace meas
