// Loop logic

#pragma once

#include <cstdint>
#include <memory>

class VerilatedContext;
class Vhaisnap_loop;

namespace haisnap {

struct LogicPresets {
  uint32_t fcw = 0;
  int p_gain = 0;
  int i_gain = 0;
  bool loop_on = true;
  int dtc_k = 0;
  int dtc_r = 0;
  int tdc_gain = 0;
  int lock_code = 0;
  int fine_i_init = 64;
};

struct LogicOutputs {
  int fine_i = 0;
  int fine_p = 0;
  uint16_t dtc_sel = 0;
  int dtc_fine = 0;
  bool lock = false;
  int slips = 0;
  int phe = 0;   // Q6.10 CKVD2 periods
};

// rtl/haisnap_loop.sv as Verilated, unchanged
class Logic {
public:
  Logic();
  ~Logic();
  Logic(const Logic&) = delete;
  Logic& operator=(const Logic&) = delete;

  void set_presets(const LogicPresets& presets);
  void set_reset(bool asserted);
  void set_fref(bool level);
  void set_ckr(bool level, uint8_t tdc_q, int phv);
  LogicOutputs outputs() const;

private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vhaisnap_loop> top_;
};

}  // namespace haisnap
