// Fixed-control logic for tests

#pragma once

#include "hualock/model.hpp"

// Holds band, code and step, keeps preset and hold for the first reference edges, and raises lock
// between two counts of reference edges. The PFD's clear rises with lost and falls on a falling reference edge.
class FixedLogic : public hualock::Logic {
 public:
  bool lost = false;

  FixedLogic(int ratio, int band, int code, int step, int preset_edges, int lock_rise, int lock_fall)
      : band_(band), code_(code), step_(step), preset_edges_(preset_edges), lock_rise_(lock_rise), lock_fall_(lock_fall) {
    divider_ = ratio < 8 ? (1u | static_cast<unsigned>(ratio - 4) << 1) : static_cast<unsigned>(ratio - 8) << 1;
  }

  hualock::LogicOutputs evaluate(const hualock::LogicInputs& in) override {
    if (!in.presetn) edges_ = 0;
    else if (in.ref && !reference_) ++edges_;
    if (lost || (!in.ref && reference_)) clear_ = lost;
    reference_ = in.ref;

    hualock::LogicOutputs out;
    out.bias_en = in.presetn;
    out.divider = static_cast<std::uint8_t>(divider_);
    out.step = static_cast<std::uint8_t>(step_);
    out.hold = out.preset = edges_ < preset_edges_;
    out.test = false;
    out.lock = edges_ >= lock_rise_ && edges_ < lock_fall_;
    out.pfd_clear = clear_;
    out.band = static_cast<std::uint8_t>(band_);
    out.code = static_cast<std::uint8_t>(code_);
    return out;
  }

 private:
  int band_, code_, step_, preset_edges_, lock_rise_, lock_fall_;
  unsigned divider_ = 0;
  int edges_ = 0;
  bool reference_ = false, clear_ = false;
};
