// Waveform tables and crossings
#include "waveform.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace meas {

namespace {

std::runtime_error error_at(const std::string& name, std::size_t line, const std::string& what)
{
    return std::runtime_error(name + " line " + std::to_string(line) + ": " + what);
}

bool to_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return !text.empty() && end == begin + text.size() && std::isfinite(value);
}

bool is_space(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

bool time_columns_agree(const std::vector<double>& cells, std::size_t columns)
{
    for (std::size_t row = 0; row < cells.size(); row += columns)
        for (std::size_t c = 2; c < columns; c += 2)
            if (cells[row + c] != cells[row])
                return false;
    return true;
}

}  // namespace

std::string format(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

double parse_number(const std::string& text, const std::string& what)
{
    double value = 0;
    if (!to_number(text, value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

Direction parse_direction(const std::string& text)
{
    if (text == "rise")
        return Direction::rise;
    if (text == "fall")
        return Direction::fall;
    throw std::runtime_error("edge must be rise or fall, not '" + text + "'");
}

const std::vector<double>& Waveform::column(int number) const
{
    if (number < 1 || number > static_cast<int>(vectors.size()))
        throw std::runtime_error("column " + std::to_string(number) + " is out of range (the file has "
                                 + std::to_string(vectors.size()) + " vectors, numbered from 1)");
    return vectors[number - 1];
}

double Waveform::at(int number, double t) const
{
    return interpolate(time, column(number), t);
}

Waveform read_wrdata(std::istream& in, const std::string& name, Layout layout, std::size_t min_rows)
{
    std::vector<double> cells;
    std::vector<std::size_t> line_numbers;
    std::size_t columns = 0;
    std::string line;
    std::size_t line_number = 0;

    // read rows of numbers
    while (std::getline(in, line)) {
        ++line_number;
        std::size_t count = 0;
        const char* cursor = line.c_str();
        while (true) {
            while (*cursor && is_space(*cursor))
                ++cursor;
            if (!*cursor)
                break;
            const char* token_end = cursor;
            while (*token_end && !is_space(*token_end))
                ++token_end;
            char* number_end = nullptr;
            double value = std::strtod(cursor, &number_end);
            if (number_end != token_end || !std::isfinite(value))
                throw error_at(name, line_number, "'" + std::string(cursor, token_end) + "' is not a number"
                               + (line_numbers.empty() ? " (a wr_vecnames header is not accepted)" : ""));
            cells.push_back(value);
            ++count;
            cursor = token_end;
        }
        if (count == 0)
            continue;
        if (line_numbers.empty())
            columns = count;
        else if (count != columns)
            throw error_at(name, line_number, std::to_string(count) + " columns where line "
                           + std::to_string(line_numbers.front()) + " has " + std::to_string(columns));
        line_numbers.push_back(line_number);
    }

    // check size
    const std::size_t rows = line_numbers.size();
    if (rows < min_rows)
        throw std::runtime_error(name + ": only " + std::to_string(rows) + " rows, at least "
                                 + std::to_string(min_rows) + " are needed");
    if (columns < 2)
        throw std::runtime_error(name + ": a time column and at least one vector are needed");

    // settle the layout
    if (layout == Layout::detect)
        layout = columns % 2 == 0 && time_columns_agree(cells, columns) ? Layout::paired : Layout::singlescale;
    if (layout == Layout::paired) {
        if (columns % 2 != 0)
            throw std::runtime_error(name + ": " + std::to_string(columns)
                                     + " columns cannot be time and value pairs");
        if (!time_columns_agree(cells, columns))
            throw std::runtime_error(name + ": the repeated time columns disagree");
    }

    // split into time and vectors
    Waveform wave;
    const std::size_t stride = layout == Layout::paired ? 2 : 1;
    const std::size_t count = layout == Layout::paired ? columns / 2 : columns - 1;
    wave.time.reserve(rows);
    wave.vectors.assign(count, {});
    for (auto& vector : wave.vectors)
        vector.reserve(rows);
    for (std::size_t r = 0; r < rows; ++r) {
        const double* row = &cells[r * columns];
        if (r > 0 && !(row[0] > wave.time.back()))
            throw error_at(name, line_numbers[r], "time does not increase");
        wave.time.push_back(row[0]);
        for (std::size_t k = 0; k < count; ++k)
            wave.vectors[k].push_back(row[1 + k * stride]);
    }
    return wave;
}

Waveform load_wrdata(const std::string& path, Layout layout, std::size_t min_rows)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    return read_wrdata(file, path, layout, min_rows);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (time.empty() || t < time.front() || t > time.back())
        throw std::runtime_error("time " + format(t) + " s lies outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return value.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0)
        return value.front();
    double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Direction direction, double from, double to)
{
    // A sample exactly at the level counts as high.
    std::vector<double> found;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double a = value[i] - level;
        double b = value[i + 1] - level;
        bool rising = a < 0 && b >= 0;
        bool falling = a >= 0 && b < 0;
        if (!(rising && direction != Direction::fall) && !(falling && direction != Direction::rise))
            continue;
        double t = time[i] + (time[i + 1] - time[i]) * a / (a - b);
        if (t >= from && t <= to)
            found.push_back(t);
    }
    return found;
}

}  // namespace meas
