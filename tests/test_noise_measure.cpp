#include "noise.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba;

namespace {

const double pi = 3.14159265358979323846;

// SYNTHETIC OSCILLATOR

// A 6.4 GHz sine whose phase steps by gain(angle) * charge at each kick of the train, sampled at 50 points a
// cycle. The angle is the sine's own phase just before the kick.
struct Kicked {
    std::vector<double> t;
    std::vector<double> v;
    std::vector<double> angles;
    std::vector<double> steps;
};

template <typename Gain>
Kicked kicked_sine(const KickTrain& train, Gain gain) {
    const double f = 6.4e9, dt = 1.0 / (50.0 * f);
    const double stop = train.first + (train.count + 0.6) * train.spacing;
    Kicked wave;
    std::vector<double> kick_phase;
    double offset = 0.0;
    for (int k = 0; k < train.count; ++k) {
        double kick = train.first + k * train.spacing;
        double angle = std::fmod(2.0 * pi * f * kick + offset, 2.0 * pi);
        double charge = (k % 2 == 0) ? train.charge : -train.charge;
        double step = gain(angle) * charge;
        wave.angles.push_back(angle);
        wave.steps.push_back(step);
        offset += step;
        kick_phase.push_back(offset);
    }
    for (int n = 0; n * dt < stop; ++n) {
        double t = n * dt, phase = 0.0;
        for (int k = 0; k < train.count; ++k)
            if (t >= train.first + k * train.spacing)
                phase = kick_phase[k];
        wave.t.push_back(t);
        wave.v.push_back(0.5 * std::sin(2.0 * pi * f * t + phase));
    }
    return wave;
}

KickTrain golden_train(int count) {
    const double period = 1.0 / 6.4e9;
    return {6e-9 + 0.37 * period, 8.618 * period, 10e-15, count};
}

// ISF

void phase_steps_of_a_sine() {
    const double period = 1.0 / 6.4e9;
    KickTrain train = golden_train(32);
    auto gain = [](double angle) { return 1e12 * std::cos(angle) + 2e11; };
    Kicked wave = kicked_sine(train, gain);
    std::vector<KickStep> steps = kick_steps(wave.t, wave.v, period, train, 3.0 * period);

    CHECK(steps.size() == 32);
    for (std::size_t k = 0; k < steps.size() && k < wave.steps.size(); ++k) {
        CHECK_NEAR(steps[k].phase_step, wave.steps[k], 5e-5);
        double error = std::remainder(steps[k].angle - wave.angles[k], 2.0 * pi);
        CHECK_NEAR(error, 0.0, 1e-3);
        CHECK_NEAR(steps[k].charge, (k % 2 == 0) ? 10e-15 : -10e-15, 1e-30);
    }

    // An advance at the top of the cosine, a delay at its bottom
    for (const KickStep& step : steps) {
        if (std::cos(step.angle) > 0.9)
            CHECK(step.phase_step / step.charge > 0.0);
        if (std::cos(step.angle) < -0.9)
            CHECK(step.phase_step / step.charge < 0.0);
    }

    Sensitivity sensitivity = fit_sensitivity(steps, 5);
    CHECK_NEAR(sensitivity.dc, 2e11, 0.01e11);
    CHECK_NEAR(sensitivity.cosine[0], 1e12, 0.01e12);
    CHECK_NEAR(sensitivity.sine[0], 0.0, 0.01e12);
    CHECK_NEAR(sensitivity.rms(), std::sqrt(0.5e24 + 4e22), 0.01e12);
    CHECK(fit_residual_rms(sensitivity, steps) < 0.01e12);
}

void sensitivity_series() {
    Sensitivity sensitivity;
    sensitivity.dc = 1.0;
    sensitivity.cosine = {0.0, 2.0};
    sensitivity.sine = {3.0, 0.0};
    CHECK_NEAR(sensitivity.at(0.0), 3.0, 1e-12);
    CHECK_NEAR(sensitivity.at(pi / 2), 1.0 + 3.0 - 2.0, 1e-12);
    CHECK_NEAR(sensitivity.rms(), std::sqrt(1.0 + 2.0 + 4.5), 1e-12);
}

void kicks_that_cannot_be_read() {
    const double period = 1.0 / 6.4e9;
    KickTrain train = golden_train(32);
    Kicked wave = kicked_sine(train, [](double) { return 0.0; });

    // A flat trace has no crossings, and a trace that stops early cannot show the last kick
    std::vector<double> flat(wave.t.size(), 0.3);
    CHECK_THROWS(kick_steps(wave.t, flat, period, train, 3.0 * period), "no rising crossing");
    std::vector<double> t_short(wave.t.begin(), wave.t.begin() + wave.t.size() / 2);
    std::vector<double> v_short(wave.v.begin(), wave.v.begin() + wave.v.size() / 2);
    CHECK_THROWS(kick_steps(t_short, v_short, period, train, 3.0 * period), "ends before");

    // A period far from the waveform's own puts crossings out of step
    CHECK_THROWS(kick_steps(wave.t, wave.v, 1.3 * period, train, 3.0 * period), "out of step");

    // Kicks bunched in one part of the cycle leave the series free elsewhere
    std::vector<KickStep> bunched;
    for (int k = 0; k < 20; ++k)
        bunched.push_back({0.0, 1e-15, 0.05 * k, 1e-3});
    CHECK_THROWS(fit_sensitivity(bunched, 5), "gap");
    CHECK_THROWS(fit_sensitivity(std::vector<KickStep>(5, KickStep{0.0, 1e-15, 1.0, 1e-3}), 5), "too few");
}

void frozen_points_follow_the_cycle() {
    const double f = 6.4e9, period = 1.0 / f, dt = period / 100.0;
    std::vector<double> t, vp, vn;
    for (int n = 0; n < 2000; ++n) {
        t.push_back(n * dt);
        vp.push_back(0.6 + 0.4 * std::sin(2.0 * pi * f * n * dt - 0.3));
        vn.push_back(0.6 - 0.4 * std::sin(2.0 * pi * f * n * dt - 0.3));
    }
    std::vector<FrozenPoint> points = frozen_points(t, vp, vn, 15.0 * period, period, 8);
    CHECK(points.size() == 8);
    for (const FrozenPoint& point : points) {
        CHECK_NEAR(point.vp, 0.6 + 0.4 * std::sin(point.angle), 2e-3);
        CHECK_NEAR(point.vn, 0.6 - 0.4 * std::sin(point.angle), 2e-3);
    }
    CHECK_THROWS(frozen_points(t, vp, vn, 0.5 * period, period, 8), "no whole cycle");
}

// HAJIMIRI'S SUM

std::vector<double> even_angles(int count) {
    std::vector<double> angles;
    for (int k = 0; k < count; ++k)
        angles.push_back(2.0 * pi * k / count);
    return angles;
}

void known_isf_gives_known_noise() {
    // g = G sin at tp, so Gamma_rms = qmax G / sqrt 2, and L = Gamma_rms^2 S / (2 qmax^2 w^2)
    const double g = 1.5e12, density = 1e-22, qmax = 0.6e-12;
    Sensitivity sensitivity;
    sensitivity.cosine = {0.0};
    sensitivity.sine = {g};
    std::vector<double> angles = even_angles(16);
    std::vector<NodeNoise> into_tp(16, NodeNoise{density, 0.0, density});
    OscillatorNoise noise = oscillator_noise(sensitivity, angles, into_tp, {}, 1e5);
    const double gamma_rms = qmax * g / std::sqrt(2.0), omega = 2.0 * pi * 1e6;
    const double expected = gamma_rms * gamma_rms * density / (2.0 * qmax * qmax * omega * omega);
    CHECK_NEAR(noise.ssb(1e6) / expected, 1.0, 1e-9);
    CHECK_NEAR(noise.ssb(2e6) / expected, 0.25, 1e-9);
    CHECK_NEAR(dbc(noise.ssb(1e6)), 10.0 * std::log10(expected), 1e-9);
    CHECK_NEAR(noise.flicker, 0.0, 1e-30);

    // The same source into tn sees the sensitivity half a cycle on, the same rms
    std::vector<NodeNoise> into_tn(16, NodeNoise{0.0, density, density});
    CHECK_NEAR(oscillator_noise(sensitivity, angles, into_tn, {}, 1e5).white / noise.white, 1.0, 1e-9);
}

void correlation_of_the_two_nodes() {
    // With gn = -gp, a current between the nodes drives the phase twice as hard as one node, so four
    // times the PSD, and two independent sources of the same size give twice the PSD
    Sensitivity sensitivity;
    sensitivity.cosine = {0.0};
    sensitivity.sine = {1e12};
    std::vector<double> angles = even_angles(16);
    const double density = 1e-22;
    auto drive = [&](NodeNoise noise) {
        return oscillator_noise(sensitivity, angles, std::vector<NodeNoise>(16, noise), {}, 1e5).white;
    };
    double single = drive({density, 0.0, density});
    double across = drive({density, density, 0.0});
    double apart = drive({density, density, 2.0 * density});
    double together = drive({density, density, 4.0 * density});
    CHECK_NEAR(across / single, 4.0, 1e-9);
    CHECK_NEAR(apart / single, 2.0, 1e-9);
    CHECK_NEAR(together / single, 0.0, 1e-9);
    CHECK_NEAR(phase_drive({density, density, 0.0}, 2.0, -1.0), density * 9.0, 1e-30);
}

void flicker_through_the_dc_term() {
    // A slow source into tp with dc sensitivity G0 gives a drive of G0^2 S f, and the 1/f^3 corner
    // is the flicker corner scaled by (G0/g_rms)^2 as in Hajimiri's relation
    const double g0 = 2e11, g1 = 1e12, density = 1e-22, corner = 1e6;
    Sensitivity sensitivity;
    sensitivity.dc = g0;
    sensitivity.cosine = {0.0};
    sensitivity.sine = {g1};
    std::vector<double> angles = even_angles(16);
    std::vector<NodeNoise> white(16, NodeNoise{density, 0.0, density});
    const double f_flicker = 1e5, flicker_density = density * corner / f_flicker;
    std::vector<std::vector<NodeNoise>> flicker{std::vector<NodeNoise>(16, {flicker_density, 0.0, flicker_density})};
    OscillatorNoise noise = oscillator_noise(sensitivity, angles, white, flicker, f_flicker);
    CHECK_NEAR(noise.flicker / (g0 * g0 * flicker_density * f_flicker), 1.0, 1e-9);
    CHECK_NEAR(noise.corner_hz() / (corner * g0 * g0 / sensitivity.rms() / sensitivity.rms()), 1.0, 1e-9);

    // A slow current between the nodes meets gp - gn, whose dc part is zero
    std::vector<std::vector<NodeNoise>> across{std::vector<NodeNoise>(16, {flicker_density, flicker_density, 0.0})};
    CHECK_NEAR(oscillator_noise(sensitivity, angles, white, across, f_flicker).flicker, 0.0, 1e-9 * noise.flicker);
}

void slow_transfer_takes_the_larger_node() {
    // Opposite signs, larger into tp and then larger into tn
    Transfer first = slow_transfer({4.0, 1.0, 1.0});
    CHECK_NEAR(first.p, 2.0, 1e-12);
    CHECK_NEAR(first.n, -1.0, 1e-12);
    Transfer second = slow_transfer({1.0, 4.0, 1.0});
    CHECK_NEAR(second.p, -1.0, 1e-12);
    CHECK_NEAR(second.n, 2.0, 1e-12);
    Transfer same = slow_transfer({1.0, 4.0, 9.0});
    CHECK_NEAR(same.p, 1.0, 1e-12);
    CHECK_NEAR(same.n, 2.0, 1e-12);
    Transfer none = slow_transfer({0.0, 0.0, 0.0});
    CHECK(none.p == 0.0 && none.n == 0.0);
}

void oscillator_noise_refuses_short_input() {
    Sensitivity sensitivity;
    sensitivity.sine = {1e12};
    sensitivity.cosine = {0.0};
    std::vector<double> angles = even_angles(16);
    CHECK_THROWS(oscillator_noise(sensitivity, angles, std::vector<NodeNoise>(15, {1.0, 0.0, 1.0}), {}, 1e5),
                 "every frozen point");
    CHECK_THROWS(oscillator_noise(sensitivity, angles, std::vector<NodeNoise>(16, {0.0, 0.0, 0.0}), {}, 1e5),
                 "not positive");
    CHECK_THROWS(dbc(0.0), "dB");
}

// SPECTRA

void white_and_corner_of_a_spectrum() {
    const double white = 1e-22, corner = 2e5;
    std::vector<double> f, psd;
    for (int k = 0; k <= 30; ++k) {
        f.push_back(1e3 * std::pow(10.0, k / 5.0));
        psd.push_back(white * (1.0 + corner / f.back()));
    }
    WhiteCorner fit = fit_white_corner(f, psd, 1e4, 1e7, 1e8);
    CHECK_NEAR(fit.white / white, 1.0, 0.01);
    CHECK_NEAR(fit.corner / corner, 1.0, 0.03);
    CHECK_NEAR(fit.psd(1e4) / (white * 21.0), 1.0, 0.03);

    WhiteCorner pulse = windowed(fit, 0.03);
    CHECK_NEAR(pulse.white / (0.03 * fit.white), 1.0, 1e-12);
    CHECK_NEAR(pulse.corner / (0.03 * fit.corner), 1.0, 1e-12);
    WhiteCorner both = add({1.0, 100.0}, {3.0, 0.0});
    CHECK_NEAR(both.white, 4.0, 1e-12);
    CHECK_NEAR(both.corner, 25.0, 1e-12);
    WhiteCorner reversed = add({3.0, 0.0}, {1.0, 100.0});
    CHECK_NEAR(reversed.corner, 25.0, 1e-12);

    CHECK_THROWS(windowed(fit, 0.0), "duty");
    CHECK_THROWS(windowed(fit, 1.5), "duty");
    CHECK_THROWS(fit_white_corner(f, psd, 1e7, 1e4, 1e8), "out of order");
    CHECK_THROWS(fit_white_corner(f, psd, 1e2, 1e3, 1.2e3), "white band");
    std::vector<double> negative = psd;
    negative[3] = -1e-22;
    CHECK_THROWS(fit_white_corner(f, negative, 1e4, 1e7, 1e8), "not positive");
}

// EDGE JITTER

void edge_jitter_of_switching_nodes() {
    // 1e-22 A^2/Hz over 60 ps into 100 uA gives sigma^2 = 3e-31 s^2, one sample each 5 ns
    SwitchingNode node{"q", 1e-22, 1e-21, 1e-4, 1e10, 0.6};
    WhiteCorner one = edge_jitter({node}, 200e6, 1e5);
    CHECK_NEAR(one.white / 3e-33, 1.0, 1e-9);
    const double flicker = 1e-21 * 1e5 * 60e-12 * 60e-12 / 1e-8;
    CHECK_NEAR(one.corner / (flicker / 3e-33), 1.0, 1e-9);

    // Twice the current gives a quarter, and two nodes add
    SwitchingNode strong{"out", 1e-22, 0.0, 2e-4, 1e10, 0.6};
    WhiteCorner two = edge_jitter({node, strong}, 200e6, 1e5);
    CHECK_NEAR(two.white / 3.75e-33, 1.0, 1e-9);
    CHECK_NEAR(edge_jitter({strong, node}, 200e6, 1e5).white, two.white, 1e-45);

    SwitchingNode dead{"dead", 1e-22, 0.0, 0.0, 1e10, 0.6};
    CHECK_THROWS(edge_jitter({node, dead}, 200e6, 1e5), "dead");
    CHECK_THROWS(edge_jitter({}, 200e6, 1e5), "no switching");
}

// LOGS

void log_reading() {
    std::vector<std::string> lines = read_lines(cases + "/noise_log_good.txt");
    CHECK_NEAR(log_figure(lines, "isf_period_s", "log"), 1.58e-10, 1e-22);
    CHECK_NEAR(log_figure(lines, "isf_kicks", "log"), 32.0, 0.0);
    auto records = log_records(lines, "pump_noise");
    CHECK(records.size() == 2);
    if (records.size() == 2) {
        CHECK(records[0].size() == 3 && records[0][0] == "on");
        CHECK_NEAR(parse_number(records[1][2], "density"), 2.5e-12, 1e-24);
    }

    CHECK_THROWS(log_figure(lines, "isf_kick_first_s", "log"), "holds no isf_kick_first_s");
    std::vector<std::string> garbled = read_lines(cases + "/noise_log_garbled.txt");
    CHECK_THROWS(log_figure(garbled, "isf_period_s", "log"), "not a number");
    CHECK_THROWS(parse_number(log_records(garbled, "pump_noise").at(0).at(2), "density"), "not a number");
    CHECK_THROWS(read_lines(cases + "/noise_log_missing.txt"), "cannot open");
    CHECK_THROWS(read_lines(cases + "/noise_log_empty.txt"), "empty");
}

void frozen_noise_log() {
    FrozenNoise noise = read_frozen_noise(read_lines(cases + "/noise_frozen_good.txt"), "good");
    CHECK_NEAR(noise.fosc, 6.4e9, 1.0);
    CHECK_NEAR(noise.f_flicker, 1e5, 1e-6);
    CHECK(noise.angles.size() == 4 && noise.white.size() == 4);
    if (noise.angles.size() == 4)
        CHECK_NEAR(noise.angles[1], pi / 2, 1e-12);
    if (noise.white.size() == 4) {
        CHECK_NEAR(noise.white[2].p, 1e-22, 1e-30);
        CHECK_NEAR(noise.white[2].sum, 4e-22, 1e-30);
    }
    CHECK(noise.devices.size() == 1 && noise.flicker.size() == 1);
    if (noise.flicker.size() == 1 && noise.flicker[0].size() == 4) {
        CHECK_NEAR(noise.flicker[0][3].p, 8e-22, 1e-30);
        CHECK_NEAR(noise.flicker[0][3].n, 0.0, 1e-30);
    }

    CHECK_THROWS(read_frozen_noise(read_lines(cases + "/noise_frozen_missing.txt"), "missing"), "lacks an output");
    CHECK_THROWS(read_frozen_noise(read_lines(cases + "/noise_frozen_twice.txt"), "twice"), "given twice");
    CHECK_THROWS(read_frozen_noise(read_lines(cases + "/noise_frozen_bad_point.txt"), "bad"), "not a point");
    CHECK_THROWS(read_frozen_noise(read_lines(cases + "/noise_log_good.txt"), "other"), "vco_noise_fosc_hz");
}

void switching_node_log() {
    double f_flicker = 0.0;
    std::vector<SwitchingNode> nodes =
        read_switching_nodes(read_lines(cases + "/noise_edges_good.txt"), "good", f_flicker);
    CHECK_NEAR(f_flicker, 1e5, 1e-6);
    CHECK(nodes.size() == 2);
    if (nodes.size() == 2) {
        CHECK(nodes[0].name == "q");
        CHECK_NEAR(nodes[0].white, 1e-22, 1e-30);
        CHECK_NEAR(nodes[0].flicker, 8e-22, 1e-30);
        CHECK_NEAR(nodes[0].current, 2.5e-4, 1e-12);
        CHECK_NEAR(nodes[0].slew, 1.8e10, 1.0);
        CHECK_NEAR(nodes[1].flicker, 0.0, 1e-30);
    }
    CHECK_THROWS(read_switching_nodes(read_lines(cases + "/noise_edges_short.txt"), "short", f_flicker), "3 named");
    CHECK_THROWS(read_switching_nodes(read_lines(cases + "/noise_log_garbled.txt"), "garbled", f_flicker),
                 "edge_fflicker_hz");
}

}  // namespace

int main(int argc, char** argv) {
    cases = argc > 1 ? argv[1] : "tests/cases";
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"phase_steps_of_a_sine", phase_steps_of_a_sine},
        {"sensitivity_series", sensitivity_series},
        {"kicks_that_cannot_be_read", kicks_that_cannot_be_read},
        {"frozen_points_follow_the_cycle", frozen_points_follow_the_cycle},
        {"known_isf_gives_known_noise", known_isf_gives_known_noise},
        {"correlation_of_the_two_nodes", correlation_of_the_two_nodes},
        {"flicker_through_the_dc_term", flicker_through_the_dc_term},
        {"slow_transfer_takes_the_larger_node", slow_transfer_takes_the_larger_node},
        {"oscillator_noise_refuses_short_input", oscillator_noise_refuses_short_input},
        {"white_and_corner_of_a_spectrum", white_and_corner_of_a_spectrum},
        {"edge_jitter_of_switching_nodes", edge_jitter_of_switching_nodes},
        {"log_reading", log_reading},
        {"frozen_noise_log", frozen_noise_log},
        {"switching_node_log", switching_node_log},
    };

    return run_tests(tests);
}
