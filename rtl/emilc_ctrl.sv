// emilc_ctrl: EMILC controller, top of the logic.
//
// Clocks: clk = ref/2 = 100 MHz, the only clock of the sequencer and the register block; ckm and
// ckr are the main and replica ring/32 clocks (75..100 MHz in use), asynchronous to clk, each
// clocking only its own Gray-code counter and that counter's reset synchroniser.
// Reset: rst_n, asynchronous and active low. It resets every flop at once (also with a stopped
// or unknown clock); each domain leaves reset two of its own clock edges after rst_n rises
// (emilc_rst_sync).
// Outputs: every output is a clk-domain flop (codes, flags, and reg_rdata, which is the read
// mux of reg_addr registered: a read gives the data one clk edge after the address).
// The register map and the sequence are in docs/registers.md.
module emilc_ctrl
  import emilc_pkg::*;
(
  input  logic       clk,        // ref/2, 100 MHz
  input  logic       rst_n,      // asynchronous reset, active low
  input  logic       ckm,        // main ring / 32
  input  logic       ckr,        // replica ring / 32
  input  logic       reg_we,     // write reg_wdata at reg_addr on this clk edge
  input  logic [AddrW-1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,  // register at reg_addr, one clk edge after the address
  output logic [2:0] cm,         // main ring band code
  output logic [6:0] fm,         // main ring fine code
  output logic [2:0] cr,         // replica ring band code
  output logic [6:0] fr,         // replica ring fine code
  output logic       inj_en,     // injection enable (pulse generator en)
  output logic       locked,
  output logic       lol,        // loss of lock: set at the loss, cleared at the next lock
  output logic       cal_fail,
  output logic       ready       // calibration done and injection on
);

  // ---- clk-domain reset ----
  logic rst_clk_n;

  emilc_rst_sync u_clk_rst_sync (
    .clk_i  (clk),
    .rst_ni (rst_n),
    .rst_no (rst_clk_n)
  );

  // ---- ring counters ----
  logic            m_start, r_start, m_done, r_done;
  logic [1:0]      m_len, r_len;
  logic [CntW-1:0] m_count, r_count;
  logic            unused_m_stall, r_stall;
  cfg_t            cfg;

  emilc_freq_cnt #(.Width(CntW)) u_main_cnt (
    .clk_i       (clk),
    .rst_ni      (rst_clk_n),
    .ring_ck_i   (ckm),
    .ring_rst_ni (rst_n),
    .start_i     (m_start),
    .len_i       (m_len),
    .settle_i    (cfg.settle),
    .done_o      (m_done),
    .count_o     (m_count),
    .stall_o     (unused_m_stall)
  );

  emilc_freq_cnt #(.Width(CntW)) u_repl_cnt (
    .clk_i       (clk),
    .rst_ni      (rst_clk_n),
    .ring_ck_i   (ckr),
    .ring_rst_ni (rst_n),
    .start_i     (r_start),
    .len_i       (r_len),
    .settle_i    (cfg.settle),
    .done_o      (r_done),
    .count_o     (r_count),
    .stall_o     (r_stall)
  );

  // ---- registers ----
  logic       start, manual, man_inj_en, track_en;
  logic [4:0] ndiv;
  logic [2:0] man_cm, man_cr;
  logic [6:0] man_fm, man_fr;
  logic       lol_seen, trk_fault, trk_step, trk_nomove, code_end, lol_rep, cal_step;
  logic [3:0] lol_max, lol_win;
  logic [3:0] state;
  logic [7:0] offset, lol_cnt, trk_cnt;
  logic [7:0] m_d32, r_d32;
  logic [8:0] hstep;

  emilc_regs u_regs (
    .clk_i        (clk),
    .rst_ni       (rst_clk_n),
    .we_i         (reg_we),
    .addr_i       (reg_addr),
    .wdata_i      (reg_wdata),
    .rdata_o      (reg_rdata),
    .start_o      (start),
    .manual_o     (manual),
    .man_inj_en_o (man_inj_en),
    .track_en_o   (track_en),
    .ndiv_o       (ndiv),
    .man_cm_o     (man_cm),
    .man_fm_o     (man_fm),
    .man_cr_o     (man_cr),
    .man_fr_o     (man_fr),
    .lol_max_o    (lol_max),
    .lol_win_o    (lol_win),
    .cfg_o        (cfg),
    .ready_i      (ready),
    .locked_i     (locked),
    .lol_seen_i   (lol_seen),
    .cal_fail_i   (cal_fail),
    .state_i      (state),
    .cm_i         (cm),
    .fm_i         (fm),
    .cr_i         (cr),
    .fr_i         (fr),
    .offset_i     (offset),
    .lol_cnt_i    (lol_cnt),
    .trk_cnt_i    (trk_cnt),
    .trk_fault_i  (trk_fault),
    .trk_step_i   (trk_step),
    .code_end_i   (code_end),
    .lol_rep_i    (lol_rep),
    .trk_nomove_i (trk_nomove),
    .cal_step_i   (cal_step),
    .m_count_i    (m_count),
    .r_count_i    (r_count),
    .m_d32_i      (m_d32),
    .r_d32_i      (r_d32),
    .hstep_i      (hstep)
  );

  // ---- sequencer ----
  emilc_seq u_seq (
    .clk_i        (clk),
    .rst_ni       (rst_clk_n),
    .start_i      (start),
    .manual_i     (manual),
    .man_inj_en_i (man_inj_en),
    .track_en_i   (track_en),
    .ndiv_i       (ndiv),
    .man_cm_i     (man_cm),
    .man_fm_i     (man_fm),
    .man_cr_i     (man_cr),
    .man_fr_i     (man_fr),
    .lol_max_i    (lol_max),
    .lol_win_i    (lol_win),
    .cfg_i        (cfg),
    .m_start_o    (m_start),
    .m_len_o      (m_len),
    .m_done_i     (m_done),
    .m_count_i    (m_count),
    .r_start_o    (r_start),
    .r_len_o      (r_len),
    .r_done_i     (r_done),
    .r_count_i    (r_count),
    .r_stall_i    (r_stall),
    .cm_o         (cm),
    .fm_o         (fm),
    .cr_o         (cr),
    .fr_o         (fr),
    .inj_en_o     (inj_en),
    .locked_o     (locked),
    .lol_o        (lol),
    .cal_fail_o   (cal_fail),
    .ready_o      (ready),
    .lol_seen_o   (lol_seen),
    .trk_fault_o  (trk_fault),
    .trk_step_o   (trk_step),
    .trk_nomove_o (trk_nomove),
    .code_end_o   (code_end),
    .lol_rep_o    (lol_rep),
    .cal_step_o   (cal_step),
    .state_o      (state),
    .offset_o     (offset),
    .lol_cnt_o    (lol_cnt),
    .trk_cnt_o    (trk_cnt),
    .m_d32_o      (m_d32),
    .r_d32_o      (r_d32),
    .hstep_o      (hstep)
  );

endmodule
