// EMILC loop model: the Verilated emilc_ctrl (rtl/) behind the Controller interface. The RTL is
// Verilated with --x-assign unique --x-initial unique: the flops hold seeded random values until
// the reset reaches them, so the model sees what the reset really sets.
#include <memory>

#include "Vemilc_ctrl.h"
#include "controller.hpp"
#include "verilated.h"

namespace emilc {

namespace {

class VerilatedController : public Controller {
 public:
  explicit VerilatedController(std::uint32_t seed) : context_(std::make_unique<VerilatedContext>()) {
    context_->randReset(2);                       // random values before reset
    context_->randSeed(int(seed == 0 ? 1 : seed));  // fixed seed (0 would mean a random one)
    top_ = std::make_unique<Vemilc_ctrl>(context_.get(), "emilc_ctrl");
  }
  ~VerilatedController() override { top_->final(); }

  void eval(CtrlPins& pins) override {
    top_->clk = pins.clk & 1;
    top_->rst_n = pins.rst_n & 1;
    top_->ckm = pins.ckm & 1;
    top_->ckr = pins.ckr & 1;
    top_->reg_we = pins.reg_we & 1;
    top_->reg_addr = pins.reg_addr & 15;
    top_->reg_wdata = pins.reg_wdata;
    top_->eval();
    pins.reg_rdata = top_->reg_rdata;
    pins.cm = top_->cm;
    pins.fm = top_->fm;
    pins.cr = top_->cr;
    pins.fr = top_->fr;
    pins.inj_en = top_->inj_en;
    pins.locked = top_->locked;
    pins.lol = top_->lol;
    pins.cal_fail = top_->cal_fail;
    pins.ready = top_->ready;
  }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vemilc_ctrl> top_;
};

}  // namespace

std::unique_ptr<Controller> make_verilated_controller(std::uint32_t seed) {
  return std::make_unique<VerilatedController>(seed);
}

}  // namespace emilc
