/* test case: a few cells in the form of sg13g2_stdcell's Liberty (typed by hand, pins and
   functions only): a reset flop, a latch with no reset, a clock gate, a buffer, an inverter,
   the tie cells and a NAND */
library (reset_test_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbpq_1) {
    area : 48.98;
    pin (CLK) { direction : "input"; clock : "true"; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (D) { direction : "input"; }
    pin (GATE) { direction : "input"; }
    pin (Q) { direction : "output"; function : "IQ"; }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_lgcp_1) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (CLK) { direction : "input"; }
    pin (GATE) { direction : "input"; }
    pin (GCLK) { direction : "output"; function : "CLK * int_GATE"; }
    latch (int_GATE,int_GATE_N) {
      data_in : "GATE";
      enable : "!CLK";
    }
  }
  cell (sg13g2_buf_4) {
    pin (A) { direction : "input"; }
    pin (X) { direction : "output"; function : "A"; }
  }
  cell (sg13g2_inv_1) {
    pin (A) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A)"; }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) { direction : "output"; function : "1"; }
  }
  cell (sg13g2_tielo) {
    pin (L_LO) { direction : "output"; function : "0"; }
  }
  cell (sg13g2_nand2_1) {
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (Y) { direction : "output"; function : "!(A*B)"; }
  }
}
