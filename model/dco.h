// DCO

#pragma once

#include <random>
#include <vector>

#include "params.h"
#include "supply.h"

namespace haisnap {

struct BankCodes {
  int coarse = 0;
  int medium = 0;
  int fine_i = 64;
  int fine_p = 64;
};

class Dco {
public:
  Dco(const Parameters& parameters, const Supply& supply, uint64_t seed);

  // Tank frequency of a code set, supply at nominal
  double frequency(const BankCodes& codes) const;
  double capacitance(const BankCodes& codes) const;
  double fixed_trim() const { return trim_f_; }

  // Phase in CKVD2 cycles, so the CKVD2 rises fall on whole numbers
  long double phase(long double t) const;
  long double time_of_phase(long double target) const;
  double frequency_now() const { return frequency_hz_ + noise_hz_; }
  const BankCodes& codes() const { return codes_; }

  void set_codes(long double t, const BankCodes& codes);
  void shift_phase(long double ckvd2_cycles) { phase_base_ += ckvd2_cycles; }

  // Draw the next reference cycle's noise as a frequency offset held over the cycle
  void step_noise(long double t, double cycle_s);

private:
  void rebase(long double t);

  const Parameters& parameters_;
  const Supply& supply_;
  double trim_f_ = 0;
  BankCodes codes_;
  double frequency_hz_ = 0;
  double noise_hz_ = 0;
  long double time_base_ = 0;
  long double phase_base_ = 0.25;

  // Noise sources
  std::mt19937_64 random_;
  std::normal_distribution<double> normal_{0.0, 1.0};
  double diffusion_s_ = 0;
  double flicker_scale_ = 0;
  std::vector<double> flicker_corners_hz_;
  std::vector<double> flicker_state_;
};

}  // namespace haisnap
