#pragma once

#include <vector>

namespace timba::model {

struct LockSample {
    double time;         // s
    double phase_error;  // s
    bool locked;
};

// Times from `start` (s) at which the locked flag rose for the last time and the phase error came within window_s of
// its settled value for good, both holding to the last sample, and the later of the two. NaN where that never
// happens. The settled value is the mean of the last `tail` samples, so that a static phase error from pump mismatch
// is not taken for a loop still settling. Samples before start are ignored, and an empty list, fewer samples than
// the tail or a time that goes back throws.
struct LockTime {
    double flag_s;
    double phase_s;
    double lock_s;
    double settled_error_s;
};

LockTime lock_time(const std::vector<LockSample>& samples, double start, double window_s, int tail);

}  // namespace timba::model
