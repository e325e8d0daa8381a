// lanemeas command tests
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.h"
#include "signals.h"
#include "rc.h"

namespace {

std::string tool;
std::string cases;
std::string output;

struct Run {
    int status = -1;
    std::string output;
};

Run run(const std::string& arguments)
{
    Run result;
    std::string command = "'" + tool + "' " + arguments + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

double figure(const Run& result, const std::string& name)
{
    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return NAN;
}

bool has_figures(const Run& result)
{
    return result.output.find(" = ") != std::string::npos;
}

std::string path(const std::string& name)
{
    return (name.rfind("cli_", 0) == 0 ? output : cases) + "/" + name;
}

// 0/1.2 V node with 20 ps linear edges centred on each change
double node(double t, const std::vector<double>& changes)
{
    double level = 0;
    for (double change : changes) {
        double into = (t - change) / 20e-12 + 0.5;
        double step = into <= 0 ? 0 : into >= 1 ? 1 : into;
        level = level + (1 - 2 * level) * step;
        if (into < 1)
            break;
    }
    return 1.2 * level;
}

std::vector<double> changes_of(const std::string& bits, double period)
{
    std::vector<double> changes;
    char before = '0';
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != before)
            changes.push_back(k * period);
        before = bits[k];
    }
    return changes;
}

void write_rows(const std::string& name, const std::vector<std::vector<double>>& rows)
{
    std::ofstream file(path(name));
    for (const auto& row : rows) {
        for (double value : row) {
            char text[32];
            std::snprintf(text, sizeof text, " %.9e", value);
            file << text;
        }
        file << '\n';
    }
}

// write the inputs

void write_cases()
{
    // clock rising at 0.5 ns + k ns, bits changing at k ns
    std::vector<double> clock_changes;
    for (int k = 0; k < 5; ++k) {
        clock_changes.push_back((k + 0.5) * 1e-9);
        clock_changes.push_back((k + 1.0) * 1e-9);
    }
    std::vector<double> first = changes_of("1011", 1e-9);
    std::vector<double> second = changes_of("0110", 1e-9);
    std::vector<std::vector<double>> paired, single;
    for (int i = 0; i <= 420; ++i) {
        double t = i * 10e-12;
        double a = node(t, clock_changes), b = node(t, first), c = node(t, second);
        paired.push_back({t, a, t, b, t, c});
        single.push_back({t, a, b, c});
    }
    write_rows("cli_paired.txt", paired);
    write_rows("cli_single.txt", single);

    // bit streams, received 3 bits late with two errors
    std::string sent = prbs7(200);
    std::string received = "101" + sent.substr(0, 180);
    received[3 + 20] ^= 1;
    received[3 + 90] ^= 1;
    std::string inverted = received;
    for (char& c : inverted)
        c ^= 1;
    std::ofstream(path("cli_sent.txt")) << sent.substr(0, 100) << '\n' << sent.substr(100) << '\n';
    std::ofstream(path("cli_received.txt")) << received << '\n';
    std::ofstream(path("cli_inverted.txt")) << inverted << '\n';

    // NRZ at 500 ps with 50 ps edges, jittered by 20 ps either way
    std::string bits = prbs7(60);
    std::vector<std::vector<double>> eye{{0, bits[0] == '1' ? 1.0 : 0.2}};
    for (std::size_t n = 1; n < bits.size(); ++n) {
        double start = n * 500e-12 + (n % 3 == 0 ? 20e-12 : -20e-12);
        eye.push_back({start, bits[n - 1] == '1' ? 1.0 : 0.2});
        eye.push_back({start + 50e-12, bits[n] == '1' ? 1.0 : 0.2});
    }
    write_rows("cli_eye.txt", eye);

    // data worst in setup on the fourth rising edge and in hold on the second, and a
    // second leg rising at k ns against which hold is least on its second edge
    std::vector<double> data_changes{0.2e-9, 1.3e-9, 2.1e-9, 3.45e-9, 4.2e-9};
    std::vector<double> leg_changes;
    for (int k = 1; k <= 9; ++k)
        leg_changes.push_back(k * 0.5e-9 + 0.5e-9);
    std::vector<std::vector<double>> margin;
    for (int i = 0; i <= 1040; ++i) {
        double t = i * 5e-12;
        margin.push_back({t, node(t, data_changes), node(t, clock_changes), node(t, leg_changes)});
    }
    write_rows("cli_margin.txt", margin);

    // RC low-pass with a 100 ps time constant and its pulse response
    LowPass filter;
    std::vector<std::vector<double>> ac, tran, doubled;
    for (int k = 1; k <= 1000; ++k) {
        double f = k * 50e6;
        ac.push_back({f, filter.s21(f).real(), filter.s21(f).imag()});
    }
    for (int i = 0; i <= 2000; ++i) {
        double t = i * 2e-12;
        double v = filter.trapezoid(t, 500e-12, 50e-12, 100e-12);
        tran.push_back({t, v});
        doubled.push_back({t, 2 * v});
    }
    write_rows("cli_rc_ac.txt", ac);
    write_rows("cli_rc_tran.txt", tran);
    write_rows("cli_rc_doubled.txt", doubled);
}

void expect_failure(Check& check, const std::string& arguments, const std::string& message,
                    const std::string& what)
{
    Run result = run(arguments);
    bool ok = result.status > 0 && !has_figures(result) && result.output.find(message) != std::string::npos;
    std::string first_line = result.output.substr(0, result.output.find('\n'));
    check.expect(ok, what + " (exit " + std::to_string(result.status) + ": " + first_line + ")");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_cli LANEMEAS CASES_DIR OUTPUT_DIR\n");
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    output = argv[3];
    Check check;
    std::printf("writing inputs to %s\n", output.c_str());
    write_cases();

    // sample
    Run result = run("sample --file " + path("cli_paired.txt") + " --clock 1 --bits 2,3 --threshold 0.6");
    check.expect(result.status == 0 && result.output == "10011110\n", "sample on rising edges: " + result.output.substr(0, 8));
    result = run("sample --file " + path("cli_single.txt") + " --clock 1 --bits 2,3");
    check.expect(result.status == 0 && result.output == "10011110\n", "singlescale layout is detected");
    result = run("sample --file " + path("cli_single.txt") + " --singlescale --clock 1 --bits 2,3");
    check.expect(result.status == 0 && result.output == "10011110\n", "singlescale layout by option");
    result = run("sample --file " + path("cli_paired.txt") + " --clock 1 --bits 2,3 --edge fall --delay 0.3e-9");
    check.expect(result.status == 0 && result.output == "011110\n", "sample on falling edges: " + result.output.substr(0, 6));
    result = run("sample --file " + path("cli_paired.txt") + " --clock 1 --bits 3,2 --from 2e-9");
    check.expect(result.status == 0 && result.output == "1101\n", "sample after 2 ns with columns swapped");

    // compare
    result = run("compare --sent " + path("cli_sent.txt") + " --received " + path("cli_received.txt"));
    check.expect(result.status == 0 && figure(result, "shift") == 3 && figure(result, "bits") == 180
                     && figure(result, "errors") == 2,
                 "compare finds shift 3, 180 bits, 2 errors");
    check.expect(figure(result, "longest_run") == 7, "and PRBS7's run of 7 among the bits compared");
    result = run("compare --sent " + path("cli_sent.txt") + " --received " + path("cli_inverted.txt"));
    check.expect(result.status == 0 && figure(result, "errors") > 50, "an inverted stream shows errors");
    expect_failure(check, "compare --sent " + path("cli_sent.txt") + " --received " + path("cli_received.txt")
                              + " --min-bits 500", "bits to compare", "compare below min-bits fails");
    expect_failure(check, "compare --sent " + path("cli_sent.txt") + " --received " + path("bad_bits.txt"),
                   "is not 0 or 1", "a stray character in a bit file fails");
    expect_failure(check, "compare --sent " + path("cli_sent.txt") + " --received " + path("empty.txt"),
                   "no bits", "an empty bit file fails");

    // eye
    result = run("eye --file " + path("cli_eye.txt") + " --col 1 --ui 500e-12 --from 1e-9 --to 29e-9 --level 0.6 --dump "
                 + output + "/cli_eye_fold.txt");
    check.expect(result.status == 0 && std::abs(figure(result, "eye_height_mv") - 800) < 0.5
                     && std::abs(figure(result, "eye_width_ui") - 0.92) < 1e-4
                     && std::abs(figure(result, "eye_phase_ui") - 0.55) < 0.011,
                 "eye 800 mV high, 0.92 UI wide, best at 0.55 UI");
    result = run("eye --file " + path("cli_eye.txt") + " --col 1 --ui 500e-12 --from 1e-9 --to 29e-9");
    check.expect(result.status == 0 && std::abs(figure(result, "eye_width_ui") - 0.92) < 1e-4,
                 "the default level is mid-swing");
    expect_failure(check, "eye --file " + path("cli_eye.txt") + " --col 2 --ui 500e-12 --from 1e-9",
                   "out of range", "eye on a missing column fails");
    expect_failure(check, "eye --file " + path("cli_eye.txt") + " --col 1 --from 1e-9", "--ui is required",
                   "eye without a UI fails");

    // margin
    result = run("margin --file " + path("cli_margin.txt") + " --data 1 --clock 2 --threshold 0.6");
    check.expect(result.status == 0 && std::abs(figure(result, "setup_ps") - 50) < 0.5
                     && std::abs(figure(result, "hold_ps") - 600) < 0.5,
                 "margin on rising edges: setup 50 ps, hold 600 ps");
    result = run("margin --file " + path("cli_margin.txt") + " --data 1 --clock 2 --threshold 0.6 --edge fall");
    check.expect(result.status == 0 && std::abs(figure(result, "setup_ps") - 550) < 0.5
                     && std::abs(figure(result, "hold_ps") - 100) < 0.5,
                 "margin on falling edges: setup 550 ps, hold 100 ps");
    for (std::string legs : {"2,3", "3,2"}) {
        result = run("margin --file " + path("cli_margin.txt") + " --data 1 --clock " + legs + " --threshold 0.6");
        check.expect(result.status == 0 && std::abs(figure(result, "setup_ps") - 50) < 0.5
                         && std::abs(figure(result, "hold_ps") - 100) < 0.5 && figure(result, "setup_col") == 2
                         && figure(result, "hold_col") == 3 && std::abs(figure(result, "setup_col3_ps") - 550) < 0.5
                         && figure(result, "margin_edges") == 10,
                     "margin over legs " + legs + ": setup 50 ps on column 2, hold 100 ps on column 3");
    }
    expect_failure(check, "margin --file " + path("cli_margin.txt") + " --data 1 --clock 2,4 --threshold 0.6",
                   "out of range", "margin with a missing leg column fails");
    expect_failure(check, "margin --file " + path("cli_margin.txt") + " --data 1 --clock 2,x --threshold 0.6",
                   "--clock", "margin with a garbled leg list fails");
    expect_failure(check, "margin --file " + path("cli_margin.txt") + " --data 1 --clock 2",
                   "--threshold is required", "margin without a threshold fails");
    expect_failure(check, "margin --file " + path("cli_margin.txt") + " --data 1 --clock 2 --threshold 0.6 --from 9e-9",
                   "no active clock edge", "margin with no clock edge fails");

    // pulsecheck
    std::string pulse = " --pulse 500e-12 --edge 40e-12 --start 100e-12";
    result = run("pulsecheck --ac " + path("cli_rc_ac.txt") + " --tran " + path("cli_rc_tran.txt") + pulse);
    check.expect(result.status == 0 && figure(result, "pulse_error_pct") < 0.5
                     && std::abs(figure(result, "pulse_peak_fft") - 0.9913) < 0.002
                     && std::abs(figure(result, "pulse_delay_fft_ps") - 225) < 2,
                 "RC pulse agrees with its S21");
    result = run("pulsecheck --ac " + path("cli_rc_ac.txt") + " --tran " + path("cli_rc_doubled.txt") + pulse);
    check.expect(result.status != 0 && figure(result, "pulse_error_pct") > 40, "a doubled transient fails the tolerance");
    expect_failure(check, "pulsecheck --ac " + path("cli_rc_tran.txt") + " --tran " + path("cli_rc_tran.txt") + pulse,
                   "freq, re(S21) and im(S21)", "a two-column ac file fails");

    // garbled and missing files
    std::string sample = "sample --clock 1 --bits 2 --file ";
    expect_failure(check, sample + path("missing.txt"), "cannot open", "a missing file fails");
    expect_failure(check, sample + path("bad_number.txt"), "is not a number", "a non-number fails");
    expect_failure(check, sample + path("bad_columns.txt"), "columns where line", "unequal columns fail");
    expect_failure(check, sample + path("bad_time.txt"), "time does not increase", "time going back fails");
    expect_failure(check, sample + path("short.txt"), "at least 2 are needed", "a single row fails");
    expect_failure(check, sample + path("header.txt"), "header is not accepted", "a vector name header fails");
    expect_failure(check, sample + path("cli_paired.txt") + " --paired --singlescale", "exclude each other",
                   "two layouts at once fail");
    expect_failure(check, sample + path("cli_paired.txt") + " --edge up", "rise or fall", "an unknown edge fails");
    expect_failure(check, sample + path("cli_paired.txt") + " --threshold high", "is not a number",
                   "a threshold that is not a number fails");
    expect_failure(check, sample + path("cli_paired.txt") + " --window 3", "unknown option", "an unknown option fails");
    expect_failure(check, "sample --file " + path("cli_paired.txt") + " --bits 2", "--clock is required",
                   "sample without a clock fails");
    expect_failure(check, "resample", "unknown command", "an unknown command fails");

    return check.finish();
}
