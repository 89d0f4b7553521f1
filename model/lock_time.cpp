#include "lock_time.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace timba::model {

LockTime lock_time(const std::vector<LockSample>& samples, double start, double window_s, int tail) {
    const double none = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t k = 1; k < samples.size(); ++k)
        if (!(samples[k].time >= samples[k - 1].time))
            throw std::runtime_error("lock time: sample times must not go back");
    auto first = std::find_if(samples.begin(), samples.end(), [&](const LockSample& s) { return s.time >= start; });
    if (first == samples.end())
        throw std::runtime_error("lock time: no samples after the start");
    if (tail < 1 || samples.end() - first < tail)
        throw std::runtime_error("lock time: fewer samples after the start than the settled tail");

    double settled = 0;
    for (auto sample = samples.end() - tail; sample != samples.end(); ++sample)
        settled += sample->phase_error / tail;

    // Scan back from the end while each condition holds
    double flag = none, phase = none;
    for (auto sample = samples.end(); sample != first;) {
        --sample;
        if (!sample->locked)
            break;
        flag = sample->time - start;
    }
    for (auto sample = samples.end(); sample != first;) {
        --sample;
        if (!(std::abs(sample->phase_error - settled) <= window_s))
            break;
        phase = sample->time - start;
    }
    double lock = std::isnan(flag) || std::isnan(phase) ? none : std::max(flag, phase);
    return {flag, phase, lock, settled};
}

}  // namespace timba::model
