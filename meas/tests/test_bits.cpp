// Sampling and compare tests
#include <cmath>
#include <sstream>

#include "bits.h"
#include "check.h"

using namespace meas;

namespace {

const double ns = 1e-9;
const double edge_time = 40e-12;

std::string prbs7(std::size_t count, unsigned seed = 0x7f)
{
    std::string stream;
    unsigned state = seed;
    for (std::size_t i = 0; i < count; ++i) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        stream += bit ? '1' : '0';
    }
    return stream;
}

// Level of a 0/1.2 V signal whose value changes at the given times with linear edges.
double level(const std::string& bits, double first_change, double period, double t)
{
    double position = (t - first_change) / period;
    long index = static_cast<long>(std::floor(position));
    auto bit_value = [&](long i) {
        if (i < 0)
            return 0.0;
        return bits[std::min<std::size_t>(i, bits.size() - 1)] == '1' ? 1.2 : 0.0;
    };
    double into = t - (first_change + index * period);
    double now = bit_value(index), before = bit_value(index - 1);
    if (into < edge_time)
        return before + (now - before) * into / edge_time;
    return now;
}

// Clock rising at 0.5 ns + k ns, two data columns changing at 0.25 ns + k ns.
Waveform make_wave(const std::string& even, const std::string& odd, double stop)
{
    Waveform wave;
    wave.vectors.assign(3, {});
    for (double t = 0; t <= stop + 1e-15; t += 10e-12) {
        double clock_phase = std::fmod(t + 0.5 * ns, 1 * ns);
        double clock = clock_phase < edge_time ? 1.2 * clock_phase / edge_time
                       : clock_phase < 0.5 * ns ? 1.2
                       : clock_phase < 0.5 * ns + edge_time ? 1.2 * (1 - (clock_phase - 0.5 * ns) / edge_time)
                                                            : 0.0;
        wave.time.push_back(t);
        wave.vectors[0].push_back(clock);
        wave.vectors[1].push_back(level(even, 0.25 * ns, 1 * ns, t));
        wave.vectors[2].push_back(level(odd, 0.25 * ns, 1 * ns, t));
    }
    return wave;
}

std::string interleave(const std::string& even, const std::string& odd, std::size_t first,
                       std::size_t count)
{
    std::string stream;
    for (std::size_t i = first; i < first + count; ++i) {
        stream += even[i];
        stream += odd[i];
    }
    return stream;
}

std::string flip(std::string stream, std::size_t index)
{
    stream[index] = stream[index] == '1' ? '0' : '1';
    return stream;
}

}  // namespace

int main()
{
    Check check;

    // sampling on both edges
    std::string even = prbs7(40, 0x5a);
    std::string odd = prbs7(40, 0x13);
    Waveform wave = make_wave(even, odd, 30 * ns);
    std::string rising = sample_bits(wave, 1, {2, 3}, Direction::rise, 0, 0.6, 0);
    check.expect(rising == interleave(even, odd, 0, 30), "rising edges take bit k at 0.5 ns + k ns");
    std::string falling = sample_bits(wave, 1, {2, 3}, Direction::fall, 0, 0.6, 0);
    check.expect(falling == "00" + interleave(even, odd, 0, 29), "falling edges take the bit before");
    std::printf("      rising  %s\n      falling %s\n", rising.substr(0, 24).c_str(),
                falling.substr(0, 24).c_str());
    std::string swapped = sample_bits(wave, 1, {3, 2}, Direction::rise, 0, 0.6, 0);
    check.expect(swapped == interleave(odd, even, 0, 30), "column order sets the order within a word");
    std::string delayed = sample_bits(wave, 1, {2, 3}, Direction::rise, 0.8 * ns, 0.6, 0);
    check.expect(delayed == interleave(even, odd, 1, 29), "a delay past the next change takes the next bit");
    std::string late = sample_bits(wave, 1, {2}, Direction::rise, 0, 0.6, 10 * ns);
    check.expect(late == even.substr(10, 20), "edges before the start time are skipped");
    check.throws([&] { sample_bits(wave, 1, {2}, Direction::rise, 0, 2.0, 0); },
                 "a clock that never reaches the threshold fails");
    check.throws([&] { sample_bits(wave, 1, {4}, Direction::rise, 0, 0.6, 0); },
                 "a missing bit column fails");

    // alignment at a small and a large shift
    std::string sent = prbs7(400);
    std::string received = "0110" + sent.substr(0, 251);
    Alignment best = align(sent, received, 127, 256);
    check.expect(best.shift == 4 && best.bits == 251 && best.errors == 0, "clean stream at shift 4");
    best = align(sent, flip(flip(flip(received, 10), 100), 200), 127, 256);
    check.expect(best.shift == 4 && best.errors == 3, "three flipped bits count as three errors");
    std::string far = prbs7(200, 0x21) + sent.substr(0, 150);
    best = align(sent, far, 127, 256);
    check.expect(best.shift == 200 && best.bits == 150 && best.errors == 0, "clean stream at shift 200");
    best = align(sent, far, 127, 150);
    check.expect(best.errors > 30, "a shift past max-shift is not found");

    // polarity is never searched
    std::string inverted = received;
    for (char& c : inverted)
        c = c == '1' ? '0' : '1';
    best = align(sent, inverted, 127, 256);
    std::printf("      inverted: shift %ld, errors %zu of %zu\n", best.shift, best.errors, best.bits);
    check.expect(best.errors > 50, "an inverted stream shows errors");

    // ties go to the smallest shift
    std::string square;
    for (int i = 0; i < 100; ++i)
        square += "01";
    check.expect(align(square, square, 127, 256).shift == 0, "a period-2 stream aligns at shift 0");
    check.expect(align(square, "1" + square, 127, 256).shift == 1, "and at shift 1 with one bit ahead");

    // short and garbled input
    check.throws([&] { align(sent, sent.substr(0, 100), 127, 256); }, "an overlap below min-bits fails");

    // a received record that starts later in the stream aligns at a negative shift
    std::string later = sent.substr(72, 160);
    best = align(sent, later, 127, 256);
    check.expect(best.shift == -72 && best.bits == 160 && best.errors == 0, "record starting 72 bits in: shift -72");
    best = align(sent, flip(later, 5), 127, 256);
    check.expect(best.shift == -72 && best.errors == 1, "and one flipped bit there is one error");
    best = align(sent, sent.substr(3, 200), 127, 256);
    check.expect(best.shift == -3 && best.bits == 200, "a small negative shift is not taken for a positive one");
    // longest run inside the compare, a run cut by either end left out
    check.expect(longest_inner_run("0001000000000100", 0, 16) == 9, "a run of 9 zeros inside the span");
    check.expect(longest_inner_run("0000000000010110", 0, 16) == 2, "a run cut by the start is left out");
    check.expect(longest_inner_run("0110100000000000", 0, 16) == 2, "a run cut by the end is left out");
    check.expect(longest_inner_run("1111111111011101", 3, 12) == 3, "the span sets the ends, not the string");
    check.expect(longest_inner_run("0101", 1, 3) == 1, "single bits are runs of 1");
    check.expect(longest_inner_run("0000", 0, 4) == 0, "a span of one run has no inner run");
    check.throws([] { longest_inner_run("0101", 2, 3); }, "a span past the end fails");
    std::string prbs15;
    for (unsigned state = 0x6c6c, i = 0; i < 200; ++i) {
        unsigned bit = ((state >> 14) ^ (state >> 13)) & 1;
        state = ((state << 1) | bit) & 0x7fff;
        prbs15 += bit ? '1' : '0';
    }
    best = align(prbs15, prbs15.substr(20, 160), 127, 256);
    check.expect(best.shift == -20 && best.longest_run == 15, "compare finds PRBS15's run of 15 ones inside the record");
    best = align(prbs15, prbs15.substr(70, 130), 127, 256);
    check.expect(best.shift == -70 && best.longest_run == 14, "and the run of 14 zeros once the ones are cut");
    best = align(sent, received, 127, 256);
    check.expect(best.longest_run == 7, "PRBS7's longest run is 7");

    check.throws([] {
        std::istringstream in("0101 0120");
        read_bits(in, "text");
    }, "a character other than 0 or 1 fails");
    check.throws([] {
        std::istringstream in(" \n\t");
        read_bits(in, "text");
    }, "a file without bits fails");
    std::istringstream spaced("01 10\n11\n");
    check.expect(read_bits(spaced, "text") == "011011", "whitespace is ignored");
    check.throws([] { load_bits("/nonexistent/bits.txt"); }, "a missing file fails");

    return check.finish();
}
