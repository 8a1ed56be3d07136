// Supply with ripple

#pragma once

#include <cmath>

namespace haisnap {

class Supply {
public:
  // Ripple v sin(w t + phase), phase in radians at t = 0
  Supply(double nominal_v, double ripple_v = 0, double ripple_hz = 0, double ripple_phase = 0)
      : nominal_v_(nominal_v), ripple_v_(ripple_v), ripple_hz_(ripple_hz), ripple_phase_(ripple_phase) {}

  double nominal() const { return nominal_v_; }
  double deviation(long double t) const {
    return ripple_v_ == 0 ? 0 : ripple_v_ * std::sin(2 * M_PI * ripple_hz_ * static_cast<double>(t) + ripple_phase_);
  }

  // Integral of the deviation from 0 to t, V s
  long double deviation_integral(long double t) const {
    if (ripple_v_ == 0) return 0;
    long double w = 2 * M_PIl * ripple_hz_;
    return ripple_v_ * (std::cos(static_cast<long double>(ripple_phase_)) -
                        std::cos(w * t + ripple_phase_)) / w;
  }

private:
  double nominal_v_;
  double ripple_v_;
  double ripple_hz_;
  double ripple_phase_;
};

}  // namespace haisnap
