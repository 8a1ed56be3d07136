// Loop

#include "loop.h"

#include <cmath>
#include <stdexcept>

namespace haisnap {

Loop::Loop(const Parameters& parameters, const LoopSettings& settings, const Channel& channel)
    : parameters_(parameters),
      settings_(settings),
      channel_(channel),
      supply_(parameters.vdd_v, settings.ripple_v, settings.ripple_hz, settings.ripple_phase),
      dco_(parameters, supply_, settings.seed * 4 + 1),
      divider_(parameters),
      dtc_(parameters, supply_, settings.seed * 4 + 2),
      snapshot_(parameters),
      tdc_(parameters, settings.seed * 4 + 3),
      retimer_(parameters) {
  channel_.presets.fcw = channel_.fcw;
  logic_.set_presets(channel_.presets);
  logic_.set_reset(true);
  auto out = logic_.outputs();
  BankCodes codes = channel_.codes;
  codes.fine_i = out.fine_i;
  codes.fine_p = out.fine_p;
  dco_.set_codes(0, codes);
  fcw_cycles_ = static_cast<long double>(channel_.fcw) / (1 << 19);
}

double Loop::target_hz() const {
  return 2.0 * static_cast<double>(fcw_cycles_) * parameters_.fref_hz;
}

double Loop::ckvd2_period() const { return 1 / (static_cast<double>(fcw_cycles_) * parameters_.fref_hz); }

void Loop::change_channel(const Channel& channel) {
  channel_ = channel;
  channel_.presets.fcw = channel_.fcw;
  logic_.set_presets(channel_.presets);
  BankCodes codes = dco_.codes();
  codes.coarse = channel.codes.coarse;
  codes.medium = channel.codes.medium;
  dco_.set_codes(now_, codes);
  next_codes_ = codes;
  fcw_cycles_ = static_cast<long double>(channel_.fcw) / (1 << 19);
}

void Loop::schedule(long double time, Kind kind, int cycle) {
  if (time < now_) throw std::logic_error("loop: an event was scheduled in the past");
  events_.push({time, sequence_++, kind, cycle});
}

long double Loop::ideal_phase(long double t) const {
  return ideal_phase_ + fcw_cycles_ * (t - ideal_time_) * static_cast<long double>(parameters_.fref_hz);
}

void Loop::run(int cycles, const std::function<void(Loop&, int)>& at_edge) {
  // Keep time and phase in long double. A 1 ms record reaches 1.2e6 CKVD2
  // cycles, where a double resolves only about 0.2 fs, and every code change
  // rebases the phase, so that rounding would add up over the record.
  const long double period = 1.0L / parameters_.fref_hz;
  next_codes_ = dco_.codes();
  schedule(settings_.reset_release_s, Kind::Reference, -1);
  for (int cycle = 0; cycle < cycles; cycle++)
    schedule(settings_.first_fref_s + cycle * period, Kind::Reference, cycle);

  while (!events_.empty()) {
    Event event = events_.top();
    events_.pop();
    now_ = event.time;
    switch (event.kind) {
      case Kind::Reference:
        if (event.cycle < 0) {
          set_reset(false);
        } else {
          reference(event.cycle, at_edge, cycles);
        }
        break;
      case Kind::FrefRise:
        fref_rise(event.cycle);
        break;
      case Kind::FrefFall:
        logic_.set_fref(false);
        break;
      case Kind::CkrRise:
        ckr_rise(event.cycle);
        break;
      case Kind::CkrFall:
        logic_.set_ckr(false, tdc_q_, pending_.phv);
        break;
      case Kind::Codes:
        dco_.set_codes(now_, next_codes_);
        break;
      case Kind::Sample:
        output_error_s_.push_back(
            static_cast<double>((ideal_phase(now_) - dco_.phase(now_)) * ckvd2_period()));
        break;
    }
  }
}

void Loop::reference(int cycle, const std::function<void(Loop&, int)>& at_edge, int cycles) {
  const long double period = 1.0L / parameters_.fref_hz;

  // Let the caller act first, then sample the DCO on the unshifted grid
  if (at_edge) at_edge(*this, cycle);
  if (anchored_) {
    ideal_phase_ = ideal_phase(now_);
    ideal_time_ = now_;
  }
  pending_ = CycleRecord();
  pending_.cycle = cycle;
  pending_.t_fref = now_;
  pending_.dco_phase = dco_.phase(now_);
  pending_.freq_error_hz = dco_.frequency_now() - target_hz();
  if (settings_.noisy && settings_.dco_noise) dco_.step_noise(now_, static_cast<double>(period));

  double shift = settings_.ref_shift ? settings_.ref_shift(cycle) : 0.0;
  schedule(now_ + settings_.ref_delay_s + shift, Kind::FrefRise, cycle);
  if (settings_.samples_per_cycle > 0 && anchored_ && cycle < cycles - 1)
    for (int k = 0; k < settings_.samples_per_cycle; k++)
      schedule(now_ + period * k / settings_.samples_per_cycle, Kind::Sample, cycle);
}

void Loop::fref_rise(int cycle) {
  const long double period = 1.0L / parameters_.fref_hz;
  logic_.set_fref(true);
  schedule(now_ + period / 2, Kind::FrefFall, cycle);
  if (cycle < settings_.first_ckr_edge) return;

  // Delay FREF and snap the next CKVD2 edge
  auto out = logic_.outputs();
  double delay = dtc_.delay(out.dtc_sel, out.dtc_fine, now_, settings_.noisy && settings_.dtc_noise);
  long double fref_dly = now_ + delay;
  Snap snap = snapshot_.take(dco_, divider_, fref_dly);

  // Place the DCO for the acquiring cycle's interval, as the settling run does
  if (cycle == settings_.acquire_edge && settings_.place) {
    long double wanted = fref_dly + settings_.place_interval_s - snapshot_.offset();
    long double at = dco_.phase(wanted - parameters_.divider_ckvd2_delay_s);
    dco_.shift_phase(std::round(at) - at);
    snap = snapshot_.take(dco_, divider_, fref_dly);
    pending_.dco_phase = dco_.phase(pending_.t_fref);
  }

  // Anchor the ideal phase so that the acquiring cycle's error is its interval off the lock point
  if (cycle == settings_.acquire_edge) {
    anchored_ = true;
    ideal_time_ = pending_.t_fref;
    ideal_phase_ = dco_.phase(pending_.t_fref) + (snap.interval_s - lock_interval()) / ckvd2_period();
  }
  if (anchored_)
    pending_.phase_error_s = static_cast<double>((ideal_phase_ - pending_.dco_phase) * ckvd2_period());

  // Convert the interval and capture the count at the snapped edge
  int code = tdc_.code(snap.interval_s, settings_.noisy && settings_.tdc_noise);
  tdc_q_ = Tdc::thermometer(code);
  pending_.dtc_cells = Dtc::added_cells(out.dtc_sel);
  pending_.dtc_fine = out.dtc_fine;
  pending_.tdc_code = code;
  pending_.phv = Divider::count(snap.edge.index);
  pending_.interval_s = snap.interval_s;
  pending_.fref_to_edge_s = static_cast<double>(snap.edge.time - now_);
  pending_.edge_index = snap.edge.index;

  long double rise = retimer_.ckr_rise(dco_, divider_, snap.edge);
  long double fall = retimer_.ckr_fall(dco_, divider_, snap.edge);
  if (fall >= now_ + period / 2) throw std::runtime_error("loop: CKR would still be high at the FREF fall");
  schedule(rise, Kind::CkrRise, cycle);
  schedule(fall, Kind::CkrFall, cycle);
}

void Loop::ckr_rise(int cycle) {
  logic_.set_ckr(true, tdc_q_, pending_.phv);
  auto out = logic_.outputs();

  // Record the cycle with the PHE that this CKR edge loaded
  CycleRecord record = pending_;
  record.cycle = cycle;
  record.phe_cycles = out.phe / 1024.0;
  record.fine_i = out.fine_i;
  record.fine_p = out.fine_p;
  record.lock = out.lock;
  record.slips = out.slips;
  records_.push_back(record);

  // Move the bank codes after the logic and switch delay
  next_codes_ = dco_.codes();
  next_codes_.fine_i = out.fine_i;
  next_codes_.fine_p = out.fine_p;
  schedule(now_ + parameters_.dco_code_delay_s, Kind::Codes, cycle);
}

}  // namespace haisnap

namespace haisnap {

// Rebuild the phase error from edge counts and snapped-edge times alone
// A closed-loop run gives only these, so this column is the one to compare
// with it. It differs from phase_error_s by (f/f_nominal - 1) times the
// FREF-to-edge time, a few hundred fs while the frequency is off.
void Loop::rebuild_edge_errors() {
  const CycleRecord* anchor = nullptr;
  for (const auto& record : records_)
    if (record.cycle == settings_.acquire_edge) anchor = &record;
  if (!anchor) return;
  double period = ckvd2_period();
  for (auto& record : records_) {
    if (record.cycle < anchor->cycle) continue;
    long double counted = (record.cycle - anchor->cycle) * fcw_cycles_ - (record.edge_index - anchor->edge_index);
    record.edge_error_s = anchor->phase_error_s + static_cast<double>(counted * period) +
                          (record.fref_to_edge_s - anchor->fref_to_edge_s);
  }
}

}  // namespace haisnap
