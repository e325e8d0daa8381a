// Slice logic in its analog link
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <vector>

#include "link.h"

class Vslice_logic;
class VerilatedContext;

namespace model {

// Register addresses of the slice logic
namespace reg {
constexpr int control = 0x00;
constexpr int status = 0x01;
constexpr int lane_low = 0x02;
constexpr int lane_high = 0x03;
constexpr int zcal_codes = 0x04;
constexpr int zcal_force = 0x05;
constexpr int track = 0x06;
constexpr int limit_low = 0x07;
constexpr int pass_low = 0x08;
constexpr int valid_lane = 0x09;
constexpr int idle = 0x0a;
constexpr int prbs_lane = 0x0b;  // also the lane the trainer or checker is on
constexpr int code_base = 0x20;
constexpr int force_base = 0x40;
constexpr int prbs_errors = 0x60;
constexpr int slip_base = 0x80;
}  // namespace reg

// PRBS15 user words, bit 0 first
class UserData {
public:
    explicit UserData(std::uint16_t seed) : state_(seed ? seed & 0x7fff : 1) { word_ = make(); }
    std::uint16_t word() const { return word_; }
    void next() { word_ = make(); }

private:
    std::uint16_t make();
    std::uint16_t word_ = 0;

    std::uint16_t state_;
};

// User words through the link, taken while tx_ready is high and given out with rx_valid
struct UserTraffic {
    long taken = 0;
    long received = 0;
    long wrong = 0;             // received words unlike the word taken in that place
    long last_received = -1;    // word clock of the last word received
    bool last_right = false;
};

class Slice {
public:
    Slice(const Tables& tables, const Settings& settings, const Environment& environment);
    ~Slice();

    Link link;
    int sideband_latency = 3;  // word clocks each way
    bool tx_valid = true;      // the user's Valid; a word waits while tx_ready is low
    bool park_pin = true;      // false leaves the forwarded clock running through idle

    // Watching the trainer turns every other idle bus read from the status register to
    // 0x0b, so status() is refreshed only every second word clock while it is set.
    bool watch_trainer = false;
    std::function<void(const Slice&)> on_step;  // called at the end of every word clock

    void reset();
    void step();  // one word clock

    // Register bus: a write takes one word clock, a read two
    void write_register(int address, int data);
    int read_register(int address);

    long word_clock() const { return link.word_clock(); }
    int code(int lane) const;
    int slip(int lane) const;
    int pu_code() const;
    int pd_code() const;
    std::vector<int> codes() const;  // every deskew code, then pull-up and pull-down
    bool trained() const;
    bool zcal_fail() const;
    bool track_locked() const;
    bool track_saturated() const;
    bool tx_train() const;
    std::uint32_t lane_timeout() const;
    std::uint16_t tx_lane_word(int lane) const;
    bool tx_ready() const;
    bool tx_clock_park() const;
    bool rx_lanes_on() const;
    bool rx_ticked() const { return link.rx_ticked(); }
    const UserTraffic& traffic() const { return traffic_; }

    // Status register as read on the last word clock (the bus idles on it)
    int status() const { return status_; }
    int state_code() const { return (status_ >> 12) & 0xf; }

    // Lane that the eye trainer or the PRBS checker is on, as last read from 0x0b
    int trainer_lane() const { return (lane_register_ >> 8) & 0x1f; }

private:
    void tick(bool rx_clock);
    void receive();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vslice_logic> top_;
    std::deque<bool> request_line_, ack_line_;
    std::vector<UserData> user_;
    std::deque<std::array<std::uint16_t, 16>> in_flight_;
    UserTraffic traffic_;
    int address_ = reg::status;
    int wdata_ = 0;
    bool write_ = false;
    bool requested_ = false;
    bool watch_turn_ = false;
    int status_ = 0;
    int lane_register_ = 0;
};

}  // namespace model
