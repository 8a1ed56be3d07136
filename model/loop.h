// Loop

#pragma once

#include <functional>
#include <queue>
#include <vector>

#include "dco.h"
#include "divider.h"
#include "dtc.h"
#include "logic.h"
#include "retimer.h"
#include "snapshot.h"
#include "tdc.h"

namespace haisnap {

struct LoopSettings {
  int acquire_edge = 5;            // FREF edge, from 0, whose cycle the logic acquires
  int first_ckr_edge = 1;          // first FREF edge with a CKR, set by the retimer enable
  double reset_release_s = 1e-9;
  double first_fref_s = 2e-9;
  bool place = false;              // set the acquiring cycle's interval to place_interval_s
  double place_interval_s = 0;
  bool noisy = false;
  bool dco_noise = true;           // sources that noisy turns on
  bool dtc_noise = true;
  bool tdc_noise = true;
  uint64_t seed = 1;
  double ripple_v = 0;
  double ripple_hz = 0;
  double ripple_phase = 0;         // radians at t = 0
  double ref_delay_s = 0;          // fixed FREF delay, at least the largest shift
  std::function<double(int)> ref_shift;   // FREF shift of each edge, s
  int samples_per_cycle = 0;       // output time error samples between FREF edges
};

struct Channel {
  uint32_t fcw = 0;                // 19 fractional bits
  LogicPresets presets;
  BankCodes codes;                 // coarse and medium used; fine codes come from the logic
};

struct CycleRecord {
  int cycle = 0;                   // FREF edge from 0
  long double t_fref = 0;          // nominal FREF edge
  long double dco_phase = 0;       // CKVD2 cycles at t_fref
  double phase_error_s = 0;        // DCO late against the ideal phase, at t_fref
  double freq_error_hz = 0;        // CKV against FCW fref 2, at t_fref
  double phe_cycles = 0;           // from the logic, CKVD2 periods
  int fine_i = 0;
  int fine_p = 0;
  int dtc_cells = 0;               // cells beyond the first
  int dtc_fine = 0;
  int tdc_code = 0;
  int phv = 0;
  double interval_s = 0;
  double fref_to_edge_s = 0;       // snapped edge minus FREF, both as shifted
  double edge_error_s = 0;         // phase_error_s rebuilt from edge counts and times, as from a run
  long double edge_index = 0;
  bool lock = false;
  int slips = 0;
};

class Loop {
public:
  Loop(const Parameters& parameters, const LoopSettings& settings, const Channel& channel);

  // Run to FREF edge cycles - 1; at_edge is called at each nominal FREF edge
  void run(int cycles, const std::function<void(Loop&, int)>& at_edge = {});

  void change_channel(const Channel& channel);
  void set_reset(bool asserted) { reset_ = asserted; logic_.set_reset(asserted); }

  // Acquire again at a later FREF edge, placed or not, after a reset
  void acquire_again(int cycle, bool place, double interval_s) {
    settings_.acquire_edge = cycle;
    settings_.place = place;
    settings_.place_interval_s = interval_s;
    anchored_ = false;
  }

  const std::vector<CycleRecord>& records() const { return records_; }
  void rebuild_edge_errors();
  const std::vector<double>& output_error() const { return output_error_s_; }
  const Channel& channel() const { return channel_; }
  const Dco& dco() const { return dco_; }
  double target_hz() const;
  double ckvd2_period() const;
  double lock_interval() const { return tdc_.centre(parameters_.logic_lock_code); }
  int bad_dtc_codes() const { return dtc_.bad_codes(); }
  double reference_period() const { return 1 / parameters_.fref_hz; }

private:
  enum class Kind { Reference, FrefRise, FrefFall, CkrRise, CkrFall, Codes, Sample };
  struct Event {
    long double time;
    long sequence;
    Kind kind;
    int cycle;
    bool operator>(const Event& other) const {
      return time != other.time ? time > other.time : sequence > other.sequence;
    }
  };

  void schedule(long double time, Kind kind, int cycle);
  void reference(int cycle, const std::function<void(Loop&, int)>& at_edge, int cycles);
  void fref_rise(int cycle);
  void ckr_rise(int cycle);
  long double ideal_phase(long double t) const;

  const Parameters& parameters_;
  LoopSettings settings_;
  Channel channel_;
  Supply supply_;
  Dco dco_;
  Divider divider_;
  Dtc dtc_;
  Snapshot snapshot_;
  Tdc tdc_;
  Retimer retimer_;
  Logic logic_;
  bool reset_ = true;

  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
  long sequence_ = 0;
  long double now_ = 0;

  // Ideal phase, anchored at the acquiring edge and stepped by FCW each cycle
  bool anchored_ = false;
  long double ideal_phase_ = 0;
  long double ideal_time_ = 0;
  long double fcw_cycles_ = 0;

  // Cycle in flight from FREF to CKR
  CycleRecord pending_;
  uint8_t tdc_q_ = 0;
  BankCodes next_codes_;
  std::vector<CycleRecord> records_;
  std::vector<double> output_error_s_;
};

}  // namespace haisnap
