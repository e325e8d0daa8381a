// Training trace
#pragma once

#include <fstream>
#include <string>
#include <vector>

#include "slice.h"

namespace model {

// Sequencer state names, by the status register's state code
const char* phase_name(int state_code);

// Writes a line whenever the phase, the trainer's lane or a code changes, from reset
// until mission_words word clocks after trained rises.
class TrainingTrace {
public:
    TrainingTrace(const std::string& path, long mission_words);

    void record(const Slice& slice);
    void finish(const Slice& slice);  // writes the last word clock and closes
    bool finished() const { return finished_; }
    long lines() const { return lines_; }

private:
    std::vector<std::string> fields(const Slice& slice) const;
    void write(long word_clock, const std::vector<std::string>& values);

    std::string path_;
    std::ofstream out_;
    long mission_words_;
    long trained_at_ = -1;
    long lines_ = 0;
    long last_clock_ = -1;
    bool finished_ = false;
    std::vector<std::string> last_;
};

}  // namespace model
