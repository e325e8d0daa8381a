// Slice logic in its analog link
#include "slice.h"

#include <stdexcept>

#include "Vslice_logic.h"
#include "verilated.h"

namespace model {

namespace {

template <class Wide>
unsigned field(const Wide& wide, int lsb, int width)
{
    std::uint64_t pair = wide[lsb / 32];
    if (lsb / 32 + 1 < static_cast<int>(Wide::Words))
        pair |= static_cast<std::uint64_t>(wide[lsb / 32 + 1]) << 32;
    return static_cast<unsigned>((pair >> (lsb % 32)) & ((1u << width) - 1));
}

template <class Wide>
void set_field(Wide& wide, int lsb, int width, unsigned value)
{
    for (int i = 0; i < width; ++i) {
        int bit = lsb + i;
        auto mask = 1u << (bit % 32);
        if ((value >> i) & 1)
            wide[bit / 32] |= mask;
        else
            wide[bit / 32] &= ~mask;
    }
}

}  // namespace

std::uint16_t UserData::make()
{
    std::uint16_t word = 0;
    for (int i = 0; i < 16; ++i) {
        unsigned bit = ((state_ >> 14) ^ (state_ >> 13)) & 1;
        state_ = static_cast<std::uint16_t>(((state_ << 1) | bit) & 0x7fff);
        word |= static_cast<std::uint16_t>(bit << i);
    }
    return word;
}

Slice::Slice(const Tables& tables, const Settings& settings, const Environment& environment)
    : link(tables, settings, environment), context_(std::make_unique<VerilatedContext>())
{
    top_ = std::make_unique<Vslice_logic>(context_.get(), "slice_logic");
    for (int lane = 0; lane < 16; ++lane)
        user_.emplace_back(static_cast<std::uint16_t>(settings.seed * 31 + lane * 977 + 5));
}

Slice::~Slice()
{
    top_->final();
}

// Tick the TX word clock, and the RX word clock unless the forwarded clock is parked
void Slice::tick(bool rx_clock)
{
    top_->tx_clk = 1;
    top_->clk = rx_clock;
    top_->eval();
    top_->tx_clk = 0;
    top_->clk = 0;
    top_->eval();
}

// Check a word given out with rx_valid against the word taken in its place
void Slice::receive()
{
    if (!top_->rx_valid)
        return;
    bool right = !in_flight_.empty();
    for (int lane = 0; right && lane < 16; ++lane)
        right = field(top_->rx_data, lane * 16, 16) == in_flight_.front()[lane];
    if (!in_flight_.empty())
        in_flight_.pop_front();
    ++traffic_.received;
    traffic_.wrong += !right;
    traffic_.last_received = link.word_clock() - 1;
    traffic_.last_right = right;
}

void Slice::reset()
{
    top_->clk = 0;
    top_->tx_clk = 0;
    top_->rst = 1;
    top_->reg_addr = reg::status;
    top_->eval();
    for (int i = 0; i < 4; ++i)
        tick(true);
    top_->rst = 0;
    top_->eval();
    request_line_.assign(sideband_latency, false);
    ack_line_.assign(sideband_latency, false);
    in_flight_.clear();
    traffic_ = UserTraffic{};
}

void Slice::step()
{
    // present the user's word, held until it is taken
    // The TX gearbox takes the lane words at this word clock's edge, so they are
    // launched from this word clock's inputs.
    for (int lane = 0; lane < 16; ++lane)
        set_field(top_->tx_word, lane * 16, 16, user_[lane].word());
    top_->tx_valid = tx_valid;
    top_->eval();

    // drive the link from the logic's outputs
    WordInputs in;
    for (int lane = 0; lane < lane_count; ++lane) {
        in.tx[lane] = tx_lane_word(lane);
        in.code[lane] = code(lane);
    }
    in.train = top_->tx_train;
    in.lanes_on = top_->rx_lanes_on;
    in.clock_parked = park_pin && top_->tx_clock_park;
    in.pu_code = top_->pu_code;
    in.pd_code = top_->pd_code;
    link.step(in);

    // received words, only when the RX word clock ticks, and the comparator
    const bool rx_clock = link.rx_ticked();
    if (rx_clock)
        for (int lane = 0; lane < lane_count; ++lane)
            set_field(top_->rx_word, lane * 16, 16, link.rx_word(lane, slip(lane)));
    // The comparator reads low while the replica is off
    top_->zcal_comp = top_->zcal_enable && link.zcal_comp(top_->zcal_pulldown, top_->zcal_swap, top_->pu_code, top_->pd_code);

    // sideband in loopback
    request_line_.push_back(top_->sb_req);
    top_->tx_mission_req = request_line_.front();
    request_line_.pop_front();
    ack_line_.push_back(top_->tx_mission_ack);
    top_->sb_ack = ack_line_.front();
    ack_line_.pop_front();

    // register bus, idling on the status register or, every other word clock, on the trainer's lane
    watch_turn_ = !watch_turn_;
    if (watch_trainer && watch_turn_ && !requested_)
        address_ = reg::prbs_lane;
    top_->reg_addr = address_;
    top_->reg_wdata = wdata_;
    top_->reg_write = write_;
    top_->eval();
    if (rx_clock)
        receive();
    const bool taken = tx_valid && top_->tx_ready;
    tick(rx_clock);
    if (taken) {
        std::array<std::uint16_t, 16> word{};
        for (int lane = 0; lane < 16; ++lane) {
            word[lane] = user_[lane].word();
            user_[lane].next();
        }
        in_flight_.push_back(word);
        ++traffic_.taken;
    }
    if (rx_clock && address_ == reg::status)
        status_ = top_->reg_rdata;
    if (rx_clock && address_ == reg::prbs_lane)
        lane_register_ = top_->reg_rdata;
    write_ = false;
    requested_ = false;
    address_ = reg::status;
    if (on_step)
        on_step(*this);
}

void Slice::write_register(int address, int data)
{
    address_ = address;
    wdata_ = data;
    write_ = true;
    requested_ = true;
    step();
}

int Slice::read_register(int address)
{
    address_ = address;
    requested_ = true;
    step();
    return top_->reg_rdata;
}

int Slice::code(int lane) const { return field(top_->deskew_code, lane * 5, 5); }
int Slice::slip(int lane) const { return field(top_->rx_slip, lane * 4, 4); }
int Slice::pu_code() const { return top_->pu_code; }
int Slice::pd_code() const { return top_->pd_code; }

std::vector<int> Slice::codes() const
{
    std::vector<int> all;
    for (int lane = 0; lane < lane_count; ++lane)
        all.push_back(code(lane));
    all.push_back(pu_code());
    all.push_back(pd_code());
    return all;
}
bool Slice::trained() const { return top_->trained; }
bool Slice::zcal_fail() const { return top_->zcal_fail; }
bool Slice::track_locked() const { return top_->track_locked; }
bool Slice::track_saturated() const { return top_->track_saturated; }
bool Slice::tx_train() const { return top_->tx_train; }
std::uint32_t Slice::lane_timeout() const { return top_->lane_timeout; }
std::uint16_t Slice::tx_lane_word(int lane) const { return field(top_->tx_lane_word, lane * 16, 16); }
bool Slice::tx_ready() const { return top_->tx_ready; }
bool Slice::tx_clock_park() const { return top_->tx_clock_park; }
bool Slice::rx_lanes_on() const { return top_->rx_lanes_on; }

}  // namespace model
