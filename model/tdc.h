// TDC

#pragma once

#include <random>

#include "params.h"

namespace haisnap {

class Tdc {
public:
  Tdc(const Parameters& parameters, uint64_t seed) : parameters_(parameters), random_(seed) {}

  // Count the thresholds below the interval
  int code(double interval_s, bool noisy) {
    if (noisy) interval_s += parameters_.tdc_noise_s_rms * normal_(random_);
    int count = 0;
    for (double threshold : parameters_.tdc_thresholds_s)
      if (interval_s > threshold) count++;
    return count;
  }

  static uint8_t thermometer(int code) { return static_cast<uint8_t>((1u << code) - 1); }

  // Mean step and the middle of a code, for presets and placement
  double step() const {
    return (parameters_.tdc_thresholds_s[7] - parameters_.tdc_thresholds_s[0]) / 7;
  }
  double centre(int code) const {
    return 0.5 * (parameters_.tdc_thresholds_s[code - 1] + parameters_.tdc_thresholds_s[code]);
  }

private:
  const Parameters& parameters_;
  std::mt19937_64 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
};

}  // namespace haisnap
