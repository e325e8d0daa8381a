// Bit streams
#include "bits.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace meas {

std::string sample_bits(const Waveform& wave, int clock, const std::vector<int>& bit_columns,
                        Direction edge, double delay, double threshold, double from)
{
    if (bit_columns.empty())
        throw std::runtime_error("no bit columns given");
    for (int column : bit_columns)
        wave.column(column);

    // sample every column after each active edge
    std::string stream;
    for (double t : crossings(wave.time, wave.column(clock), threshold, edge, from)) {
        double when = t + delay;
        if (when < wave.time.front() || when > wave.time.back())
            continue;
        for (int column : bit_columns)
            stream += wave.at(column, when) >= threshold ? '1' : '0';
    }
    if (stream.empty())
        throw std::runtime_error("no active clock edge whose sampling instant lies inside the waveform");
    return stream;
}

std::string read_bits(std::istream& in, const std::string& name)
{
    std::string stream;
    std::size_t offset = 0;
    char c;
    while (in.get(c)) {
        if (c == '0' || c == '1')
            stream += c;
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw std::runtime_error(name + ": character '" + std::string(1, c) + "' at offset "
                                     + std::to_string(offset) + " is not 0 or 1");
        ++offset;
    }
    if (stream.empty())
        throw std::runtime_error(name + ": no bits");
    return stream;
}

std::string load_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    return read_bits(file, path);
}

std::size_t longest_inner_run(const std::string& bits, std::size_t first, std::size_t count)
{
    if (first > bits.size() || count > bits.size() - first)
        throw std::runtime_error("the run search passes the end of the bits");
    std::size_t longest = 0;
    std::size_t start = first;
    const std::size_t end = first + count;
    for (std::size_t i = first + 1; i <= end; ++i) {
        if (i < end && bits[i] == bits[start])
            continue;
        if (start > first && i < end)
            longest = std::max(longest, i - start);
        start = i;
    }
    return longest;
}

Alignment align(const std::string& sent, const std::string& received, std::size_t min_bits,
                std::size_t max_shift)
{
    if (min_bits == 0)
        throw std::runtime_error("min-bits must be at least 1");

    // A positive shift s compares received[i + s] with sent[i]: the received record
    // holds s bits from before the first bit sent. A negative shift compares
    // received[i] with sent[i - s]: the received record starts later in the stream.
    Alignment best;
    std::size_t best_errors = std::numeric_limits<std::size_t>::max();
    const long reach = static_cast<long>(max_shift);
    for (long magnitude = 0; magnitude <= reach; ++magnitude) {
        for (long shift : {magnitude, -magnitude}) {
            if (shift == 0 && magnitude > 0)
                continue;
            std::size_t lead_sent = shift < 0 ? static_cast<std::size_t>(-shift) : 0;
            std::size_t lead_received = shift > 0 ? static_cast<std::size_t>(shift) : 0;
            if (lead_sent >= sent.size() || lead_received >= received.size())
                continue;
            std::size_t overlap = std::min(sent.size() - lead_sent, received.size() - lead_received);
            if (overlap < min_bits)
                continue;
            std::size_t errors = 0;
            for (std::size_t i = 0; i < overlap; ++i)
                errors += sent[i + lead_sent] != received[i + lead_received];
            if (errors < best_errors) {
                best_errors = errors;
                best = {shift, overlap, errors, longest_inner_run(sent, lead_sent, overlap)};
            }
            if (magnitude == 0)
                break;
        }
    }
    if (best_errors == std::numeric_limits<std::size_t>::max())
        throw std::runtime_error("no shift up to " + std::to_string(max_shift) + " either way leaves "
                                 + std::to_string(min_bits) + " bits to compare (sent "
                                 + std::to_string(sent.size()) + ", received "
                                 + std::to_string(received.size()) + ")");
    return best;
}

}  // namespace meas
