#include "filter_time.hpp"

#include <cmath>
#include <stdexcept>

namespace timba::model {

namespace {

// (e^(λt) - 1)/λ, which is t at λ = 0
double integral_of_exponential(double lambda, double t) {
    return lambda == 0 ? t : std::expm1(lambda * t) / lambda;
}

void check(const Filter& filter) {
    if (!(filter.r > 0 && filter.c1 > 0 && filter.c2 >= 0 && filter.c_vctrl >= 0 && filter.c2 + filter.c_vctrl > 0))
        throw std::runtime_error("filter: R and C1 must be positive, C2 and the capacitance on vctrl not negative, and their sum positive");
}

}  // namespace

FilterInterval::FilterInterval(const Filter& filter, double current) : FilterInterval(filter, current, 0, -1) {}

FilterInterval::FilterInterval(const Filter& filter, double current, double source, double ohm) {
    check(filter);
    const double c2 = filter.c2 + filter.c_vctrl;
    const double r = filter.r, c1 = filter.c1;

    if (ohm == 0) {
        ideal_ = true;
        source_ = source;
        tau_c1_ = r * c1;
        return;
    }
    const double g = ohm > 0 ? 1 / ohm : 0;

    // STATE EQUATIONS
    a_[0][0] = -(1 / r + g) / c2;
    a_[0][1] = 1 / (r * c2);
    a_[1][0] = 1 / (r * c1);
    a_[1][1] = -1 / (r * c1);
    b_[0] = (current + g * source) / c2;
    b_[1] = 0;

    // EIGENVALUES
    // The determinant is written out, because without a source it is exactly zero and the slow eigenvalue must be.
    const double trace = a_[0][0] + a_[1][1];
    const double determinant = g / (c2 * r * c1);
    const double spread = std::sqrt((a_[0][0] - a_[1][1]) * (a_[0][0] - a_[1][1]) + 4 * a_[0][1] * a_[1][0]);
    lambda_[0] = 0.5 * (trace - spread);
    lambda_[1] = determinant / lambda_[0];

    // SYLVESTER PROJECTORS
    for (int k = 0; k < 2; ++k) {
        const double other = lambda_[1 - k];
        const double scale = 1 / (lambda_[k] - other);
        for (int i = 0; i < 2; ++i)
            for (int j = 0; j < 2; ++j)
                projector_[k][i][j] = (a_[i][j] - (i == j ? other : 0)) * scale;
    }
}

FilterState FilterInterval::at(const FilterState& start, double seconds) const {
    if (ideal_)
        return {source_, source_ + (start.v1 - source_) * std::exp(-seconds / tau_c1_)};

    // x(t) = Σ e^(λk·t)·Pk·x0 + Σ (e^(λk·t) - 1)/λk·Pk·b
    const double x0[2] = {start.vctrl, start.v1};
    double x[2] = {0, 0};
    for (int k = 0; k < 2; ++k) {
        const double decay = std::exp(lambda_[k] * seconds);
        const double drive = integral_of_exponential(lambda_[k], seconds);
        for (int i = 0; i < 2; ++i)
            x[i] += projector_[k][i][0] * (decay * x0[0] + drive * b_[0]) +
                    projector_[k][i][1] * (decay * x0[1] + drive * b_[1]);
    }
    return {x[0], x[1]};
}

}  // namespace timba::model
