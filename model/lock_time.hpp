#pragma once

#include <vector>

namespace timba::model {

struct LockSample {
    double time;         // s
    double phase_error;  // s
    bool locked;
};

// Times from `start` (s) at which the locked flag rose for the last time and the phase error entered the window for
// good, both holding to the last sample, and the later of the two. NaN where that never happens. Samples before
// start are ignored, and an empty list or a time that goes back throws.
struct LockTime {
    double flag_s;
    double phase_s;
    double lock_s;
};

LockTime lock_time(const std::vector<LockSample>& samples, double start, double window_s);

}  // namespace timba::model
