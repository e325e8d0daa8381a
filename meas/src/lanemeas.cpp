// lanemeas command line
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "bits.h"
#include "eye.h"
#include "margin.h"
#include "pulse.h"
#include "waveform.h"

using namespace meas;

namespace {

const char* usage =
    "usage: lanemeas COMMAND [options]\n"
    "\n"
    "  sample     --file F --clock COL --bits COL,COL,... [--edge rise|fall] [--delay S]\n"
    "             [--threshold V] [--from S]\n"
    "  compare    --sent FILE --received FILE [--min-bits N] [--max-shift N]\n"
    "  eye        --file F --col COL --ui S --from S [--to S] [--level V] [--dump FILE]\n"
    "  margin     --file F --data COL --clock COL,... [--edge rise|fall] --threshold V [--from S]\n"
    "  pulsecheck --ac F --tran F [--col COL] --pulse S --edge S [--start S] [--amplitude V]\n"
    "             [--baseline V] [--tol FRACTION]\n"
    "\n"
    "Waveform files are ngspice wrdata output, and COL counts their vectors from 1. The\n"
    "layout is detected, or set by --singlescale or --paired. Times are in seconds.\n";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& valued)
    {
        const std::set<std::string> flags = {"--singlescale", "--paired"};
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (flags.count(name)) {
                values_[name] = "";
            } else if (valued.count(name)) {
                if (i + 1 >= argc)
                    throw std::runtime_error(name + " needs a value");
                values_[name] = argv[++i];
            } else {
                throw std::runtime_error("unknown option '" + name + "'");
            }
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw std::runtime_error(name + " is required");
        return found->second;
    }

    double number(const std::string& name) const { return parse_number(text(name), name); }
    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    long whole(const std::string& name, long fallback) const
    {
        if (!has(name))
            return fallback;
        double value = number(name);
        if (value < 0 || value > 1e9 || value != std::floor(value))
            throw std::runtime_error(name + " must be a non-negative whole number");
        return static_cast<long>(value);
    }

    int column(const std::string& name, long fallback = -1) const
    {
        long number = whole(name, fallback);
        if (number < 0)
            throw std::runtime_error(name + " is required");
        return static_cast<int>(number);
    }

    Layout layout() const
    {
        if (has("--singlescale") && has("--paired"))
            throw std::runtime_error("--singlescale and --paired exclude each other");
        return has("--singlescale") ? Layout::singlescale
               : has("--paired")    ? Layout::paired
                                    : Layout::detect;
    }

private:
    std::map<std::string, std::string> values_;
};

std::vector<int> column_list(const std::string& text, const std::string& name = "--bits")
{
    std::vector<int> columns;
    std::stringstream list(text);
    std::string item;
    while (std::getline(list, item, ',')) {
        double number = parse_number(item, name);
        if (number < 1 || number > 1e6 || number != std::floor(number))
            throw std::runtime_error(name + ": '" + item + "' is not a column number");
        columns.push_back(static_cast<int>(number));
    }
    if (columns.empty())
        throw std::runtime_error(name + " lists no columns");
    return columns;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.6g\n", name.c_str(), value);
}

void print_count(const std::string& name, std::size_t value)
{
    std::printf("%s = %zu\n", name.c_str(), value);
}

double middle(const std::vector<double>& value, std::size_t first, std::size_t last)
{
    auto range = std::minmax_element(value.begin() + first, value.begin() + last);
    return (*range.first + *range.second) / 2;
}

// commands

int sample(const Options& options)
{
    Waveform wave = load_wrdata(options.text("--file"), options.layout());
    int clock = options.column("--clock");
    const auto& clock_values = wave.column(clock);
    double threshold = options.number("--threshold", middle(clock_values, 0, clock_values.size()));
    Direction edge = parse_direction(options.has("--edge") ? options.text("--edge") : "rise");

    std::string stream = sample_bits(wave, clock, column_list(options.text("--bits")), edge,
                                     options.number("--delay", 0.0), threshold,
                                     options.number("--from", wave.time.front()));
    std::printf("%s\n", stream.c_str());
    return 0;
}

int compare(const Options& options)
{
    std::string sent = load_bits(options.text("--sent"));
    std::string received = load_bits(options.text("--received"));
    Alignment best = align(sent, received, options.whole("--min-bits", 127),
                           options.whole("--max-shift", 256));
    std::printf("shift = %ld\n", best.shift);
    print_count("bits", best.bits);
    print_count("errors", best.errors);
    print_count("longest_run", best.longest_run);
    return 0;
}

int eye(const Options& options)
{
    Waveform wave = load_wrdata(options.text("--file"), options.layout());
    const auto& value = wave.column(options.column("--col"));
    EyeOptions settings;
    settings.ui = options.number("--ui");
    settings.from = options.number("--from");
    settings.to = options.number("--to", wave.time.back());
    if (!(settings.to > settings.from))
        throw std::runtime_error("--to must come after --from");

    // take the default level from the samples inside the window
    auto first = std::lower_bound(wave.time.begin(), wave.time.end(), settings.from) - wave.time.begin();
    auto last = std::upper_bound(wave.time.begin(), wave.time.end(), settings.to) - wave.time.begin();
    if (last - first < 2)
        throw std::runtime_error("fewer than two samples lie inside the window");
    settings.level = options.number("--level", middle(value, first, last));

    std::ofstream dump_file;
    if (options.has("--dump")) {
        dump_file.open(options.text("--dump"));
        if (!dump_file)
            throw std::runtime_error(options.text("--dump") + ": cannot write");
    }
    Eye result = measure_eye(wave.time, value, settings, options.has("--dump") ? &dump_file : nullptr);
    print("eye_height_mv", result.height * 1e3);
    print("eye_width_ui", result.width);
    print("eye_phase_ui", result.phase);
    print_count("eye_crossings", result.crossings);
    return 0;
}

int margin(const Options& options)
{
    Waveform wave = load_wrdata(options.text("--file"), options.layout());
    Direction edge = parse_direction(options.has("--edge") ? options.text("--edge") : "rise");
    std::vector<int> columns = column_list(options.text("--clock"), "--clock");
    std::vector<std::vector<double>> clocks;
    for (int column : columns)
        clocks.push_back(wave.column(column));
    LeastMargin result = least_capture_margin(wave.time, wave.column(options.column("--data")), clocks, edge,
                                              options.number("--threshold"),
                                              options.number("--from", wave.time.front()));
    print("setup_ps", result.least.setup * 1e12);
    print("hold_ps", result.least.hold * 1e12);
    print_count("margin_edges", result.least.edges);

    // each clock's own figures when there are several
    if (columns.size() > 1) {
        for (std::size_t k = 0; k < columns.size(); ++k) {
            const std::string column = std::to_string(columns[k]);
            print("setup_col" + column + "_ps", result.each[k].setup * 1e12);
            print("hold_col" + column + "_ps", result.each[k].hold * 1e12);
        }
        print_count("setup_col", columns[result.setup_clock]);
        print_count("hold_col", columns[result.hold_clock]);
    }
    return 0;
}

int pulsecheck(const Options& options)
{
    Waveform ac = load_wrdata(options.text("--ac"), Layout::singlescale);
    Waveform tran = load_wrdata(options.text("--tran"), options.layout());
    Trapezoid pulse;
    pulse.width = options.number("--pulse");
    pulse.edge = options.number("--edge");
    pulse.start = options.number("--start", 0.0);
    pulse.amplitude = options.number("--amplitude", 1.0);
    double tolerance = options.number("--tol", 0.05);

    PulseCheck check = check_pulse(response_from(ac), pulse, tran.time,
                                   tran.column(options.column("--col", 1)),
                                   options.number("--baseline", 0.0));
    print("pulse_peak_sim", check.peak_sim);
    print("pulse_peak_fft", check.peak_fft);
    print("pulse_delay_sim_ps", check.delay_sim * 1e12);
    print("pulse_delay_fft_ps", check.delay_fft * 1e12);
    print("pulse_error_pct", check.error * 100);
    if (check.error > tolerance) {
        std::fprintf(stderr, "lanemeas: pulse error %.3g%% exceeds the tolerance of %.3g%%\n",
                     check.error * 100, tolerance * 100);
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }
    std::string command = argv[1];
    if (command == "-h" || command == "--help" || command == "help") {
        std::fputs(usage, stdout);
        return 0;
    }

    try {
        if (command == "sample")
            return sample(Options(argc, argv, {"--file", "--clock", "--bits", "--edge", "--delay",
                                               "--threshold", "--from"}));
        if (command == "compare")
            return compare(Options(argc, argv, {"--sent", "--received", "--min-bits", "--max-shift"}));
        if (command == "eye")
            return eye(Options(argc, argv, {"--file", "--col", "--ui", "--from", "--to", "--level",
                                            "--dump"}));
        if (command == "margin")
            return margin(Options(argc, argv, {"--file", "--data", "--clock", "--edge",
                                               "--threshold", "--from"}));
        if (command == "pulsecheck")
            return pulsecheck(Options(argc, argv, {"--ac", "--tran", "--col", "--pulse", "--edge", "--start",
                                                   "--amplitude", "--baseline", "--tol"}));
        std::fprintf(stderr, "lanemeas: unknown command '%s'\n\n%s", command.c_str(), usage);
        return 2;
    } catch (const std::exception& problem) {
        std::fprintf(stderr, "lanemeas %s: error: %s\n", command.c_str(), problem.what());
        return 2;
    }
}
