// Channels

#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "loop.h"

namespace haisnap {

struct ChannelName {
  std::string standard;
  double frequency_hz;
  std::string label() const { return standard + " " + std::to_string(static_cast<int>(std::lround(frequency_hz / 1e6))); }
};

// BLE 2402 to 2480 MHz in 2 MHz steps, then IEEE 802.15.4 2405 to 2480 MHz in 5 MHz steps
inline std::vector<ChannelName> every_channel() {
  std::vector<ChannelName> list;
  for (int mhz = 2402; mhz <= 2480; mhz += 2) list.push_back({"ble", mhz * 1e6});
  for (int mhz = 2405; mhz <= 2480; mhz += 5) list.push_back({"15.4", mhz * 1e6});
  return list;
}

// Presets and band codes of a channel
// The gains scale with the CKVD2 period as the presets of the settling run
// do, and the band codes are the nearest in the model's own capacitance
// model, because the logic has no band search yet.
inline Channel make_channel(const Parameters& parameters, const Dco& dco, double frequency_hz) {
  Channel channel;
  channel.fcw = static_cast<uint32_t>(std::lround(frequency_hz / (2 * parameters.fref_hz) * (1 << 19)));
  double period = 1 / (channel.fcw / double(1 << 19) * parameters.fref_hz);
  double preset_period = 1 / (parameters.logic_fcw / double(1 << 19) * parameters.fref_hz);

  LogicPresets& presets = channel.presets;
  presets.fcw = channel.fcw;
  presets.p_gain = parameters.logic_p_gain;
  presets.i_gain = parameters.logic_i_gain;
  presets.loop_on = true;
  presets.dtc_r = parameters.logic_dtc_r;
  presets.lock_code = parameters.logic_lock_code;
  if (channel.fcw == parameters.logic_fcw) {
    presets.dtc_k = parameters.logic_dtc_k;
    presets.tdc_gain = parameters.logic_tdc_gain;
    channel.codes = {parameters.logic_coarse, parameters.logic_medium, parameters.logic_fine_i_init, 64};
    presets.fine_i_init = parameters.logic_fine_i_init;
    return channel;
  }
  presets.dtc_k = static_cast<int>(std::lround(parameters.logic_dtc_k * period / preset_period));
  presets.tdc_gain = static_cast<int>(std::lround(parameters.logic_tdc_gain * preset_period / period));

  // Pick the band with fine_i at mid code, then the nearest fine_i
  double target = channel.fcw / double(1 << 19) * 2 * parameters.fref_hz;
  BankCodes best;
  double best_error = 1e300;
  for (int coarse = 0; coarse < 32; coarse++)
    for (int medium = 0; medium < 32; medium++) {
      BankCodes codes{coarse, medium, 64, 64};
      double error = std::fabs(dco.frequency(codes) - target);
      if (error < best_error) {
        best_error = error;
        best = codes;
      }
    }
  best_error = 1e300;
  int fine_i = 64;
  for (int code = 0; code < 128; code++) {
    BankCodes codes{best.coarse, best.medium, code, 64};
    double error = std::fabs(dco.frequency(codes) - target);
    if (error < best_error) {
      best_error = error;
      fine_i = code;
    }
  }
  channel.codes = {best.coarse, best.medium, fine_i, 64};
  presets.fine_i_init = fine_i;
  return channel;
}

}  // namespace haisnap
