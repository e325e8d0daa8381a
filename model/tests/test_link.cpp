// Link timing tests
#include <algorithm>
#include <string>
#include <utility>
#include <vector>

#include "check.h"
#include "link.h"

using namespace model;

namespace {

const double ps = 1e-12;

struct Run {
    double early = 0, late = 0;
    long bits = 0, errors = 0, aperture = 0;
};

// Mission PRBS on every lane at code 16 for a few hundred words
Run mission(const Tables& tables, double clock_shift, const Environment& environment, int lane = 3)
{
    Settings settings;
    settings.jitter_rms = 0;
    settings.noise_rms = 0;
    settings.package_skew = 0;
    Link link(tables, settings, environment);
    link.clock_shift = clock_shift;
    WordInputs in;
    in.code.fill(16);
    in.pu_code = 16;
    in.pd_code = 14;
    Random data(11);
    for (int w = 0; w < 400; ++w) {
        for (auto& word : in.tx)
            word = static_cast<std::uint16_t>(data.next());
        link.measure(w >= 10);
        link.step(in);
    }
    Run run;
    run.early = link.stats(lane).early;
    run.late = link.stats(lane).late;
    run.bits = link.stats(lane).bits;
    run.errors = link.stats(lane).errors;
    run.aperture = link.stats(lane).aperture_hits;
    return run;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_link CASES\n");
        return 2;
    }
    std::printf("loading %s\n", argv[1]);
    Tables tables = load_tables(argv[1]);
    Check check;
    Environment still;

    // Data crossings at the sampler: rise n UI + 668.5 ps, fall n UI + 697.5 ps; the sampler
    // decides on edges up to 30 ps (rise) and 10 ps (fall) after the clock crossing, so they count
    // at 638.5 and 687.5 ps; sampling at m UI + 940 ps (CKP) and 944 ps (CKN); both neighbours
    // rising move the crossings by -2.5 ps (rise) and +3.04 ps (fall).
    std::printf("running the mission at the nominal clock\n");
    Run nominal = mission(tables, 0, still);
    check.near(nominal.early / ps, 249.46, 0.1, "early margin at the nominal clock");
    check.near(nominal.late / ps, 192.0, 0.1, "late margin at the nominal clock");
    check.expect(nominal.bits > 5000 && nominal.errors == 0, "no errors in " + std::to_string(nominal.bits) + " bits");

    // Without the flip delays the crossings count where they arrive, and with the two swapped
    // the rise counts at 658.5 ps and the fall at 667.5 ps.
    std::printf("running the mission without the flip delays and with them swapped\n");
    Tables no_flip = tables;
    no_flip.sampler.flip_rise = no_flip.sampler.flip_fall = 0;
    Run arrival = mission(no_flip, 0, still);
    check.near(arrival.early / ps, 239.46, 0.1, "early margin with no flip delay");
    check.near(arrival.late / ps, 222.0, 0.1, "late margin with no flip delay");
    Tables swapped = tables;
    std::swap(swapped.sampler.flip_rise, swapped.sampler.flip_fall);
    Run reversed = mission(swapped, 0, still);
    check.near(reversed.early / ps, 269.46, 0.1, "early margin with the flips swapped");
    check.near(reversed.late / ps, 212.0, 0.1, "late margin with the flips swapped");

    std::printf("running the mission with the clock 100 ps late\n");
    Run late = mission(tables, 100 * ps, still);
    check.near(late.early / ps, 349.46, 0.1, "a late clock widens the early margin");
    check.near(late.late / ps, 92.0, 0.1, "and narrows the late margin");

    // A late margin of 1 ps lies inside the 4 ps aperture: counted as errors, though the
    // level sampled is still right.
    std::printf("running the mission with the clock 191 ps late\n");
    Run edge = mission(tables, 191 * ps, still);
    check.near(edge.late / ps, 1.0, 0.1, "late margin of 1 ps");
    check.expect(edge.aperture > 0 && edge.errors == edge.aperture,
                 "edges inside the aperture count as errors: " + std::to_string(edge.aperture));

    std::printf("running the mission with the clock 300 ps late\n");
    Run wrong = mission(tables, 300 * ps, still);
    check.expect(wrong.errors > wrong.bits / 10, "sampling in the next bit gives errors: " + std::to_string(wrong.errors));
    check.near(wrong.late / ps, -108.0, 0.1, "and a late margin 108 ps past the crossing");
    check.near(wrong.early / ps, 549.46, 0.1, "and an early margin of 549.46 ps");

    // Data and clock tables move alike, so the margins ride through a ramp and a step. The
    // driver's impedance moves too, and the smaller swing lets crosstalk shift a crossing by
    // about 0.1 ps.
    Environment moving;
    moving.ramp_start = 50;
    moving.ramp_length = 200;
    moving.ramp_delta_c = 100;
    moving.step_at = 150;
    moving.step_delta_v = -0.06;
    std::printf("running the mission through a ramp and a step\n");
    Run drift = mission(tables, 0, moving);
    check.near(drift.early / ps, 249.46, 0.5, "early margin through the ramp and step");
    check.near(drift.late / ps, 192.0, 0.5, "late margin through the ramp and step");

    // 1010 term
    // The unit table's 100 ps ramps settle within a bit, so no edge gets any of the term.
    {
        Settings settings;
        Link link(tables, settings, still);
        check.near(link.alternating_start(true), link.pulse_start(true), 1e-9, "settled ramps start 1010 like the pulse");
        check.near(link.history_weight(true, 0.4), 0, 1e-12, "and add none of the 1010 term");
    }

    // Linear 800 ps rises and 700 ps falls overlap under 1010. A lone rise crosses mid-rail 400 ps
    // after its launch, so half a bit before, it has covered 150/800 of the swing.
    {
        const double step = 1e-12;
        Tables slow = tables;
        slow.edges.step = step;
        slow.edges.start = 0;
        const int samples = 5000;
        slow.edges.rise.assign(samples, 0);
        slow.edges.fall.assign(samples, 0);
        slow.edges.cross_rise.assign(samples, 0);
        slow.edges.cross_fall.assign(samples, 0);
        auto ramp = [](double t, double length) { return std::clamp(t / length, 0.0, 1.0); };
        for (int i = 0; i < samples; ++i) {
            slow.edges.rise[i] = 0.3 + 0.6 * ramp(i * step, 800 * ps);
            slow.edges.fall[i] = 0.9 - 0.6 * ramp(i * step, 700 * ps);
        }
        Settings settings;
        Link link(slow, settings, still);

        // the same patterns summed ramp by ramp
        auto start = [&](bool rising, double high, double period) {
            const int periods = 12;
            auto level = [&](double t) {
                double v = 0;
                for (int k = 0; k < periods; ++k)
                    v += ramp(t - k * period, 800 * ps) - ramp(t - k * period - high, 700 * ps);
                return v;
            };
            double from = (periods - 1) * period + (rising ? 0 : high);
            double t = from;
            while ((rising ? level(t) < 0.5 : level(t) > 0.5) && t < from + period)
                t += 0.01 * ps;
            return rising ? level(t - 250 * ps) : 1 - level(t - 250 * ps);
        };
        double pulse_rise = start(true, 1.05e-9, 3.8e-9), alternating_rise = start(true, 500 * ps, 1000 * ps);
        double pulse_fall = start(false, 1.05e-9, 3.8e-9), alternating_fall = start(false, 500 * ps, 1000 * ps);
        check.near(pulse_rise, 150.0 / 800, 1e-3, "a lone rise starts 150/800 of the swing up");
        check.near(link.pulse_start(true), pulse_rise, 2e-3, "pulse start of a rise");
        check.near(link.alternating_start(true), alternating_rise, 2e-3, "1010 start of a rise");
        check.near(link.pulse_start(false), pulse_fall, 2e-3, "pulse start of a fall");
        check.near(link.alternating_start(false), alternating_fall, 2e-3, "1010 start of a fall");
        check.expect(alternating_rise > pulse_rise + 0.05, "a 1010 rise starts nearer mid-rail than the pulse's");
        check.near(link.history_weight(true, link.alternating_start(true)), 1, 1e-9, "a 1010 rise takes the whole term");
        check.near(link.history_weight(true, link.pulse_start(true)), 0, 1e-9, "the pulse's rise takes none");
        check.near(link.history_weight(true, 0.5 * (pulse_rise + alternating_rise)), 0.5, 2e-3, "halfway takes half");
        check.near(link.history_weight(true, 0.0), 0, 1e-12, "a start below the pulse's is held at none");
        check.near(link.history_weight(false, link.alternating_start(false)), 1, 1e-9, "a 1010 fall takes the fall's whole term");
        check.near(alternating_fall, 0.3929, 1e-3, "a 1010 fall starts 0.39 of the swing down");
        check.expect(link.history_weight(false, link.alternating_start(true)) < 0.9, "the rise's start is not the fall's");

        // An earlier rise under short runs narrows the late margin and leaves the early one
        std::printf("running the mission on 800 ps edges with and without a 40 ps rise term\n");
        slow.rx_history = {0, 0};
        Run none = mission(slow, 0, still);
        slow.rx_history = {-40 * ps, 0};
        Run earlier = mission(slow, 0, still);
        slow.rx_history = {40 * ps, 0};
        Run later = mission(slow, 0, still);
        std::printf("late margins %.2f, %.2f and %.2f ps, early %.2f, %.2f and %.2f ps\n", none.late / ps,
                    earlier.late / ps, later.late / ps, none.early / ps, earlier.early / ps, later.early / ps);
        check.expect(earlier.late < none.late - 5 * ps && earlier.late > none.late - 40.01 * ps,
                     "a -40 ps rise term takes 5 to 40 ps of late margin");
        check.expect(later.early < none.early - 5 * ps && later.early > none.early - 40.01 * ps,
                     "a +40 ps rise term takes 5 to 40 ps of early margin");
    }

    // word alignment and faults
    {
        Settings settings;
        Link link(tables, settings, still);
        link.fault[5] = Fault::stuck_high;
        link.fault[6] = Fault::stuck_low;
        WordInputs in;
        in.code.fill(16);
        int aligned = 0, shifted = 0;
        for (int w = 0; w < 40; ++w) {
            for (int lane = 0; lane < lane_count; ++lane)
                in.tx[lane] = static_cast<std::uint16_t>(0x1234 * (w + 1) + 77 * lane);
            link.step(in);
            if (w < 8)
                continue;
            std::uint16_t expected = static_cast<std::uint16_t>(0x1234 * (w - 2) + 77 * 2);
            aligned += link.rx_word(2, link.bit_offset[2]) == expected;
            shifted += link.rx_word(2, (link.bit_offset[2] + 2) % 16) == expected;
            check.expect(link.rx_word(5, 0) == 0xffff && link.rx_word(6, 3) == 0, "stuck lanes read constant words");
        }
        check.expect(aligned == 32, "a slip equal to the lane's offset gives the sent word three words late");
        check.expect(shifted == 0, "any other slip does not");
    }

    // A parked clock drops its words from the RX stream, and the RX word clock misses them
    {
        Settings settings;
        Link link(tables, settings, still);
        WordInputs in;
        in.code.fill(16);
        std::vector<std::uint16_t> carried;
        int matched = 0, checked = 0, missed = 0;
        for (int w = 0; w < 40; ++w) {
            in.clock_parked = w >= 12 && w < 15;
            for (int lane = 0; lane < lane_count; ++lane)
                in.tx[lane] = static_cast<std::uint16_t>(0x1234 * (w + 1) + 77 * lane);
            if (!in.clock_parked)
                carried.push_back(in.tx[2]);
            link.step(in);
            missed += !link.rx_ticked();
            const long r = link.rx_word_clock();
            if (w < 8 || !link.rx_ticked())
                continue;
            ++checked;
            matched += link.rx_word(2, link.bit_offset[2]) == carried[r - 4];
        }
        check.expect(missed == 3 && link.rx_word_clock() == 37, "three parked words, three RX word clocks missed");
        check.expect(matched == checked && checked == 29,
                     "the RX stream skips the parked words: " + std::to_string(matched) + " of " +
                         std::to_string(checked));
    }

    // A lane that is off reads 0, Valid's front end stays on, and the lane reads right once on
    {
        Settings settings;
        Link link(tables, settings, still);
        WordInputs in;
        in.code.fill(16);
        int off_zero = 0, on_right = 0, valid_right = 0;
        for (int w = 0; w < 40; ++w) {
            in.lanes_on = w < 20 || w > 24;
            for (int lane = 0; lane < lane_count; ++lane)
                in.tx[lane] = static_cast<std::uint16_t>(0x5a5a ^ (0x1234 * (w + 1) + 77 * lane));
            link.step(in);
            const int sent = w - 3;
            const auto word = [&](int lane) {
                return static_cast<std::uint16_t>(0x5a5a ^ (0x1234 * (sent + 1) + 77 * lane));
            };
            if (sent >= 20 && sent <= 23)
                off_zero += link.rx_word(2, link.bit_offset[2]) == 0;
            if (sent >= 25)
                on_right += link.rx_word(2, link.bit_offset[2]) == word(2);
            if (sent >= 8)
                valid_right += link.rx_word(valid_lane, link.bit_offset[valid_lane]) == word(valid_lane);
        }
        check.expect(off_zero == 4, "words sampled with the lane off read 0: " + std::to_string(off_zero) + " of 4");
        check.expect(on_right == 12, "the lane reads right again once on: " + std::to_string(on_right) + " of 12");
        check.expect(valid_right == 29, "Valid reads right throughout: " + std::to_string(valid_right) + " of 29");
    }

    // worst margins, unequal values in both orders
    {
        LaneStats first, second, silent;
        first.crossings = second.crossings = 10;
        first.early = 10 * ps;
        first.late = 30 * ps;
        second.early = 20 * ps;
        second.late = 5 * ps;
        silent.early = silent.late = 1 * ps;
        Worst forward = worst_margins({first, second, silent});
        Worst backward = worst_margins({silent, second, first});
        check.expect(forward.early == 10 * ps && forward.early_lane == 0, "worst early from the first lane");
        check.expect(forward.late == 5 * ps && forward.late_lane == 1, "worst late from the second lane");
        check.expect(backward.early == 10 * ps && backward.early_lane == 2, "worst early, lanes reversed");
        check.expect(backward.late == 5 * ps && backward.late_lane == 1, "worst late, lanes reversed");
        check.throws([&] { worst_margins({silent}); }, "no crossing at all fails");
    }

    // calibration comparator through the link
    {
        Settings settings;
        settings.zq_tolerance = 0;
        settings.zcal_offset = 0;
        Link link(tables, settings, still);
        check.expect(!link.zcal_comp(false, false, 10, 0), "pull-up code 10 is too weak: node below mid-rail");
        check.expect(link.zcal_comp(false, false, 22, 0), "pull-up code 22 is too strong: node above mid-rail");
        check.expect(!link.zcal_comp(false, true, 22, 0), "swap inverts the reading");
        check.expect(link.zcal_comp(true, false, 16, 10), "pull-down code 10 is too weak: node above mid-rail");
        check.expect(!link.zcal_comp(true, false, 16, 20), "pull-down code 20 is too strong: node below mid-rail");
    }
    return check.finish();
}
