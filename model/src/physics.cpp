// Pad, timing and calibration physics
#include "physics.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

namespace model {

namespace {

// Time where a rising table first passes a level, by linear interpolation
double first_passage(const std::vector<double>& table, double start, double step, double level)
{
    for (std::size_t i = 1; i < table.size(); ++i)
        if (table[i - 1] < level && table[i] >= level)
            return start + (i - 1 + (level - table[i - 1]) / (table[i] - table[i - 1])) * step;
    throw std::runtime_error("edge response never reaches mid-rail");
}

double slope_at(const std::vector<double>& table, double start, double step, double t)
{
    auto i = static_cast<std::size_t>(std::clamp((t - start) / step, 1.0, table.size() - 2.0));
    return (table[i + 1] - table[i - 1]) / (2 * step);
}

}  // namespace

PadResponse::PadResponse(const Edges& edges)
    : start_(edges.start), step_(edges.step), length_(edges.start + edges.step * (edges.rise.size() - 1))
{
    if (edges.rise.size() < 3)
        throw std::runtime_error("edge table too short");
    low_ = edges.rise.front();
    high_ = edges.fall.front();
    if (!(high_ > low_))
        throw std::runtime_error("edge table: the long-high level is not above the long-low level");

    // normalise the victim's steps
    const double rise_span = edges.rise.back() - edges.rise.front();
    const double fall_span = edges.fall.front() - edges.fall.back();
    for (std::size_t i = 0; i < edges.rise.size(); ++i) {
        rise_.push_back((edges.rise[i] - edges.rise.front()) / rise_span);
        fall_.push_back((edges.fall.front() - edges.fall[i]) / fall_span);
    }
    rise_delay_ = first_passage(rise_, start_, step_, 0.5);
    fall_delay_ = first_passage(fall_, start_, step_, 0.5);
    const double swing = high_ - low_;
    slope_ = swing * std::min(slope_at(rise_, start_, step_, rise_delay_), slope_at(fall_, start_, step_, fall_delay_));

    // check the crosstalk starts from the quiet victim and cancels over a rise and a fall
    // A table that fails either would shift the victim by a step for every neighbour edge,
    // so that a long run drifts.
    cross_rise_ = edges.cross_rise;
    cross_fall_ = edges.cross_fall;
    if (cross_rise_.size() != rise_.size() || cross_fall_.size() != rise_.size())
        throw std::runtime_error("edge table: the crosstalk columns differ in length from the edges");
    if (std::abs(cross_rise_.front()) > cross_quiet_limit_v || std::abs(cross_fall_.front()) > cross_quiet_limit_v)
        throw std::runtime_error("edge table: the crosstalk does not start from the quiet victim");
    if (std::abs(cross_rise_.back() + cross_fall_.back()) > cross_quiet_limit_v)
        throw std::runtime_error("edge table: a neighbour's rise and fall do not cancel at the table's end");

    // take the level shift as the odd part of the final values
    // An edge past the table then counts exactly plus or minus this shift, the same as the
    // neighbour's level once the edge is folded.
    cross_level_ = 0.5 * (cross_rise_.back() - cross_fall_.back());
}

double PadResponse::look(const std::vector<double>& table, double tau) const
{
    double position = (tau - start_) / step_;
    if (position <= 0)
        return table.front();
    auto i = static_cast<std::size_t>(position);
    if (i + 1 >= table.size())
        return table.back();
    double f = position - i;
    return table[i] + f * (table[i + 1] - table[i]);
}

double PadResponse::cross(const std::vector<double>& table, double settled, double tau) const
{
    if (tau < start_)
        return 0;
    if (tau > length_)
        return settled;
    return look(table, tau);
}

double swing_factor(double driver_ohm)
{
    if (!(driver_ohm > 0))
        throw std::runtime_error("driver impedance must be positive");
    return (edge_table_ohm + driver_load_ohm) / (driver_ohm + driver_load_ohm);
}

void PadLine::set_swing(double pull_up_factor, double pull_down_factor)
{
    high_factor_ = pull_up_factor;
    low_factor_ = pull_down_factor;
}

double PadLine::low() const
{
    const double mid = response_->mid();
    return mid + low_factor_ * (response_->low() - mid);
}

double PadLine::high() const
{
    const double mid = response_->mid();
    return mid + high_factor_ * (response_->high() - mid);
}

double PadLine::voltage(double t) const
{
    const double low_level = low(), high_level = high();
    const double swing = high_level - low_level;
    double v = victim_.level ? high_level : low_level;
    for (const auto& edge : victim_.active) {
        double tau = t - edge.time;
        v += edge.rising ? swing * response_->rise_shape(tau) : -swing * response_->fall_shape(tau);
    }
    for (const auto& neighbour : neighbours_) {
        if (neighbour.level)
            v += response_->cross_level();
        for (const auto& edge : neighbour.active) {
            double tau = t - edge.time;
            v += edge.rising ? response_->cross_rise(tau) : response_->cross_fall(tau);
        }
    }
    return v;
}

void PadLine::fold(double time)
{
    auto settle = [&](Stream& stream) {
        while (!stream.active.empty() && stream.active.front().time < time - response_->length()) {
            stream.level = stream.active.front().rising;
            stream.active.pop_front();
        }
    };
    settle(victim_);
    settle(neighbours_[0]);
    settle(neighbours_[1]);
}

std::optional<double> PadLine::crossing(double from, double to, double threshold, bool rising) const
{
    // Illinois regula falsi on a bracket in the edge's direction
    const double sign = rising ? 1 : -1;
    double a = from, b = to;
    double fa = sign * (voltage(a) - threshold);
    double fb = sign * (voltage(b) - threshold);
    if (!(fa < 0 && fb >= 0))
        return std::nullopt;
    int side = 0;
    for (int iteration = 0; iteration < 60 && b - a > 1e-15; ++iteration) {
        double c = (a * fb - b * fa) / (fb - fa);
        double fc = sign * (voltage(c) - threshold);
        if (fc >= 0) {
            b = c;
            fb = fc;
            if (side == -1)
                fa *= 0.5;
            side = -1;
        } else {
            a = c;
            fa = fc;
            if (side == 1)
                fb *= 0.5;
            side = 1;
        }
        if (std::abs(fc) < 1e-9)
            break;
    }
    return fb < -fa ? b : a;
}

double Environment::vdd_at(long word_clock) const
{
    return (step_at >= 0 && word_clock >= step_at) ? vdd + step_delta_v : vdd;
}

double Environment::temp_at(long word_clock) const
{
    if (ramp_length <= 0 || word_clock <= ramp_start)
        return temp_c;
    double fraction = std::min(1.0, static_cast<double>(word_clock - ramp_start) / ramp_length);
    return temp_c + fraction * ramp_delta_c;
}

double ZcalBench::node(bool pulldown, const Impedance& replica, double vdd) const
{
    if (pulldown)
        return vdd * replica.replica_pd / (replica.replica_pu + replica.replica_pd);
    if (std::isinf(resistor_ohm))
        return vdd;
    return vdd * resistor_ohm / (resistor_ohm + replica.replica_pu);
}

bool ZcalBench::comp(bool pulldown, bool swap, const Impedance& replica, double vdd) const
{
    const double reference = vdd / 2;
    const double v = node(pulldown, replica, vdd);
    return swap ? (reference - v + offset_v > 0) : (v - reference + offset_v > 0);
}

double log10_gaussian_tail(double x)
{
    if (x < 20)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));

    // asymptotic series, since erfc underflows far out in the tail
    const double pi = std::acos(-1.0);
    double series = 1 - 1 / (x * x) + 3 / (x * x * x * x);
    return (-x * x / 2) / std::log(10.0) - std::log10(x * std::sqrt(2 * pi)) + std::log10(series);
}

double log10_error_estimate(double margin_early, double margin_late, double sigma)
{
    if (!(sigma > 0))
        throw std::runtime_error("the jitter and noise sigma must be positive");
    if (margin_early <= 0 || margin_late <= 0)
        return std::log10(0.5);

    // half the bits carry an edge, and each edge can close from either side
    double early = log10_gaussian_tail(margin_early / sigma);
    double late = log10_gaussian_tail(margin_late / sigma);
    double larger = std::max(early, late);
    return std::log10(0.5) + larger + std::log10(1 + std::pow(10.0, std::min(early, late) - larger));
}

std::string format_log10(double log_value)
{
    double exponent = std::floor(log_value);
    double mantissa = std::pow(10.0, log_value - exponent);
    if (mantissa >= 9.995) {
        mantissa /= 10;
        exponent += 1;
    }
    char text[64];
    std::snprintf(text, sizeof text, "%.2fe%+03d", mantissa, static_cast<int>(exponent));
    return text;
}

Random::Random(std::uint64_t seed) : state_(seed * 0x9e3779b97f4a7c15ULL + 0x632be59bd9b4e019ULL) {}

std::uint64_t Random::next()
{
    // splitmix64
    std::uint64_t z = (state_ += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

double Random::uniform()
{
    return (next() >> 11) * (1.0 / 9007199254740992.0);
}

double Random::gaussian()
{
    if (spare_) {
        double value = *spare_;
        spare_.reset();
        return value;
    }
    double u = 0, v = 0, s = 0;
    do {
        u = 2 * uniform() - 1;
        v = 2 * uniform() - 1;
        s = u * u + v * v;
    } while (s >= 1 || s == 0);
    double factor = std::sqrt(-2 * std::log(s) / s);
    spare_ = v * factor;
    return u * factor;
}

}  // namespace model
