// DTC

#pragma once

#include <random>

#include "params.h"
#include "supply.h"

namespace haisnap {

class Dtc {
public:
  Dtc(const Parameters& parameters, const Supply& supply, uint64_t seed)
      : parameters_(parameters), supply_(supply), random_(seed) {}

  // Cells the thermometer adds beyond the first, or -1 for no thermometer
  static int added_cells(uint16_t sel) {
    int ones = __builtin_popcount(sel);
    if (ones < 1 || sel != static_cast<uint16_t>((1u << ones) - 1)) return -1;
    return ones - 1;
  }

  // FREF to FREF_DLY at time t
  double delay(uint16_t sel, int fine, long double t, bool noisy) {
    int cells = added_cells(sel);
    if (cells < 0) {
      bad_codes_++;
      cells = __builtin_popcount(sel) > 0 ? __builtin_popcount(sel) - 1 : 0;
    }
    double value = parameters_.dtc_offset_s + parameters_.dtc_fine_s[fine & 63];
    for (int k = 0; k < cells; k++) value += parameters_.dtc_cell_s[k];
    value += parameters_.dtc_supply_s_per_v * supply_.deviation(t);
    if (noisy) value += parameters_.dtc_noise_s_rms * normal_(random_);
    return value;
  }

  int bad_codes() const { return bad_codes_; }

private:
  const Parameters& parameters_;
  const Supply& supply_;
  std::mt19937_64 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
  int bad_codes_ = 0;
};

}  // namespace haisnap
