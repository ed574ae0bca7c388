// ============================================================================
// vtune_load.cpp  lumped fit of the oscillator's vtune admittance
// ============================================================================
#include "vtune_load.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

namespace loopsim {

namespace {

const double pi = 3.14159265358979323846;

struct Trial {
    double ca;
    double cb;
    double error;
};

// Given tau = R_b * C_b both parts of Y / (j w) are linear in C_a and C_b:
// C(w) = C_a + C_b / (1 + (w tau)^2) and G(w) / w = C_b w tau / (1 + (w tau)^2).
Trial solve(const std::vector<AdmittancePoint>& points, double tau)
{
    std::vector<double> a_col;
    std::vector<double> b_col;
    std::vector<double> rhs;
    for (const auto& point : points) {
        double w = 2 * pi * point.freq;
        double x = w * tau;
        double d = 1 + x * x;
        a_col.push_back(1);
        b_col.push_back(1 / d);
        rhs.push_back(point.capacitance);
        a_col.push_back(0);
        b_col.push_back(x / d);
        rhs.push_back(point.conductance / w);
    }

    auto error_of = [&](double ca, double cb) {
        double sum = 0;
        for (size_t i = 0; i < rhs.size(); ++i) {
            double r = ca * a_col[i] + cb * b_col[i] - rhs[i];
            sum += r * r;
        }
        return sum;
    };

    double aa = 0, ab = 0, bb = 0, ay = 0, by = 0;
    for (size_t i = 0; i < rhs.size(); ++i) {
        aa += a_col[i] * a_col[i];
        ab += a_col[i] * b_col[i];
        bb += b_col[i] * b_col[i];
        ay += a_col[i] * rhs[i];
        by += b_col[i] * rhs[i];
    }

    Trial best{0, 0, std::numeric_limits<double>::infinity()};
    double det = aa * bb - ab * ab;
    if (std::abs(det) > 1e-30 * aa * bb) {
        double ca = (ay * bb - by * ab) / det;
        double cb = (aa * by - ab * ay) / det;
        if (ca >= 0 && cb >= 0)
            best = {ca, cb, error_of(ca, cb)};
    }

    // Constrained to one branch when the free solution goes negative
    double ca_only = std::max(0.0, ay / aa);
    double cb_only = bb > 0 ? std::max(0.0, by / bb) : 0.0;
    for (Trial trial : {Trial{ca_only, 0, error_of(ca_only, 0)}, Trial{0, cb_only, error_of(0, cb_only)}})
        if (trial.error < best.error)
            best = trial;
    return best;
}

}  // namespace

std::complex<double> VtuneLoad::admittance(std::complex<double> s) const
{
    std::complex<double> y = s * ca;
    if (cb > 0)
        y += s * cb / (1.0 + s * rb * cb);
    return y;
}

VtuneLoad fit_vtune_load(const std::vector<AdmittancePoint>& points)
{
    if (points.size() < 3)
        throw std::invalid_argument("vtune admittance fit needs at least 3 points");

    // Coarse scan of the branch time constant, then golden-section refinement
    double best_log = 0;
    Trial best{0, 0, std::numeric_limits<double>::infinity()};
    for (double log_tau = -13; log_tau <= -4; log_tau += 0.05) {
        Trial trial = solve(points, std::pow(10.0, log_tau));
        if (trial.error < best.error) {
            best = trial;
            best_log = log_tau;
        }
    }
    double low = best_log - 0.05;
    double high = best_log + 0.05;
    const double golden = 0.6180339887498949;
    for (int i = 0; i < 60; ++i) {
        double left = high - golden * (high - low);
        double right = low + golden * (high - low);
        if (solve(points, std::pow(10.0, left)).error < solve(points, std::pow(10.0, right)).error)
            high = right;
        else
            low = left;
    }
    double tau = std::pow(10.0, 0.5 * (low + high));
    Trial trial = solve(points, tau);
    if (trial.error < best.error)
        best = trial;
    else
        tau = std::pow(10.0, best_log);

    double mean = 0;
    for (const auto& point : points)
        mean += point.capacitance;
    mean /= static_cast<double>(points.size());

    VtuneLoad load;
    load.vtune = points.front().vtune;
    load.ca = best.ca;
    load.cb = best.cb;
    load.rb = best.cb > 0 ? tau / best.cb : 0;
    load.rms_error = mean > 0 ? std::sqrt(best.error / (2.0 * points.size())) / mean : 0;
    if (!(load.ca + load.cb > 0))
        throw std::runtime_error("vtune admittance fit found no capacitance");
    return load;
}

VtuneLoad vtune_load_at(const Params& params, double vtune)
{
    auto sets = admittance_sets(params);
    if (sets.empty())
        throw std::runtime_error("no vtune admittance in the parameters");
    if (vtune <= sets.front().front().vtune)
        return fit_vtune_load(sets.front());
    if (vtune >= sets.back().front().vtune)
        return fit_vtune_load(sets.back());

    size_t upper = 1;
    while (sets[upper].front().vtune < vtune)
        ++upper;
    const auto& below = sets[upper - 1];
    const auto& above = sets[upper];

    // Measured points are blended frequency by frequency, so both sets must share them
    bool shared = below.size() == above.size();
    for (size_t i = 0; shared && i < below.size(); ++i)
        shared = std::abs(below[i].freq / above[i].freq - 1) < 1e-6;
    if (!shared) {
        bool nearer_below = vtune - below.front().vtune < above.front().vtune - vtune;
        return fit_vtune_load(nearer_below ? below : above);
    }

    double t = (vtune - below.front().vtune) / (above.front().vtune - below.front().vtune);
    std::vector<AdmittancePoint> blended;
    for (size_t i = 0; i < below.size(); ++i)
        blended.push_back({vtune, below[i].freq,
                           below[i].conductance + t * (above[i].conductance - below[i].conductance),
                           below[i].capacitance + t * (above[i].capacitance - below[i].capacitance)});
    return fit_vtune_load(blended);
}

}  // namespace loopsim
