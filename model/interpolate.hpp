// ============================================================================
// interpolate.hpp  monotone cubic and linear tables
// ============================================================================
#pragma once

#include <cstddef>
#include <vector>

namespace loopsim {

// Fritsch-Carlson monotone cubic through the points, held flat outside them
class MonotoneCubic {
public:
    MonotoneCubic() = default;
    MonotoneCubic(std::vector<double> x, std::vector<double> y);

    double value(double at) const;
    double slope(double at) const;
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }
    bool empty() const { return x_.empty(); }

private:
    std::size_t segment(double at) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> m_;
};

// Piecewise linear, held at the end values outside the points
double linear(const std::vector<double>& x, const std::vector<double>& y, double at);

}  // namespace loopsim
