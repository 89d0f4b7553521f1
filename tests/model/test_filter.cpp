#include "filter_time.hpp"
#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

using namespace timba::model;

namespace {

// REFERENCE INTEGRATION
// Classical Runge-Kutta on the circuit equations at 1 ps, far finer than the filter's fastest time constant.

FilterState integrate(const Filter& filter, double current, double source, double ohm, FilterState state,
                      double seconds) {
    const double c2 = filter.c2 + filter.c_vctrl;
    const double g = ohm > 0 ? 1 / ohm : 0;
    auto slope = [&](const FilterState& x) {
        double through_r = (x.vctrl - x.v1) / filter.r;
        return FilterState{(current - through_r - g * (x.vctrl - source)) / c2, through_r / filter.c1};
    };
    auto step = [](const FilterState& x, const FilterState& dx, double h) {
        return FilterState{x.vctrl + h * dx.vctrl, x.v1 + h * dx.v1};
    };
    const int count = static_cast<int>(std::lround(seconds / 1e-12));
    const double h = seconds / count;
    for (int k = 0; k < count; ++k) {
        FilterState k1 = slope(state);
        FilterState k2 = slope(step(state, k1, h / 2));
        FilterState k3 = slope(step(state, k2, h / 2));
        FilterState k4 = slope(step(state, k3, h));
        state.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        state.v1 += h / 6 * (k1.v1 + 2 * k2.v1 + 2 * k3.v1 + k4.v1);
    }
    return state;
}

// Unequal capacitors both ways: C1 far above C2 as built, and C1 below C2
const Filter built{12e3, 8e-12, 0.53e-12, 0.6e-12};
const Filter inverted{12e3, 0.4e-12, 3e-12, 0.5e-12};

// TESTS

void pump_current_against_integration() {
    for (const Filter& filter : {built, inverted}) {
        for (double current : {250e-6, -180e-6}) {
            FilterState start{0.55, 0.60};
            FilterInterval interval(filter, current);
            for (double seconds : {0.15e-9, 2e-9, 40e-9}) {
                FilterState exact = interval.at(start, seconds);
                FilterState reference = integrate(filter, current, 0, -1, start, seconds);
                CHECK_NEAR(exact.vctrl, reference.vctrl, 1e-9);
                CHECK_NEAR(exact.v1, reference.v1, 1e-9);
            }
        }
    }
}

void source_against_integration() {
    for (const Filter& filter : {built, inverted}) {
        FilterState start{0.20, 0.90};
        FilterInterval interval(filter, 30e-6, 0.505, 2.5e3);
        for (double seconds : {1e-9, 20e-9, 200e-9}) {
            FilterState exact = interval.at(start, seconds);
            FilterState reference = integrate(filter, 30e-6, 0.505, 2.5e3, start, seconds);
            CHECK_NEAR(exact.vctrl, reference.vctrl, 1e-9);
            CHECK_NEAR(exact.v1, reference.v1, 1e-9);
        }
    }
}

// Without a source the pump's charge lands on both capacitors, and the voltage across R settles at
// I·R·C1/(C1 + C2).
void charge_and_settled_drop() {
    for (const Filter& filter : {built, inverted}) {
        const double current = 200e-6, seconds = 3e-9;
        const double c2 = filter.c2 + filter.c_vctrl;
        FilterState start{0.5, 0.5};
        FilterState end = FilterInterval(filter, current).at(start, seconds);
        double charge = c2 * (end.vctrl - start.vctrl) + filter.c1 * (end.v1 - start.v1);
        CHECK_NEAR(charge, current * seconds, 1e-6 * current * seconds);

        FilterState settled = FilterInterval(filter, current).at(start, 2e-6);
        double drop = current * filter.r * filter.c1 / (filter.c1 + c2);
        CHECK_NEAR(settled.vctrl - settled.v1, drop, 1e-9);
    }
}

void source_settles_at_its_voltage() {
    FilterState end = FilterInterval(built, 0, 0.505, 3e3).at({0.0, 0.0}, 10e-6);
    CHECK_NEAR(end.vctrl, 0.505, 1e-9);
    CHECK_NEAR(end.v1, 0.505, 1e-9);

    // A current into the source leaves vctrl above it by I times the source resistance
    end = FilterInterval(built, 10e-6, 0.505, 3e3).at({0.0, 0.0}, 10e-6);
    CHECK_NEAR(end.vctrl, 0.505 + 10e-6 * 3e3, 1e-9);
}

void ideal_source() {
    FilterState start{0.3, 0.8};
    FilterState end = FilterInterval(built, 100e-6, 0.505, 0).at(start, 96e-9);
    CHECK_NEAR(end.vctrl, 0.505, 0);
    CHECK_NEAR(end.v1, 0.505 + 0.295 * std::exp(-1.0), 1e-12);
}

void zero_time_and_bad_filter() {
    FilterState start{0.41, 0.47};
    FilterState same = FilterInterval(inverted, 1e-3).at(start, 0);
    CHECK_NEAR(same.vctrl, 0.41, 1e-15);
    CHECK_NEAR(same.v1, 0.47, 1e-15);

    bool thrown = false;
    try {
        FilterInterval(Filter{12e3, 0, 0.5e-12, 0}, 0);
    } catch (const std::exception&) {
        thrown = true;
    }
    CHECK(thrown);
}

}  // namespace

int main() {
    const std::vector<TestCase> tests{
        {"pump_current_against_integration", pump_current_against_integration},
        {"source_against_integration", source_against_integration},
        {"charge_and_settled_drop", charge_and_settled_drop},
        {"source_settles_at_its_voltage", source_settles_at_its_voltage},
        {"ideal_source", ideal_source},
        {"zero_time_and_bad_filter", zero_time_and_bad_filter},
    };

    return run_tests(tests);
}
