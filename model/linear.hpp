#pragma once

#include "oscillator.hpp"
#include "params.hpp"
#include "pump.hpp"

#include <complex>
#include <string>
#include <vector>

namespace timba::model {

// SMALL-SIGNAL LOOP
// G(s) = Kpd·Kvco·Z(s)/(N·s) with Kpd in A/rad, Kvco in rad/s/V and Z the filter with c_vctrl beside C2.

struct LoopPoint {
    double kpd;       // A/rad
    double kvco;      // Hz/V
    Filter filter;
    double n = 32;
};

std::complex<double> filter_impedance(const Filter& filter, double f_hz);
std::complex<double> open_loop(const LoopPoint& point, double f_hz);
std::complex<double> closed_loop(const LoopPoint& point, double f_hz);  // G/(1+G), 1 at DC
double crossover_hz(const LoopPoint& point);
double phase_margin_deg(const LoopPoint& point);
double bandwidth_hz(const LoopPoint& point);  // highest frequency where |G/(1+G)| falls through 1/√2

// The PFD samples the phase once a reference period, so the loop gain it sees is the sum of G over the images
// at k·fref. Its margin shows what the continuous approximation leaves out.
std::complex<double> sampled_open_loop(const LoopPoint& point, double f_hz, double fref_hz);
double sampled_phase_margin_deg(const LoopPoint& point, double fref_hz);

// TRIM TABLE
// The controller picks the entry whose frequency is nearest the programmed one in whole MHz, the lower entry on a tie.

struct TrimEntry {
    int freq_mhz;
    int trim;
};
using TrimTable = std::vector<TrimEntry>;

int select_trim(const TrimTable& table, double freq_hz);
TrimTable read_trim_table(const std::string& path);  // rtl/timba_trim_table.svh
std::string format_trim_table(const TrimTable& table);

// OPERATING POINTS

struct LoopRow {
    int band;
    double temp_c;
    double freq_hz;
    double vctrl;
    int trim;
    double icp_a;      // mean of up and down
    double kpd;        // A/rad
    double kvco;       // Hz/V
    double c_vctrl;    // F
    double fc_hz;      // crossover
    double bw_hz;      // closed-loop -3 dB
    double pm_deg;
    double pm_sampled_deg;
};

// Rows holding the least and greatest bandwidth and the least phase margin, the first one on a tie
struct LoopExtremes {
    LoopRow bw_min, bw_max, pm_min;
};
LoopExtremes extremes(const std::vector<LoopRow>& rows);

class LinearLoop {
public:
    explicit LinearLoop(const Parameters& parameters, double n = 32, double fref_hz = 200e6);

    const Oscillator& oscillator() const { return oscillator_; }
    const Pump& pump() const { return pump_; }
    double n() const { return n_; }
    double fref_hz() const { return fref_hz_; }
    double vcal() const { return vcal_; }

    LoopPoint point(int band, double vctrl, double temp_c, int trim) const;
    LoopRow judge(int band, double vctrl, double temp_c, double freq_hz, int trim) const;

    // The frequency that band holds after the search, halfway between its own and the next band's
    // frequency at vcal, so its lock voltage is near vcal plus half a band step.
    double middle_frequency(int band, double temp_c) const;

    // Every band at its middle frequency, with the trim that the table gives for that frequency
    std::vector<LoopRow> bands(double temp_c, const TrimTable& table) const;

    // The trim whose bandwidth is nearest target_hz on a log scale
    int best_trim(int band, double vctrl, double temp_c, double target_hz) const;

    // Lines "band vctrl temp_c freq_hz", judged with the trim that the table gives for freq_hz
    std::vector<LoopRow> lock_points(const std::string& path, const TrimTable& table) const;

private:
    const Parameters& parameters_;
    Oscillator oscillator_;
    Pump pump_;
    double n_, fref_hz_, vcal_;
};

}  // namespace timba::model
