// emilc_regs: the controller's register block (16 addresses of 8 bits, see docs/registers.md).
// Writes: reg_we high at a clk edge writes reg_wdata into the register at reg_addr (read-only
// addresses ignore it). Reads: reg_rdata is a clk-domain flop that takes the read mux of
// reg_addr at every clk edge, so a read gives the register's value one clk cycle after the
// address is presented, and the output is a flop (known during reset, whatever the inputs do,
// and with no combinational path from reg_addr to reg_rdata for the flow to time).
module emilc_regs
  import emilc_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  // register port
  input  logic       we_i,
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  output logic [7:0] rdata_o,
  // to the sequencer
  output logic       start_o,      // one-cycle pulse: CTRL written with bit 0 set
  output logic       manual_o,
  output logic       man_inj_en_o,
  output logic       track_en_o,
  output logic [4:0] ndiv_o,
  output logic [2:0] man_cm_o,
  output logic [6:0] man_fm_o,
  output logic [2:0] man_cr_o,
  output logic [6:0] man_fr_o,
  output logic [3:0] lol_max_o,    // LOLCFG[3:0]
  output logic [3:0] lol_win_o,    // LOLCFG[7:4]
  // read-only values from the sequencer
  input  logic       ready_i,
  input  logic       locked_i,
  input  logic       lol_seen_i,
  input  logic       cal_fail_i,
  input  logic [3:0] state_i,
  input  logic [2:0] cm_i,
  input  logic [6:0] fm_i,
  input  logic [2:0] cr_i,
  input  logic [6:0] fr_i,
  input  logic [7:0] offset_i,
  input  logic [7:0] lol_cnt_i,
  input  logic [7:0] trk_cnt_i,
  input  logic       trk_fault_i,  // tracking refused a replica window (sticky)
  input  logic       trk_step_i,   // tracking re-measured the fine step (sticky)
  input  logic       code_end_i,   // a fine code at 0 or 127 while locking or locked (sticky)
  input  logic       lol_rep_i,    // a loss of lock within T of the one before (sticky)
  input  logic       trk_nomove_i, // a tracking step did not move the count (sticky)
  input  logic       cal_step_i    // Verify failed on a fine step estimate (sticky)
);

  // Reset values: N = 16 (3.2 GHz from 200 MHz), tracking on, automatic mode, manual codes at
  // band 0 and mid-scale fine; LOLCFG: the 4th loss of a row of repeats (each within 1024 x
  // 2^7 cycles, 1.31 ms, of the one before) ends in cal_fail. A recovery (band search to lock)
  // takes 87 us, so a ring that slips again at once repeats in 0.1 to 0.2 ms, and a row of 4
  // ends in cal_fail within 1 ms; losses further apart than 1.31 ms (an isolated disturbance,
  // a reference glitch now and then) each recover on their own.
  localparam logic [4:0] NdivReset  = 5'd16;
  localparam logic [6:0] FineMid    = 7'd64;
  localparam logic [3:0] LolMaxReset = 4'd4;
  localparam logic [3:0] LolWinReset = 4'd7;

  logic       start_q, start_d;
  logic       manual_q, manual_d;
  logic       man_inj_q, man_inj_d;
  logic       track_q, track_d;
  logic [4:0] ndiv_q, ndiv_d;
  logic [2:0] man_cm_q, man_cm_d;
  logic [6:0] man_fm_q, man_fm_d;
  logic [2:0] man_cr_q, man_cr_d;
  logic [6:0] man_fr_q, man_fr_d;
  logic [3:0] lol_max_q, lol_max_d;
  logic [3:0] lol_win_q, lol_win_d;
  logic [7:0] rdata_q, rdata_d;

  // Write decode.
  always_comb begin
    start_d   = 1'b0;
    manual_d  = manual_q;
    man_inj_d = man_inj_q;
    track_d   = track_q;
    ndiv_d    = ndiv_q;
    man_cm_d  = man_cm_q;
    man_fm_d  = man_fm_q;
    man_cr_d  = man_cr_q;
    man_fr_d  = man_fr_q;
    lol_max_d = lol_max_q;
    lol_win_d = lol_win_q;
    if (we_i) begin
      unique case (addr_i)
        AddrCtrl: begin
          start_d   = wdata_i[0];
          manual_d  = wdata_i[1];
          man_inj_d = wdata_i[2];
          track_d   = wdata_i[3];
        end
        AddrNdiv:  ndiv_d   = wdata_i[4:0];
        AddrManCm: man_cm_d = wdata_i[2:0];
        AddrManFm: man_fm_d = wdata_i[6:0];
        AddrManCr: man_cr_d = wdata_i[2:0];
        AddrManFr: man_fr_d = wdata_i[6:0];
        AddrLolCfg: begin
          lol_max_d = wdata_i[3:0];
          lol_win_d = wdata_i[7:4];
        end
        default: ;  // read-only or unused address: the write is ignored
      endcase
    end
  end

  // Read mux (registered below).
  always_comb begin
    unique case (addr_i)
      AddrCtrl:   rdata_d = {4'b0, track_q, man_inj_q, manual_q, 1'b0};
      AddrNdiv:   rdata_d = {3'b0, ndiv_q};
      AddrStatus: rdata_d = {state_i, cal_fail_i, lol_seen_i, locked_i, ready_i};
      AddrManCm:  rdata_d = {5'b0, man_cm_q};
      AddrManFm:  rdata_d = {1'b0, man_fm_q};
      AddrManCr:  rdata_d = {5'b0, man_cr_q};
      AddrManFr:  rdata_d = {1'b0, man_fr_q};
      AddrCm:     rdata_d = {5'b0, cm_i};
      AddrFm:     rdata_d = {1'b0, fm_i};
      AddrCr:     rdata_d = {5'b0, cr_i};
      AddrFr:     rdata_d = {1'b0, fr_i};
      AddrOffset: rdata_d = offset_i;
      AddrLolCnt: rdata_d = lol_cnt_i;
      AddrTrkCnt: rdata_d = trk_cnt_i;
      AddrFlags:  rdata_d = {2'b0, cal_step_i, trk_nomove_i, lol_rep_i, code_end_i, trk_step_i,
                             trk_fault_i};
      AddrLolCfg: rdata_d = {lol_win_q, lol_max_q};
      default:    rdata_d = 8'h00;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q   <= 1'b0;
      manual_q  <= 1'b0;
      man_inj_q <= 1'b0;
      track_q   <= 1'b1;
      ndiv_q    <= NdivReset;
      man_cm_q  <= 3'd0;
      man_fm_q  <= FineMid;
      man_cr_q  <= 3'd0;
      man_fr_q  <= FineMid;
      lol_max_q <= LolMaxReset;
      lol_win_q <= LolWinReset;
      rdata_q   <= 8'h00;
    end else begin
      start_q   <= start_d;
      manual_q  <= manual_d;
      man_inj_q <= man_inj_d;
      track_q   <= track_d;
      ndiv_q    <= ndiv_d;
      man_cm_q  <= man_cm_d;
      man_fm_q  <= man_fm_d;
      man_cr_q  <= man_cr_d;
      man_fr_q  <= man_fr_d;
      lol_max_q <= lol_max_d;
      lol_win_q <= lol_win_d;
      rdata_q   <= rdata_d;
    end
  end

  assign rdata_o      = rdata_q;
  assign start_o      = start_q;
  assign manual_o     = manual_q;
  assign man_inj_en_o = man_inj_q;
  assign track_en_o   = track_q;
  assign ndiv_o       = ndiv_q;
  assign man_cm_o     = man_cm_q;
  assign man_fm_o     = man_fm_q;
  assign man_cr_o     = man_cr_q;
  assign man_fr_o     = man_fr_q;
  assign lol_max_o    = lol_max_q;
  assign lol_win_o    = lol_win_q;

endmodule
