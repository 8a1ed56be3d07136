// Loop logic

#include "logic.h"

#include "Vhaisnap_loop.h"
#include "verilated.h"

namespace haisnap {

Logic::Logic() : context_(new VerilatedContext), top_(new Vhaisnap_loop{context_.get()}) {
  top_->ckr = 0;
  top_->fref = 0;
  top_->rst_n = 0;
  top_->tdc_q = 0;
  top_->phv = 0;
  top_->eval();
}

Logic::~Logic() { top_->final(); }

void Logic::set_presets(const LogicPresets& presets) {
  top_->fcw = presets.fcw;
  top_->p_gain = presets.p_gain;
  top_->i_gain = presets.i_gain;
  top_->loop_on = presets.loop_on;
  top_->dtc_k = presets.dtc_k;
  top_->dtc_r = presets.dtc_r;
  top_->tdc_gain = presets.tdc_gain;
  top_->lock_code = presets.lock_code;
  top_->fine_i_init = presets.fine_i_init;
  top_->eval();
}

void Logic::set_reset(bool asserted) {
  top_->rst_n = !asserted;
  top_->eval();
}

void Logic::set_fref(bool level) {
  top_->fref = level;
  top_->eval();
}

void Logic::set_ckr(bool level, uint8_t tdc_q, int phv) {
  top_->tdc_q = tdc_q;
  top_->phv = phv & 63;
  top_->ckr = level;
  top_->eval();
}

LogicOutputs Logic::outputs() const {
  LogicOutputs out;
  out.fine_i = top_->fine_i;
  out.fine_p = top_->fine_p;
  out.dtc_sel = top_->dtc_sel;
  out.dtc_fine = top_->dtc_fine;
  out.lock = top_->lock;
  out.slips = top_->slips;
  out.phe = static_cast<int16_t>(top_->phe);
  return out;
}

}  // namespace haisnap
