// Training trace
#include "trace.h"

#include <stdexcept>

namespace model {

namespace {

const char* const phases[] = {"start",      "calibration", "launch_wait", "eye_training",
                              "track_lock", "request",     "settle",      "prbs_check",
                              "alignment",  "marker_end",  "mission",     "stopped"};

}  // namespace

const char* phase_name(int state_code)
{
    if (state_code < 0 || state_code >= static_cast<int>(sizeof(phases) / sizeof(phases[0])))
        return "unknown";
    return phases[state_code];
}

TrainingTrace::TrainingTrace(const std::string& path, long mission_words) : path_(path), mission_words_(mission_words)
{
    if (path.empty() || path[0] == '-')
        throw std::runtime_error("--trace: '" + path + "' is not a file name");
    out_.open(path);
    if (!out_)
        throw std::runtime_error("--trace: " + path + " cannot be written");

    // header line
    out_ << "word_clock phase trainer_lane pu_code pd_code";
    for (int lane = 0; lane < 16; ++lane)
        out_ << " code_" << lane;
    out_ << " code_valid code_track\n";
}

// Phase and trainer lane come over the register bus, each at most two word clocks old.
std::vector<std::string> TrainingTrace::fields(const Slice& slice) const
{
    const int state = slice.state_code();
    const bool visiting = state == 3 || state == 7;
    std::vector<std::string> values{phase_name(state), visiting ? std::to_string(slice.trainer_lane()) : "-",
                                    std::to_string(slice.pu_code()), std::to_string(slice.pd_code())};
    for (int lane = 0; lane < lane_count; ++lane)
        values.push_back(std::to_string(slice.code(lane)));
    return values;
}

void TrainingTrace::write(long word_clock, const std::vector<std::string>& values)
{
    out_ << word_clock;
    for (const auto& value : values)
        out_ << ' ' << value;
    out_ << '\n';
    last_ = values;
    last_clock_ = word_clock;
    ++lines_;
}

void TrainingTrace::record(const Slice& slice)
{
    if (finished_)
        return;
    if (trained_at_ < 0 && slice.trained())
        trained_at_ = slice.word_clock();

    // write on any change
    auto values = fields(slice);
    if (values != last_)
        write(slice.word_clock(), values);

    // stop a short stretch into mission
    if (trained_at_ >= 0 && slice.word_clock() >= trained_at_ + mission_words_)
        finish(slice);
}

void TrainingTrace::finish(const Slice& slice)
{
    if (finished_)
        return;
    finished_ = true;

    // always close on the last word clock, changed or not
    auto values = fields(slice);
    if (slice.word_clock() != last_clock_)
        write(slice.word_clock(), values);
    out_.close();
    if (!out_)
        throw std::runtime_error("--trace: " + path_ + " could not be written in full");
}

}  // namespace model
