// ============================================================================
// filter.cpp  loop filter with the fitted vtune load, exact in time
// ============================================================================
#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace loopsim {

namespace {

using Matrix = std::vector<std::vector<double>>;

// Cyclic Jacobi rotations on a small symmetric matrix. Returns the eigenvalues
// and leaves the eigenvectors in the columns of vectors.
std::vector<double> jacobi(Matrix a, Matrix& vectors)
{
    size_t n = a.size();
    vectors.assign(n, std::vector<double>(n, 0.0));
    for (size_t i = 0; i < n; ++i)
        vectors[i][i] = 1;

    for (int sweep = 0; sweep < 100; ++sweep) {
        double off = 0;
        double scale = 0;
        for (size_t i = 0; i < n; ++i)
            for (size_t j = 0; j < n; ++j)
                (i == j ? scale : off) += a[i][j] * a[i][j];
        if (off <= 1e-30 * scale)
            break;

        for (size_t p = 0; p < n; ++p)
            for (size_t q = p + 1; q < n; ++q) {
                if (a[p][q] == 0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1 : -1) / (std::abs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1);
                double s = t * c;
                for (size_t k = 0; k < n; ++k) {
                    double akp = a[k][p];
                    double akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (size_t k = 0; k < n; ++k) {
                    double apk = a[p][k];
                    double aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (size_t k = 0; k < n; ++k) {
                    double vkp = vectors[k][p];
                    double vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
    }

    std::vector<double> values(n);
    for (size_t i = 0; i < n; ++i)
        values[i] = a[i][i];
    return values;
}

}  // namespace

Filter::Filter(const FilterValues& values, const VtuneLoad& load, double preset_resistance,
               double preset_level)
    : values_(values), load_(load), preset_conductance_(1.0 / preset_resistance),
      preset_level_(preset_level), size_(load.cb > 0 ? 4 : 3)
{
    if (!(load_.ca > 0))
        throw std::invalid_argument("filter needs a vtune capacitance C_a above zero");
    free_ = solve(false);
    held_ = solve(true);
    modal_.assign(size_, 0.0);
}

// ----------------------------------------------------------------------------
// Small-signal view
// ----------------------------------------------------------------------------
std::complex<double> Filter::transimpedance(std::complex<double> s) const
{
    std::complex<double> y_load = load_.admittance(s);
    std::complex<double> y_zero = 1.0 / (values_.r1 + 1.0 / (s * values_.c1));
    std::complex<double> y_third = 1.0 / (values_.r3 + 1.0 / y_load);
    std::complex<double> y_ctrl = s * values_.at_ctrl() + y_zero + y_third;
    return 1.0 / (y_ctrl * (1.0 + values_.r3 * y_load));
}

// ----------------------------------------------------------------------------
// Modes
// ----------------------------------------------------------------------------
Filter::Modes Filter::solve(bool preset) const
{
    std::vector<double> cap = {values_.c1, values_.at_ctrl(), load_.ca};
    if (size_ == 4)
        cap.push_back(load_.cb);

    Matrix g(size_, std::vector<double>(size_, 0.0));
    auto branch = [&](size_t a, size_t b, double conductance) {
        g[a][a] += conductance;
        g[b][b] += conductance;
        g[a][b] -= conductance;
        g[b][a] -= conductance;
    };
    branch(0, ctrl, 1 / values_.r1);
    branch(ctrl, tune, 1 / values_.r3);
    if (size_ == 4)
        branch(tune, 3, 1 / load_.rb);
    if (preset)
        g[ctrl][ctrl] += preset_conductance_;

    Matrix symmetric(size_, std::vector<double>(size_));
    for (size_t i = 0; i < size_; ++i)
        for (size_t j = 0; j < size_; ++j)
            symmetric[i][j] = g[i][j] / std::sqrt(cap[i] * cap[j]);

    Matrix q;
    Modes modes;
    modes.rate = jacobi(symmetric, q);
    modes.vectors.assign(size_, std::vector<double>(size_));
    modes.inverse.assign(size_, std::vector<double>(size_));
    modes.drive.assign(size_, 0.0);
    for (size_t k = 0; k < size_; ++k)
        for (size_t j = 0; j < size_; ++j) {
            modes.vectors[k][j] = q[k][j] / std::sqrt(cap[k]);
            modes.inverse[j][k] = q[k][j] * std::sqrt(cap[k]);
        }
    for (size_t j = 0; j < size_; ++j)
        modes.drive[j] = q[ctrl][j] / std::sqrt(cap[ctrl]);

    // The charge-conserving mode without preset has a rate of zero up to rounding
    double largest = 0;
    for (double rate : modes.rate)
        largest = std::max(largest, std::abs(rate));
    for (double& rate : modes.rate)
        if (std::abs(rate) < 1e-12 * largest)
            rate = 0;
    return modes;
}

double Filter::modal_after(size_t mode, double span, double current) const
{
    const Modes& modes = preset_ ? held_ : free_;
    double rate = modes.rate[mode];
    double input = modes.drive[mode] * (current + (preset_ ? preset_conductance_ * preset_level_ : 0.0));
    if (rate == 0)
        return modal_[mode] + input * span;
    double decay = std::exp(-rate * span);
    return modal_[mode] * decay - input * std::expm1(-rate * span) / rate;
}

// ----------------------------------------------------------------------------
// State
// ----------------------------------------------------------------------------
std::vector<double> Filter::voltages() const
{
    const Modes& modes = preset_ ? held_ : free_;
    std::vector<double> volts(size_, 0.0);
    for (size_t k = 0; k < size_; ++k)
        for (size_t j = 0; j < size_; ++j)
            volts[k] += modes.vectors[k][j] * modal_[j];
    return volts;
}

void Filter::load_voltages(const std::vector<double>& volts)
{
    const Modes& modes = preset_ ? held_ : free_;
    for (size_t j = 0; j < size_; ++j) {
        modal_[j] = 0;
        for (size_t k = 0; k < size_; ++k)
            modal_[j] += modes.inverse[j][k] * volts[k];
    }
}

double Filter::node(size_t index) const
{
    const Modes& modes = preset_ ? held_ : free_;
    double volts = 0;
    for (size_t j = 0; j < size_; ++j)
        volts += modes.vectors[index][j] * modal_[j];
    return volts;
}

void Filter::set_preset(bool on)
{
    if (on == preset_)
        return;
    std::vector<double> volts = voltages();
    preset_ = on;
    load_voltages(volts);
}

void Filter::set_all(double volts)
{
    load_voltages(std::vector<double>(size_, volts));
    lagged_.assign(lag_taus_.size(), volts);
}

void Filter::advance(double span, double current)
{
    for (size_t k = 0; k < lag_taus_.size(); ++k)
        if (lag_taus_[k] > 0)
            lagged_[k] = lagged_after(k, span, current);
    std::vector<double> next(size_);
    for (size_t j = 0; j < size_; ++j)
        next[j] = modal_after(j, span, current);
    modal_ = next;
}

double Filter::vtune_after(double span, double current) const
{
    const Modes& modes = preset_ ? held_ : free_;
    double volts = 0;
    for (size_t j = 0; j < size_; ++j)
        volts += modes.vectors[tune][j] * modal_after(j, span, current);
    return volts;
}

// ----------------------------------------------------------------------------
// Lag of vtune
// ----------------------------------------------------------------------------
void Filter::set_lags(const std::vector<double>& taus)
{
    lag_taus_ = taus;
    lagged_.assign(taus.size(), vtune());
}

double Filter::lagged(size_t index) const
{
    if (index >= lag_taus_.size())
        return index == 0 ? vtune() : throw std::out_of_range("no such lag of vtune");
    return lag_taus_[index] > 0 ? lagged_[index] : vtune();
}

// Each mode is a decaying exponential plus a constant (or a ramp when its rate
// is zero) over the span, and each of those passes through the lag in closed form.
double Filter::lagged_after(size_t index, double span, double current) const
{
    if (index >= lag_taus_.size() && index > 0)
        throw std::out_of_range("no such lag of vtune");
    if (index >= lag_taus_.size() || !(lag_taus_[index] > 0))
        return vtune_after(span, current);

    const Modes& modes = preset_ ? held_ : free_;
    double tau = lag_taus_[index];
    double kept = std::exp(-span / tau);
    double rise = -std::expm1(-span / tau);
    double volts = lagged_[index] * kept;
    for (size_t j = 0; j < size_; ++j) {
        double rate = modes.rate[j];
        double input = modes.drive[j] * (current + (preset_ ? preset_conductance_ * preset_level_ : 0.0));
        double response;
        if (rate == 0) {
            response = modal_[j] * rise + input * (span - tau * rise);
        } else {
            // (exp(-rate t) - exp(-t / tau)) / (1 / tau - rate), led by the slower exponential
            double settled = input / rate;
            double gap = 1 / tau - rate;
            double slower = gap >= 0 ? std::exp(-rate * span) : kept;
            double width = std::abs(gap);
            double through = width == 0 ? span : -std::expm1(-width * span) / width;
            response = (modal_[j] - settled) * slower * through / tau + settled * rise;
        }
        volts += modes.vectors[tune][j] * response;
    }
    return volts;
}

void Filter::inject(double charge)
{
    const Modes& modes = preset_ ? held_ : free_;
    for (size_t j = 0; j < size_; ++j)
        modal_[j] += modes.drive[j] * charge;
}

}  // namespace loopsim
