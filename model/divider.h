// Divider and phase counter

#pragma once

#include <cmath>

#include "dco.h"

namespace haisnap {

struct Ckvd2Edge {
  long double time = 0;
  long double index = 0;   // whole CKVD2 cycles of the DCO phase
};

class Divider {
public:
  explicit Divider(const Parameters& parameters) : delay_s_(parameters.divider_ckvd2_delay_s) {}

  // First CKVD2 rise after t
  Ckvd2Edge rise_after(const Dco& dco, long double t) const {
    long double index = std::floor(dco.phase(t - delay_s_)) + 1;
    return {dco.time_of_phase(index) + delay_s_, index};
  }

  Ckvd2Edge rise(const Dco& dco, long double index) const {
    return {dco.time_of_phase(index) + delay_s_, index};
  }

  // Count of CKVD2 rises modulo 64, as the counter holds it after this rise
  static int count(long double index) {
    long double wrapped = std::fmod(index, 64.0L);
    if (wrapped < 0) wrapped += 64;
    return static_cast<int>(wrapped);
  }

private:
  double delay_s_;
};

}  // namespace haisnap
