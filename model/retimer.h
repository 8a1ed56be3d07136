// Retimer

#pragma once

#include "divider.h"

namespace haisnap {

class Retimer {
public:
  explicit Retimer(const Parameters& parameters)
      : periods_(parameters.retimer_ckr_periods), delay_s_(parameters.retimer_ckr_delay_s) {}

  long double ckr_rise(const Dco& dco, const Divider& divider, const Ckvd2Edge& snapped) const {
    return divider.rise(dco, snapped.index + periods_).time + delay_s_;
  }

  // CKR stays high for five CKVD2 periods, more than the four the logic needs
  long double ckr_fall(const Dco& dco, const Divider& divider, const Ckvd2Edge& snapped) const {
    return divider.rise(dco, snapped.index + periods_ + 5).time + delay_s_;
  }

private:
  int periods_;
  double delay_s_;
};

}  // namespace haisnap
