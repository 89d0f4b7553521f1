#pragma once

#include <string>
#include <vector>

namespace timba {

// Every power spectral density here is one-sided, per Hz.

// IMPULSE SENSITIVITY

struct KickTrain {
    double first;    // s, centre of the first kick
    double spacing;  // s
    double charge;   // C, of the first kick, alternating in sign from kick to kick
    int count;
};

struct KickStep {
    double time;        // s
    double charge;      // C
    double angle;       // rad, 0 to 2 pi, from a rising zero crossing of the differential voltage
    double phase_step;  // rad, positive for an advance
};

// Zero crossings of both directions before and after each kick are fitted with one period and a time
// shift across the kick. Crossings within `settle` after a kick are skipped.
std::vector<KickStep> kick_steps(const std::vector<double>& t, const std::vector<double>& v, double period,
                                 const KickTrain& train, double settle);

// Phase sensitivity to charge, dphi/dq in rad/C, as a Fourier series in the angle
struct Sensitivity {
    double dc = 0.0;
    std::vector<double> cosine;  // harmonics 1, 2, ...
    std::vector<double> sine;

    double at(double angle) const;
    double rms() const;
};

Sensitivity fit_sensitivity(const std::vector<KickStep>& steps, int harmonics);
double fit_residual_rms(const Sensitivity& sensitivity, const std::vector<KickStep>& steps);

// Tank node voltages at `count` angles spread evenly over the last whole cycle before `before`
struct FrozenPoint {
    double angle;
    double vp;
    double vn;
};

std::vector<FrozenPoint> frozen_points(const std::vector<double>& t, const std::vector<double>& vp,
                                       const std::vector<double>& vn, double before, double period, int count);

// OSCILLATOR PHASE NOISE
// L(f) = mean(dphi/dq^2 * S_i) / (2 (2 pi f)^2), the form of Hajimiri and Lee (A General Theory of Phase
// Noise in Electrical Oscillators, IEEE JSSC 1998) with the noise taken at each frozen point of the cycle.

// Noise current of one source, or of all sources, into the tank nodes held at a frozen point: into tp alone,
// into tn alone and into both together, so that the correlation of the two follows.
struct NodeNoise {
    double p;    // A^2/Hz
    double n;
    double sum;
};

// PSD of dphi/dt (rad^2/s^2/Hz) for sensitivities gp at tp and gn at tn
double phase_drive(const NodeNoise& noise, double gp, double gn);

// Signed transfer of a slow source into the two nodes, the larger one taken as positive: (hp, hn) in sqrt(A^2/Hz)
struct Transfer {
    double p;
    double n;
};
Transfer slow_transfer(const NodeNoise& flicker);

struct OscillatorNoise {
    double white;    // rad^2/s^2/Hz, cycle average of the phase drive
    double flicker;  // rad^2/s^2, PSD of the slow phase drive times frequency

    double ssb(double offset_hz) const;  // L(f), 1/Hz
    double corner_hz() const;
};

// tp sensitivity at each point's angle, tn sensitivity half a cycle on. `white` holds every source at the
// oscillation frequency, `flicker[d]` the flicker part of device d at f_flicker, each at every point.
OscillatorNoise oscillator_noise(const Sensitivity& sensitivity, const std::vector<double>& angles,
                                 const std::vector<NodeNoise>& white,
                                 const std::vector<std::vector<NodeNoise>>& flicker, double f_flicker);

double dbc(double ratio);

// SPECTRA

struct WhiteCorner {
    double white;   // PSD of the flat part
    double corner;  // Hz, where the 1/f part equals it

    double psd(double f) const;
};

// White level is the mean over [white_from, white_to]. The corner is the least-squares fit of
// log(white (1 + corner/f)) to the points from fit_from up to white_from.
WhiteCorner fit_white_corner(const std::vector<double>& f, const std::vector<double>& psd, double fit_from,
                             double white_from, double white_to);

// A source that flows a share `duty` of every cycle: its white part scales with duty, its 1/f part with duty^2
WhiteCorner windowed(const WhiteCorner& source, double duty);
WhiteCorner add(const WhiteCorner& a, const WhiteCorner& b);

// EDGE JITTER

// Noise current into a switching node at its threshold crossing, with the devices at their bias there
struct SwitchingNode {
    std::string name;
    double white;    // A^2/Hz
    double flicker;  // A^2/Hz at the flicker frequency, flicker part alone
    double current;  // A, net current charging the node
    double slew;     // V/s at the crossing
    double swing;    // V, from the level before the edge to the threshold
};

// Noise charge builds up over swing/slew and is divided by the charging current. One edge of every node is
// sampled each cycle of edge_rate. Result in s^2/Hz, with its flicker corner.
WhiteCorner edge_jitter(const std::vector<SwitchingNode>& nodes, double edge_rate, double f_flicker);

// SIMULATOR LOGS

std::vector<std::string> read_lines(const std::string& path);

// The last "name = number" line
double log_figure(const std::vector<std::string>& lines, const std::string& name, const std::string& origin);

// The fields after `tag` of every line that starts with it
std::vector<std::vector<std::string>> log_records(const std::vector<std::string>& lines, const std::string& tag);

double parse_number(const std::string& text, const std::string& what);

// What the frozen-point noise deck printed: white densities of every source at each point, and the flicker
// part of each listed device, both squared into A^2/Hz. Every point needs all three outputs.
struct FrozenNoise {
    double fosc;
    double f_flicker;
    std::vector<double> angles;
    std::vector<NodeNoise> white;
    std::vector<std::string> devices;
    std::vector<std::vector<NodeNoise>> flicker;  // by device, then point
};

FrozenNoise read_frozen_noise(const std::vector<std::string>& lines, const std::string& origin);

// What the divider and PFD deck printed, one line for each switching node it names
std::vector<SwitchingNode> read_switching_nodes(const std::vector<std::string>& lines, const std::string& origin,
                                                double& f_flicker);

}  // namespace timba
