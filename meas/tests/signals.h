// Test signals
#pragma once

#include <cstddef>
#include <string>

// PRBS7 (x^7 + x^6 + 1) from the all-ones state, as 0/1 characters
inline std::string prbs7(std::size_t count)
{
    std::string stream;
    unsigned state = 0x7f;
    for (std::size_t i = 0; i < count; ++i) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        stream += bit ? '1' : '0';
    }
    return stream;
}
