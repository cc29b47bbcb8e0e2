// Verilated gain-control logic

#include <verilated.h>

#include "Vhualock_logic.h"
#include "hualock/model.hpp"

namespace hualock {

namespace {

class RtlLogic : public Logic {
 public:
  RtlLogic() : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(0);
    top_ = std::make_unique<Vhualock_logic>(context_.get(), "hualock_logic");
  }

  ~RtlLogic() override { top_->final(); }

  LogicOutputs evaluate(const LogicInputs& in) override {
    top_->fb = in.fb;
    top_->ckosc = in.ckosc;
    top_->ref = in.ref;
    top_->early = in.early;
    top_->late = in.late;
    top_->miss = in.miss;
    top_->pclk = in.pclk;
    top_->presetn = in.presetn;
    top_->psel = in.psel;
    top_->penable = in.penable;
    top_->pwrite = in.pwrite;
    top_->paddr = in.paddr & 15;
    top_->pwdata = in.pwdata;
    top_->eval();

    LogicOutputs out;
    out.prdata = top_->prdata;
    out.bias_en = top_->bias_en;
    out.divider = top_->divider;
    out.step = top_->step;
    out.hold = top_->hold;
    out.pfd_clear = top_->pfd_clear;
    out.test = top_->test;
    out.preset = top_->preset;
    out.lock = top_->lock;
    out.band = top_->band;
    out.code = top_->code;
    return out;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vhualock_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_rtl_logic() { return std::make_unique<RtlLogic>(); }

}  // namespace hualock
