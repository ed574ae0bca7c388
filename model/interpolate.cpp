// ============================================================================
// interpolate.cpp  monotone cubic and linear tables
// ============================================================================
#include "interpolate.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace loopsim {

MonotoneCubic::MonotoneCubic(std::vector<double> x, std::vector<double> y)
    : x_(std::move(x)), y_(std::move(y)), m_(x_.size(), 0.0)
{
    size_t n = x_.size();
    if (n < 2 || y_.size() != n)
        throw std::invalid_argument("monotone cubic needs at least 2 points");

    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; ++i) {
        if (!(x_[i + 1] > x_[i]))
            throw std::invalid_argument("monotone cubic needs rising abscissae");
        secant[i] = (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
    }

    // End slopes one-sided, inner slopes averaged
    m_[0]     = secant[0];
    m_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i)
        m_[i] = secant[i - 1] * secant[i] <= 0 ? 0.0 : 0.5 * (secant[i - 1] + secant[i]);

    // Fritsch-Carlson limiter
    for (size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            m_[i] = m_[i + 1] = 0;
            continue;
        }
        double a = m_[i] / secant[i];
        double b = m_[i + 1] / secant[i];
        double r = a * a + b * b;
        if (r > 9) {
            double t = 3 / std::sqrt(r);
            m_[i]     = t * a * secant[i];
            m_[i + 1] = t * b * secant[i];
        }
    }
}

size_t MonotoneCubic::segment(double at) const
{
    auto upper = std::upper_bound(x_.begin(), x_.end(), at);
    size_t i = upper == x_.begin() ? 0 : static_cast<size_t>(upper - x_.begin()) - 1;
    return std::min(i, x_.size() - 2);
}

double MonotoneCubic::value(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();

    size_t i = segment(at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double t2 = t * t;
    double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * m_[i]
         + (-2 * t3 + 3 * t2) * y_[i + 1] + (t3 - t2) * h * m_[i + 1];
}

double MonotoneCubic::slope(double at) const
{
    if (at < x_.front() || at > x_.back())
        return 0.0;

    size_t i = segment(at);
    double h = x_[i + 1] - x_[i];
    double t = (at - x_[i]) / h;
    double t2 = t * t;
    return ((6 * t2 - 6 * t) * y_[i] + (6 * t2 - 6 * t) * -y_[i + 1]) / h
         + (3 * t2 - 4 * t + 1) * m_[i] + (3 * t2 - 2 * t) * m_[i + 1];
}

double linear(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.empty() || x.size() != y.size())
        throw std::invalid_argument("linear table is empty");
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t i = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin()) - 1;
    double t = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + t * (y[i + 1] - y[i]);
}

}  // namespace loopsim
