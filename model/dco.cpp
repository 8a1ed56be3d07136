// DCO

#include "dco.h"

#include <cmath>

namespace haisnap {

namespace {

template <size_t N>
double bank(const std::array<double, N>& bits, int code) {
  double sum = 0;
  for (size_t b = 0; b < N; b++)
    if ((code >> b) & 1) sum += bits[b];
  return sum;
}

}  // namespace

Dco::Dco(const Parameters& parameters, const Supply& supply, uint64_t seed)
    : parameters_(parameters), supply_(supply), random_(seed) {
  // Trim the fixed capacitance to the measured lock frequency
  // The bit sum alone misses the bench's curvature, which is several hundred
  // kHz at the lock codes, so it is anchored where the loop runs.
  BankCodes lock{parameters.logic_coarse, parameters.logic_medium, parameters.dco_lock_fine_i, 64};
  double target = 1 / (std::pow(2 * M_PI * parameters.dco_lock_freq_hz, 2) * parameters.dco_l_eff_h);
  trim_f_ = target - capacitance(lock);
  if (capacitance(lock) + trim_f_ <= 0) throw ParameterError("dco: the lock frequency gives no capacitance");

  // Split L(f) into white and flicker FM, L = a/f^2 + b/f^3
  double f_low = 1e5, f_high = 1e6;
  double low = std::pow(10.0, parameters.dco_phase_noise_dbc_hz[0] / 10);
  double high = std::pow(10.0, parameters.dco_phase_noise_dbc_hz[1] / 10);
  double b = (low * f_low * f_low - high * f_high * f_high) / (1 / f_low - 1 / f_high);
  if (b < 0) b = 0;
  double a = high * f_high * f_high - b / f_high;
  if (a < 0) a = 0;

  // White FM gives a random walk of the time error, variance a/f0^2 per second
  double f0 = parameters.dco_lock_freq_hz;
  diffusion_s_ = a / (f0 * f0);

  // Flicker FM as Lorentzians two a decade, each of variance 2 b ln(r)
  // Their sum has a frequency-noise density 2 b / f between the first and
  // last corners (1 kHz to 3 MHz), which is where the loop lets it through.
  double ratio = std::sqrt(10.0);
  for (double corner = 1e3; corner <= 3.2e6; corner *= ratio) flicker_corners_hz_.push_back(corner);
  flicker_state_.assign(flicker_corners_hz_.size(), 0.0);
  flicker_scale_ = std::sqrt(2 * b * std::log(ratio));

  codes_ = {parameters.logic_coarse, parameters.logic_medium, parameters.logic_fine_i_init, 64};
  frequency_hz_ = frequency(codes_);
}

double Dco::capacitance(const BankCodes& codes) const {
  return parameters_.dco_c_fixed_f + trim_f_ + bank(parameters_.dco_c_coarse_f, codes.coarse) +
         bank(parameters_.dco_c_medium_f, codes.medium) + bank(parameters_.dco_c_fine_i_f, codes.fine_i) +
         bank(parameters_.dco_c_fine_p_f, codes.fine_p);
}

double Dco::frequency(const BankCodes& codes) const {
  return 1 / (2 * M_PI * std::sqrt(parameters_.dco_l_eff_h * capacitance(codes)));
}

long double Dco::phase(long double t) const {
  // Pushing moves the CKV frequency by pushing * dv, half of that at CKVD2
  long double pushed = parameters_.dco_pushing_hz_per_v *
                       (supply_.deviation_integral(t) - supply_.deviation_integral(time_base_));
  return phase_base_ + 0.5L * ((frequency_hz_ + noise_hz_) * (t - time_base_) + pushed);
}

long double Dco::time_of_phase(long double target) const {
  // Start from the segment's line and polish with Newton's method for the ripple
  long double rate = 0.5L * (frequency_hz_ + noise_hz_);
  long double t = time_base_ + (target - phase_base_) / rate;
  for (int i = 0; i < 4; i++) {
    long double slope = rate + 0.5L * parameters_.dco_pushing_hz_per_v * supply_.deviation(t);
    t -= (phase(t) - target) / slope;
  }
  return t;
}

void Dco::rebase(long double t) {
  phase_base_ = phase(t);
  time_base_ = t;
}

void Dco::set_codes(long double t, const BankCodes& codes) {
  rebase(t);
  codes_ = codes;
  frequency_hz_ = frequency(codes);
}

void Dco::step_noise(long double t, double cycle_s) {
  rebase(t);
  double offset = 0;
  if (diffusion_s_ > 0) {
    double jitter = std::sqrt(diffusion_s_ * cycle_s) * normal_(random_);
    offset += frequency_hz_ * jitter / cycle_s;
  }
  for (size_t k = 0; k < flicker_state_.size(); k++) {
    double decay = std::exp(-2 * M_PI * flicker_corners_hz_[k] * cycle_s);
    flicker_state_[k] = decay * flicker_state_[k] + std::sqrt(1 - decay * decay) * flicker_scale_ * normal_(random_);
    offset += flicker_state_[k];
  }
  noise_hz_ = offset;
}

}  // namespace haisnap
