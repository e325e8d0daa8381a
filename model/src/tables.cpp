// Block tables
#include "tables.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace model {

namespace {

struct Row {
    int line = 0;
    std::vector<double> values;
};

struct Text {
    std::string path;
    std::string generator;
    std::vector<std::pair<int, std::vector<std::string>>> lines;
};

[[noreturn]] void fail(const std::string& path, int line, const std::string& what)
{
    std::ostringstream message;
    message << path;
    if (line > 0)
        message << ':' << line;
    message << ": " << what;
    throw std::runtime_error(message.str());
}

double number(const std::string& path, int line, const std::string& text)
{
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        fail(path, line, "'" + text + "' is not a number");
    return value;
}

// Read the fields of every data line; the first line must be a comment naming the generator.
Text read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        fail(path, 0, "cannot be read");
    Text text;
    text.path = path;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (number_of_line == 1) {
            if (first == std::string::npos || line[first] != '#')
                fail(path, 1, "the first line must be a comment naming the generator");
            text.generator = line.substr(first + 1);
            continue;
        }
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;)
            words.push_back(word);
        text.lines.emplace_back(number_of_line, words);
    }
    if (number_of_line == 0)
        fail(path, 0, "is empty");
    if (text.lines.empty())
        fail(path, 0, "holds no data");
    return text;
}

std::vector<Row> read_rows(const Text& text, std::size_t columns)
{
    std::vector<Row> rows;
    for (const auto& [line, words] : text.lines) {
        if (words.size() != columns)
            fail(text.path, line, "expected " + std::to_string(columns) + " columns, found " +
                                      std::to_string(words.size()));
        Row row;
        row.line = line;
        for (const auto& word : words)
            row.values.push_back(number(text.path, line, word));
        rows.push_back(row);
    }
    return rows;
}

std::map<std::string, double> read_keys(const Text& text, const std::set<std::string>& keys)
{
    std::map<std::string, double> values;
    for (const auto& [line, words] : text.lines) {
        if (words.size() != 2)
            fail(text.path, line, "expected a key and a value");
        if (!keys.count(words[0]))
            fail(text.path, line, "unknown key '" + words[0] + "'");
        if (values.count(words[0]))
            fail(text.path, line, "'" + words[0] + "' is given twice");
        values[words[0]] = number(text.path, line, words[1]);
    }
    for (const auto& key : keys)
        if (!values.count(key))
            fail(text.path, 0, "'" + key + "' is missing");
    return values;
}

// Collect the distinct supplies and temperatures and check every grid point is given once.
template <class Fill>
Grid read_grid(const std::string& path, const std::vector<Row>& rows, std::size_t vdd_column,
               std::size_t codes, Fill fill)
{
    std::set<double> supplies, temperatures;
    for (const auto& row : rows) {
        supplies.insert(row.values[vdd_column]);
        temperatures.insert(row.values[vdd_column + 1]);
    }
    Grid grid({supplies.begin(), supplies.end()}, {temperatures.begin(), temperatures.end()});
    std::vector<int> seen(grid.size() * codes, 0);
    for (const auto& row : rows) {
        std::size_t code = 0;
        if (codes > 1) {
            double value = row.values[0];
            if (value != std::floor(value) || value < 0 || value >= static_cast<double>(codes))
                fail(path, row.line, "code out of range");
            code = static_cast<std::size_t>(value);
        }
        std::size_t point = grid.index(row.values[vdd_column], row.values[vdd_column + 1]);
        if (seen[point * codes + code]++)
            fail(path, row.line, "point given twice");
        fill(point, code, row);
    }
    if (rows.size() != seen.size())
        fail(path, 0, "the grid is incomplete: " + std::to_string(rows.size()) + " of " +
                          std::to_string(seen.size()) + " points");
    return grid;
}

void check_positive(const std::string& path, const Row& row, std::size_t from)
{
    for (std::size_t i = from; i < row.values.size(); ++i)
        if (!(row.values[i] > 0))
            fail(path, row.line, "a delay or impedance must be positive");
}

}  // namespace

Grid::Grid(std::vector<double> supplies, std::vector<double> temperatures)
    : supplies_(std::move(supplies)), temperatures_(std::move(temperatures))
{
}

std::size_t Grid::index(double vdd, double temp_c) const
{
    auto v = std::find(supplies_.begin(), supplies_.end(), vdd);
    auto t = std::find(temperatures_.begin(), temperatures_.end(), temp_c);
    if (v == supplies_.end() || t == temperatures_.end())
        throw std::runtime_error("not a grid point");
    return (v - supplies_.begin()) * temperatures_.size() + (t - temperatures_.begin());
}

Grid::Weights Grid::weights(double vdd, double temp_c) const
{
    // find the span holding x, or the axis's only value
    // A table measured at one value answers there alone, so that a run that moves away fails.
    auto locate = [](const std::vector<double>& axis, double x, const char* name) {
        std::ostringstream message;
        if (axis.size() == 1) {
            if (std::abs(x - axis.front()) <= 1e-9 * std::max(1.0, std::abs(x)))
                return std::make_tuple(std::size_t{0}, std::size_t{0}, 0.0);
            message << name << ' ' << x << " is not the table's only " << name << ' ' << axis.front();
            throw std::runtime_error(message.str());
        }
        const double slack = 1e-9 * (axis.back() - axis.front());
        if (!(x >= axis.front() - slack && x <= axis.back() + slack)) {
            message << name << ' ' << x << " lies outside the table's " << axis.front() << " to "
                    << axis.back();
            throw std::runtime_error(message.str());
        }
        std::size_t low = 0;
        while (low + 2 < axis.size() && x > axis[low + 1])
            ++low;
        double fraction = (x - axis[low]) / (axis[low + 1] - axis[low]);
        return std::make_tuple(low, low + 1, std::clamp(fraction, 0.0, 1.0));
    };
    auto [v, v_high, fv] = locate(supplies_, vdd, "supply");
    auto [t, t_high, ft] = locate(temperatures_, temp_c, "temperature");
    const std::size_t columns = temperatures_.size();
    Weights result;
    result.point = {v * columns + t, v * columns + t_high, v_high * columns + t, v_high * columns + t_high};
    result.weight = {(1 - fv) * (1 - ft), (1 - fv) * ft, fv * (1 - ft), fv * ft};
    return result;
}

std::array<DelayPair, 32> RxDelay::at(double vdd, double temp_c) const
{
    auto w = grid.weights(vdd, temp_c);
    std::array<DelayPair, 32> result{};
    for (int corner = 0; corner < 4; ++corner)
        for (int code = 0; code < 32; ++code) {
            result[code].rise += w.weight[corner] * points[w.point[corner]][code].rise;
            result[code].fall += w.weight[corner] * points[w.point[corner]][code].fall;
        }
    return result;
}

DelayPair ClockDelay::at(double vdd, double temp_c) const
{
    auto w = grid.weights(vdd, temp_c);
    DelayPair result;
    for (int corner = 0; corner < 4; ++corner) {
        result.rise += w.weight[corner] * points[w.point[corner]].rise;
        result.fall += w.weight[corner] * points[w.point[corner]].fall;
    }
    return result;
}

Impedance Zcal::at(int code_pu, int code_pd, double vdd, double temp_c) const
{
    if (code_pu < 0 || code_pu > 31 || code_pd < 0 || code_pd > 31)
        throw std::runtime_error("impedance code out of range");
    auto w = grid.weights(vdd, temp_c);
    Impedance result;
    for (int corner = 0; corner < 4; ++corner) {
        const auto& up = points[w.point[corner]][code_pu];
        const auto& down = points[w.point[corner]][code_pd];
        result.pu += w.weight[corner] * up.pu;
        result.replica_pu += w.weight[corner] * up.replica_pu;
        result.pd += w.weight[corner] * down.pd;
        result.replica_pd += w.weight[corner] * down.replica_pd;
    }
    return result;
}

Edges load_edges(const std::string& path)
{
    Text text = read_text(path);
    auto rows = read_rows(text, 5);
    if (rows.size() < 2)
        fail(path, 0, "needs at least two samples");

    // check the time axis
    double smallest = 1, largest = 0;
    for (std::size_t i = 1; i < rows.size(); ++i) {
        double step = rows[i].values[0] - rows[i - 1].values[0];
        if (!(step > 0))
            fail(path, rows[i].line, "time does not increase");
        smallest = std::min(smallest, step);
        largest = std::max(largest, step);
    }
    const double span = rows.back().values[0] - rows.front().values[0];
    if (span < 4e-9 * (1 - 1e-6))
        fail(path, 0, "spans less than 4 ns");
    if (largest > 1e-12 * (1 + 1e-3))
        fail(path, 0, "has a time step above 1 ps");
    if (rows.front().values[0] > 0)
        fail(path, rows.front().line, "starts after the launch at t = 0");

    // resample on a uniform grid
    Edges edges;
    edges.generator = text.generator;
    edges.step = std::min(0.5e-12, smallest);
    edges.start = rows.front().values[0];
    const std::size_t count = static_cast<std::size_t>(std::floor(span / edges.step)) + 1;
    std::size_t j = 0;
    for (std::size_t i = 0; i < count; ++i) {
        double t = edges.start + i * edges.step;
        while (j + 2 < rows.size() && rows[j + 1].values[0] < t)
            ++j;
        const auto& a = rows[j].values;
        const auto& b = rows[j + 1].values;
        double f = std::clamp((t - a[0]) / (b[0] - a[0]), 0.0, 1.0);
        edges.rise.push_back(a[1] + f * (b[1] - a[1]));
        edges.fall.push_back(a[2] + f * (b[2] - a[2]));
        edges.cross_rise.push_back(a[3] + f * (b[3] - a[3]));
        edges.cross_fall.push_back(a[4] + f * (b[4] - a[4]));
    }

    // check the edges settle in the right direction
    if (!(edges.rise.back() > edges.rise.front() && edges.fall.back() < edges.fall.front()))
        fail(path, 0, "v_rise must end above its start and v_fall below its start");
    return edges;
}

RxDelay load_rx_delay(const std::string& path)
{
    Text text = read_text(path);
    auto rows = read_rows(text, 5);
    RxDelay table;
    table.grid = read_grid(path, rows, 1, 32, [&](std::size_t, std::size_t, const Row& row) {
        check_positive(path, row, 3);
    });
    table.points.resize(table.grid.size());
    for (const auto& row : rows) {
        auto& pair = table.points[table.grid.index(row.values[1], row.values[2])][static_cast<int>(row.values[0])];
        pair.rise = row.values[3];
        pair.fall = row.values[4];
    }
    return table;
}

ClockDelay load_clock_delay(const std::string& path)
{
    Text text = read_text(path);
    auto rows = read_rows(text, 4);
    ClockDelay table;
    table.grid = read_grid(path, rows, 0, 1, [&](std::size_t, std::size_t, const Row& row) {
        check_positive(path, row, 2);
    });
    table.points.resize(table.grid.size());
    for (const auto& row : rows) {
        auto& pair = table.points[table.grid.index(row.values[0], row.values[1])];
        pair.rise = row.values[2];
        pair.fall = row.values[3];
    }
    return table;
}

Launch load_launch(const std::string& path)
{
    auto values = read_keys(read_text(path), {"launch_train_s", "launch_mission_s", "edge_rate_v_per_s"});
    Launch launch;
    launch.train = values["launch_train_s"];
    launch.mission = values["launch_mission_s"];
    launch.edge_rate = values["edge_rate_v_per_s"];
    if (!(launch.edge_rate > 0))
        fail(path, 0, "edge_rate_v_per_s must be positive");
    return launch;
}

Sampler load_sampler(const std::string& path)
{
    auto values = read_keys(read_text(path), {"aperture_s", "offset_v", "frontend_offset_sigma_v", "flip_rise_s",
                                              "flip_fall_s"});
    Sampler sampler;
    sampler.aperture = values["aperture_s"];
    sampler.offset = values["offset_v"];
    sampler.frontend_sigma = values["frontend_offset_sigma_v"];
    sampler.flip_rise = values["flip_rise_s"];
    sampler.flip_fall = values["flip_fall_s"];
    if (sampler.aperture < 0 || sampler.frontend_sigma < 0)
        fail(path, 0, "aperture and sigma must not be negative");

    // A flip half a bit from the clock crossing would decide on the neighbouring bit
    for (double flip : {sampler.flip_rise, sampler.flip_fall})
        if (std::abs(flip) >= 250e-12)
            fail(path, 0, "a decision flip must lie within 250 ps of the clock crossing");
    return sampler;
}

RxHistory load_rx_history(const std::string& path)
{
    auto values = read_keys(read_text(path), {"rise_1010_less_pulse_s", "fall_1010_less_pulse_s"});
    RxHistory history;
    history.rise = values["rise_1010_less_pulse_s"];
    history.fall = values["fall_1010_less_pulse_s"];
    for (double term : {history.rise, history.fall})
        if (std::abs(term) >= 250e-12)
            fail(path, 0, "a 1010 term must lie within 250 ps");
    return history;
}

Zcal load_zcal(const std::string& path)
{
    Text text = read_text(path);
    auto rows = read_rows(text, 7);
    Zcal table;
    table.grid = read_grid(path, rows, 1, 32, [&](std::size_t, std::size_t, const Row& row) {
        check_positive(path, row, 3);
    });
    table.points.resize(table.grid.size());
    for (const auto& row : rows) {
        auto& point = table.points[table.grid.index(row.values[1], row.values[2])][static_cast<int>(row.values[0])];
        point.pu = row.values[3];
        point.pd = row.values[4];
        point.replica_pu = row.values[5];
        point.replica_pd = row.values[6];
    }
    return table;
}

Tables load_tables(const std::string& folder)
{
    Tables tables;
    tables.edges = load_edges(folder + "/edges.txt");
    tables.rx_delay = load_rx_delay(folder + "/rx_delay.txt");
    tables.clock_delay = load_clock_delay(folder + "/clock_delay.txt");
    tables.launch = load_launch(folder + "/launch.txt");
    tables.sampler = load_sampler(folder + "/sampler.txt");
    tables.rx_history = load_rx_history(folder + "/rx_history.txt");
    tables.zcal = load_zcal(folder + "/zcal.txt");
    return tables;
}

}  // namespace model
