// Analog link of one slice, word clock by word clock
#include "link.h"

#include <algorithm>
#include <cmath>
#include <optional>
#include <stdexcept>

namespace model {

Worst worst_margins(const std::vector<LaneStats>& lanes)
{
    Worst worst;
    for (std::size_t lane = 0; lane < lanes.size(); ++lane) {
        if (lanes[lane].crossings == 0)
            continue;
        if (lanes[lane].early < worst.early) {
            worst.early = lanes[lane].early;
            worst.early_lane = static_cast<int>(lane);
        }
        if (lanes[lane].late < worst.late) {
            worst.late = lanes[lane].late;
            worst.late_lane = static_cast<int>(lane);
        }
    }
    if (worst.early_lane < 0)
        throw std::runtime_error("no data crossing was measured");
    return worst;
}

namespace {

// Characterisation pulse of the delay table, 1.05 ns high in every 3.8 ns
constexpr double table_pulse_high = 1.05e-9;
constexpr double table_pulse_period = 3.8e-9;

// Start fractions of a repeated pattern, read in its last period once every earlier edge has settled
StartFractions start_fractions(const PadResponse& response, double ui, double high, double period)
{
    PadLine line(response);
    line.set_level(false);
    const int periods = static_cast<int>(std::ceil(response.length() / period)) + 2;
    for (int k = 0; k < periods; ++k) {
        line.launch(k * period, true);
        line.launch(k * period + high, false);
    }
    const double swing = line.high() - line.low();
    const double rise_at = (periods - 1) * period;
    const double fall_at = rise_at + high;
    auto first_crossing = [&](double from, bool rising) -> std::optional<double> {
        const double step = ui / 50;
        for (double t = from; t < from + period; t += step)
            if (auto x = line.crossing(t, t + step, response.mid(), rising))
                return x;
        return std::nullopt;
    };
    auto rise = first_crossing(rise_at, true);
    auto fall = first_crossing(fall_at, false);
    if (!rise || !fall)
        throw std::runtime_error("the pad response gives no crossing for the 1010 term's reference patterns");
    return {(line.voltage(*rise - ui / 2) - line.low()) / swing, (line.high() - line.voltage(*fall - ui / 2)) / swing};
}

}  // namespace

Link::Link(const Tables& tables, const Settings& settings, const Environment& environment)
    : environment(environment), tables_(tables), settings_(settings), response_(tables.edges)
{
    // pad start fractions of the delay table's pulse and of 1010
    pulse_start_ = start_fractions(response_, settings.ui, table_pulse_high, table_pulse_period);
    alternating_start_ = start_fractions(response_, settings.ui, settings.ui, 2 * settings.ui);

    Random random(settings.seed);

    // draw each lane's own skew, offset and word position
    for (int i = 0; i < lane_count; ++i) {
        lanes_.emplace_back(response_);
        Lane& lane = lanes_.back();
        lane.random = Random(random.next());
        lane.neighbour_random[0] = Random(random.next());
        lane.neighbour_random[1] = Random(random.next());
        lane.sent.assign(history_words, 0);
        lane.mission.assign(history_words, 0);
        lane.samples.assign(history_words * word_bits, 0);
        skew[i] = settings.package_skew * (2 * random.uniform() - 1);
        frontend_offset[i] = tables.sampler.frontend_sigma * random.gaussian();
        bit_offset[i] = 2 * static_cast<int>(random.next() % 8);
    }

    parked_.assign(history_words, 0);
    lanes_on_.assign(history_words, 1);
    rx_index_.assign(history_words, 0);

    // draw the off-chip resistor and the comparator offset
    zcal.resistor_ohm = settings.zq_ohm * (1 + settings.zq_tolerance * (2 * random.uniform() - 1));
    zcal.offset_v = random.bit() ? settings.zcal_offset : -settings.zcal_offset;
}

double Link::history_weight(bool rising, double fraction) const
{
    double from = rising ? pulse_start_.rise : pulse_start_.fall;
    double to = rising ? alternating_start_.rise : alternating_start_.fall;
    if (std::abs(to - from) < 1e-3)
        return 0;
    return std::clamp((fraction - from) / (to - from), 0.0, 1.0);
}

double Link::launch_offset(bool train) const
{
    const double ui = settings_.ui;
    if (!train)
        return -tables_.launch.mission;

    // The table may give the training launch against the 250 ps of the mission launch
    // (about -250 ps) or as the deviation from the clock edge; both land on the clock edge.
    double deviation = tables_.launch.train;
    if (std::abs(deviation) >= ui / 4)
        deviation = std::remainder(deviation + ui / 2, ui);
    return ui / 2 - deviation;
}

double Link::sampling_base() const
{
    return settings_.ui / 2 + 0.5 * (response_.rise_delay() + response_.fall_delay()) + clock_shift;
}

void Link::clear_stats()
{
    for (auto& lane : lanes_)
        lane.stats = LaneStats{};
}

void Link::step(const WordInputs& in)
{
    const double vdd = environment.vdd_at(word_);
    const double temp = environment.temp_at(word_);
    const auto delays = tables_.rx_delay.at(vdd, temp);
    const auto clock = tables_.clock_delay.at(vdd, temp);
    const auto impedance = tables_.zcal.at(in.pu_code, in.pd_code, vdd, temp);

    // Number the words that the forwarded clock carries
    // A parked word is never sampled, and the RX word clock misses its edge.
    parked_[word_ % history_words] = in.clock_parked;
    lanes_on_[word_ % history_words] = in.lanes_on;
    rx_index_[word_ % history_words] = rx_words_;
    rx_ticked_ = !in.clock_parked;
    if (rx_ticked_)
        ++rx_words_;

    for (int i = 0; i < lane_count; ++i) {
        if (in.code[i] < 0 || in.code[i] > 31)
            throw std::runtime_error("deskew code out of range");
        lanes_[i].line.set_swing(swing_factor(impedance.pu), swing_factor(impedance.pd));
        launch(i, in);
        resolve(i, in, delays, clock);
        sample(i, in, clock);
    }
    ++word_;
}

void Link::launch(int index, const WordInputs& in)
{
    Lane& lane = lanes_[index];
    const double ui = settings_.ui;
    const bool train = in.train || index == track_lane;
    const double offset = launch_offset(train) + skew[index];

    // apply injected errors
    std::uint16_t bits = in.tx[index];
    for (auto flip = flips_.begin(); flip != flips_.end();) {
        if (flip->first == index && flip->second / word_bits == word_) {
            bits ^= static_cast<std::uint16_t>(1u << (flip->second % word_bits));
            flip = flips_.erase(flip);
        } else {
            ++flip;
        }
    }
    lane.sent[word_ % history_words] = bits;
    lane.mission[word_ % history_words] = !train;

    // launch the victim's edges and the neighbours' own data
    for (int k = 0; k < word_bits; ++k) {
        const long n = word_ * word_bits + k;
        const bool bit = (bits >> k) & 1;
        if (bit != lane.last_bit) {
            double t = n * ui + offset + settings_.jitter_rms * lane.random.gaussian();
            lane.line.launch(t, bit);
            lane.pending.push_back({t, bit, !train, n});
            lane.last_bit = bit;
        }
        for (int side = 0; side < 2; ++side) {
            bool neighbour = lane.neighbour_random[side].bit();
            if (neighbour != lane.neighbour_level[side]) {
                double t = n * ui + settings_.jitter_rms * lane.neighbour_random[side].gaussian();
                lane.line.launch_neighbour(side, t, neighbour);
                lane.neighbour_level[side] = neighbour;
            }
        }
    }
}

void Link::resolve(int index, const WordInputs& in, const std::array<DelayPair, 32>& delays,
                   const DelayPair& clock)
{
    Lane& lane = lanes_[index];
    const double ui = settings_.ui;
    const double sampler_shift = tables_.sampler.offset / tables_.launch.edge_rate;
    while (!lane.pending.empty() && lane.pending.front().bit < word_ * word_bits) {
        Pending edge = lane.pending.front();
        lane.pending.pop_front();

        // find the pad crossing through the lane's own threshold
        double predicted = edge.time + (edge.rising ? response_.rise_delay() : response_.fall_delay());
        lane.line.fold(predicted - ui);
        double threshold = response_.mid() + frontend_offset[index] + settings_.noise_rms * lane.random.gaussian();
        auto pad = lane.line.crossing(predicted - ui / 2, predicted + ui / 2, threshold, edge.rising);
        if (!pad) {
            if (measuring_)
                ++lane.stats.missing_edges;
            continue;
        }

        // delay to the sampler input at the lane's code
        // The table's delay follows a long settled run. An edge that starts nearer mid-rail, as under
        // 1010, passes the front end sooner, so part of the 1010 term is added by the pad's start level.
        const auto& delay = delays[in.code[index]];
        double x = *pad + (edge.rising ? delay.rise + sampler_shift : delay.fall - sampler_shift) + extra_delay[index];
        const double low = lane.line.low(), high = lane.line.high();
        const double start = lane.line.voltage(*pad - ui / 2);
        const double fraction = edge.rising ? (start - low) / (high - low) : (high - start) / (high - low);
        x += history_weight(edge.rising, fraction) * (edge.rising ? tables_.rx_history.rise : tables_.rx_history.fall);

        // Place the crossing on the clock's axis at the sampler's own decision point
        // The sampler still takes the new level when the edge reaches its input up to the flip
        // delay after the clock crossing, so the edge counts as that much earlier.
        x -= edge.rising ? tables_.sampler.flip_rise : tables_.sampler.flip_fall;
        lane.crossings.push_back({x, edge.rising});
        if (measuring_ && edge.mission && index != track_lane && front_end_on(index, x)) {
            ++lane.stats.crossings;
            margins(lane, x, edge.bit, clock);
        }
    }
}

void Link::margins(Lane& lane, double x, long bit, const DelayPair& clock)
{
    // The crossing ends the eye of the bit before and opens the eye of its own bit, so it
    // must come after the first one's sampling instant and before the second one's. A
    // crossing on the wrong side of either gives a negative margin.
    const double ui = settings_.ui;
    const double base = sampling_base();
    auto instant = [&](long m) { return m * ui + base + ((m & 1) ? clock.fall : clock.rise); };
    lane.stats.late = std::min(lane.stats.late, x - instant(bit - 1));
    lane.stats.early = std::min(lane.stats.early, instant(bit) - x);
}

bool Link::front_end_on(int lane, double time) const
{
    if (lane == valid_lane)
        return true;
    long word = static_cast<long>(std::floor(time / (word_bits * settings_.ui)));
    word = std::clamp(word, std::max(0L, word_ - history_words + 1), word_);
    return lanes_on_[word % history_words];
}

void Link::sample(int index, const WordInputs&, const DelayPair& clock)
{
    const long word = word_ - 2;
    if (word < 0)
        return;
    Lane& lane = lanes_[index];
    const double ui = settings_.ui;
    const double half_aperture = tables_.sampler.aperture / 2;
    const double base = sampling_base();
    const bool parked = parked_[word % history_words];
    const long rx_base = rx_index_[word % history_words] * word_bits;
    for (int k = 0; k < word_bits; ++k) {
        const long m = word * word_bits + k;
        const double s = m * ui + base + ((m & 1) ? clock.fall : clock.rise);

        // Follow the front end's output, and decide at the clock edge unless the clock is parked
        // The output is constant while the lane is off, and is the pad's level again once it is on.
        while (!lane.crossings.empty() && lane.crossings.front().time <= s) {
            lane.level = lane.crossings.front().level;
            lane.last_crossing = lane.crossings.front().time;
            lane.crossings.pop_front();
        }
        if (parked)
            continue;
        const bool on = front_end_on(index, s);
        bool inside = s - lane.last_crossing <= half_aperture ||
                      (!lane.crossings.empty() && lane.crossings.front().time - s <= half_aperture);
        bool decision = lane.level;
        switch (fault[index]) {
        case Fault::stuck_low: decision = false; break;
        case Fault::stuck_high: decision = true; break;
        case Fault::random: decision = lane.random.bit(); break;
        case Fault::none: break;
        }
        if (!on)
            decision = false;
        lane.samples[(rx_base + k) % (history_words * word_bits)] = decision;

        // compare with the bit launched, mission words only, while the front end is on
        if (measuring_ && on && index != track_lane && lane.mission[word % history_words]) {
            bool sent = (lane.sent[word % history_words] >> k) & 1;
            ++lane.stats.bits;
            lane.stats.errors += decision != sent || inside;
            lane.stats.aperture_hits += inside;
        }
    }
}

std::uint16_t Link::rx_word(int lane, int slip) const
{
    const long base = (rx_words_ - 4) * word_bits + bit_offset[lane] - slip;
    std::uint16_t word = 0;
    for (int k = 0; k < word_bits; ++k) {
        long m = base + k;
        if (m >= 0 && lanes_[lane].samples[m % (history_words * word_bits)])
            word |= static_cast<std::uint16_t>(1u << k);
    }
    return word;
}

bool Link::zcal_comp(bool pulldown, bool swap, int pu_code, int pd_code) const
{
    const double vdd = environment.vdd_at(word_);
    auto replica = tables_.zcal.at(pu_code, pd_code, vdd, environment.temp_at(word_));
    return zcal.comp(pulldown, swap, replica, vdd);
}

}  // namespace model
