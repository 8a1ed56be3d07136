// Snapshot

#pragma once

#include "divider.h"

namespace haisnap {

struct Snap {
  Ckvd2Edge edge;
  double interval_s = 0;   // as the TDC sees it
};

class Snapshot {
public:
  explicit Snapshot(const Parameters& parameters)
      : offset_s_(parameters.snapshot_offset_s), miss_s_(parameters.snapshot_miss_s) {}

  // Pass the first CKVD2 rise beyond the miss region after FREF_DLY
  Snap take(const Dco& dco, const Divider& divider, long double fref_dly) const {
    Snap snap;
    snap.edge = divider.rise_after(dco, fref_dly + miss_s_);
    snap.interval_s = static_cast<double>(snap.edge.time - fref_dly) + offset_s_;
    return snap;
  }

  double offset() const { return offset_s_; }
  double miss() const { return miss_s_; }

private:
  double offset_s_;
  double miss_s_;
};

}  // namespace haisnap
