// EMILC loop model: the controller's pins, and the controller as the loop sees it.
#pragma once

#include <cstdint>
#include <memory>

namespace emilc {

// The pins of emilc_ctrl (shared/specification blocks list): inputs first, then outputs.
struct CtrlPins {
  std::uint8_t clk = 0, rst_n = 0, ckm = 0, ckr = 0, reg_we = 0, reg_addr = 0, reg_wdata = 0;
  std::uint8_t reg_rdata = 0, cm = 0, fm = 0, cr = 0, fr = 0;
  std::uint8_t inj_en = 0, locked = 0, lol = 0, cal_fail = 0, ready = 0;
};

// Anything that takes the inputs and gives the outputs: the Verilated emilc_ctrl in the model,
// a fixed set of outputs in the model's own tests.
class Controller {
 public:
  virtual ~Controller() = default;
  // Evaluates with the inputs in pins and writes the outputs into pins.
  virtual void eval(CtrlPins& pins) = 0;
};

// Outputs held by the test (the model's own tests: no logic).
class FixedController : public Controller {
 public:
  CtrlPins outputs;
  void eval(CtrlPins& pins) override {
    pins.reg_rdata = outputs.reg_rdata;
    pins.cm = outputs.cm;
    pins.fm = outputs.fm;
    pins.cr = outputs.cr;
    pins.fr = outputs.fr;
    pins.inj_en = outputs.inj_en;
    pins.locked = outputs.locked;
    pins.lol = outputs.lol;
    pins.cal_fail = outputs.cal_fail;
    pins.ready = outputs.ready;
  }
};

// The Verilated emilc_ctrl (ctrl_verilated.cpp; linked only where rtl/ is built). seed fixes the
// values that flops hold before their reset (Verilator's x-initial unique).
std::unique_ptr<Controller> make_verilated_controller(std::uint32_t seed);

}  // namespace emilc
