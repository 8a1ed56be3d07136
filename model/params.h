// Model parameters

#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace haisnap {

class ParameterError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

struct Parameters {
  std::string corner;
  double vdd_v = 0;
  double fref_hz = 0;

  double dco_l_eff_h = 0;
  double dco_c_fixed_f = 0;
  std::array<double, 5> dco_c_coarse_f{};
  std::array<double, 5> dco_c_medium_f{};
  std::array<double, 7> dco_c_fine_i_f{};
  std::array<double, 7> dco_c_fine_p_f{};
  double dco_pushing_hz_per_v = 0;
  int dco_tail_code = 0;
  std::array<double, 2> dco_phase_noise_dbc_hz{};
  double dco_code_delay_s = 0;
  int dco_lock_fine_i = 0;
  double dco_lock_freq_hz = 0;

  double divider_ckvd2_delay_s = 0;

  double dtc_offset_s = 0;
  std::array<double, 16> dtc_cell_s{};
  std::array<double, 64> dtc_fine_s{};
  double dtc_supply_s_per_v = 0;
  double dtc_noise_s_rms = 0;

  double snapshot_offset_s = 0;
  double snapshot_miss_s = 0;

  std::array<double, 8> tdc_thresholds_s{};
  double tdc_noise_s_rms = 0;

  int retimer_ckr_periods = 0;
  double retimer_ckr_delay_s = 0;

  uint32_t logic_fcw = 0;
  int logic_p_gain = 0;
  int logic_i_gain = 0;
  int logic_dtc_k = 0;
  int logic_dtc_r = 0;
  int logic_tdc_gain = 0;
  int logic_lock_code = 0;
  int logic_coarse = 0;
  int logic_medium = 0;
  int logic_fine_i_init = 0;
};

// Read model.param, throwing ParameterError that names the entry at fault
Parameters read_parameters(const std::string& path);
Parameters parse_parameters(const std::string& text, const std::string& source);

}  // namespace haisnap
