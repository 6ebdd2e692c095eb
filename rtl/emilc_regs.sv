// emilc_regs: the controller's register block (a 4-bit address, three pages of 8-bit registers,
// see docs/registers.md). Pages: CTRL[7:6] selects the page that addresses 0x1..0xF reach; CTRL
// itself is at 0x0 on every page, so that the page can always be set back. Page 0 (the page at
// reset) is the controller's planned map of 16 addresses, page 1 the sequence's eight settings
// at 0x1..0x8, page 2 the eight read-back registers at 0x1..0x8; the other addresses of pages 1
// to 3 read 0 and ignore writes.
// Writes: reg_we high at a clk edge writes reg_wdata into the register at reg_addr on the page
// (read-only addresses ignore it). A CTRL write with bit 0 set is a start and nothing else: it
// gives the one-cycle start pulse and leaves manual, man_inj_en, track_en and the page as they
// were, so that a start never changes the mode or the page. A CTRL write with bit 0 clear writes
// the mode bits [3:1] and the page [7:6] together (software sets a page by writing CTRL back
// with its mode bits as read).
// Reads: reg_rdata is a clk-domain flop that takes the read mux of the page and reg_addr at
// every clk edge, so a read gives the register's value one clk cycle after the address is
// presented, and the output is a flop (known during reset, whatever the inputs do, and with no
// combinational path from reg_addr to reg_rdata for the flow to time).
// Wide read-back values (the two 13-bit window counts, the 9-bit H) are read low byte first: the
// clk edge that takes the low byte into reg_rdata also takes the value's high bits into a
// holding register, which the high byte's address reads, so that the two bytes are of one value
// even when a window ends between the two reads.
module emilc_regs
  import emilc_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  // register port
  input  logic       we_i,
  input  logic [AddrW-1:0] addr_i,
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
  output cfg_t       cfg_o,        // the sequence's settings, page 1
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
  input  logic       cal_step_i,   // Verify failed on a fine step estimate (sticky)
  // read-back of the measurement
  input  logic [CntW-1:0] m_count_i, // the main counter's last window count
  input  logic [CntW-1:0] r_count_i, // the replica counter's last window count
  input  logic [7:0] m_d32_i,      // the main ring's fine step estimate d32
  input  logic [7:0] r_d32_i,      // the replica's fine step estimate d32
  input  logic [8:0] hstep_i       // the tracking's H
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
  logic [PageW-1:0] page_q, page_d;  // CTRL[7:6]
  logic [4:0] ndiv_q, ndiv_d;
  logic [2:0] man_cm_q, man_cm_d;
  logic [6:0] man_fm_q, man_fm_d;
  logic [2:0] man_cr_q, man_cr_d;
  logic [6:0] man_fr_q, man_fr_d;
  logic [3:0] lol_max_q, lol_max_d;
  logic [3:0] lol_win_q, lol_win_d;
  logic [7:0] rdata_q, rdata_d;
  cfg_t       cfg_q, cfg_d;
  logic [CntW-9:0] mcnt_hi_q, mcnt_hi_d, rcnt_hi_q, rcnt_hi_d;  // high bits held at the low read
  logic       hstep_hi_q, hstep_hi_d;

  // Write decode: CTRL on every page, then the page's own addresses.
  always_comb begin
    start_d   = 1'b0;
    manual_d  = manual_q;
    man_inj_d = man_inj_q;
    track_d   = track_q;
    page_d    = page_q;
    ndiv_d    = ndiv_q;
    man_cm_d  = man_cm_q;
    man_fm_d  = man_fm_q;
    man_cr_d  = man_cr_q;
    man_fr_d  = man_fr_q;
    lol_max_d = lol_max_q;
    lol_win_d = lol_win_q;
    cfg_d     = cfg_q;
    if (we_i && addr_i == AddrCtrl) begin
      if (wdata_i[0]) begin
        start_d   = 1'b1;  // a start alone: the mode bits and the page stay
      end else begin
        manual_d  = wdata_i[1];
        man_inj_d = wdata_i[2];
        track_d   = wdata_i[3];
        page_d    = wdata_i[CtrlPageLsb +: PageW];
      end
    end else if (we_i && page_q == Page0) begin
      unique case (addr_i)
        AddrNdiv:  ndiv_d   = wdata_i[4:0];
        AddrManCm: man_cm_d = wdata_i[2:0];
        AddrManFm: man_fm_d = wdata_i[6:0];
        AddrManCr: man_cr_d = wdata_i[2:0];
        AddrManFr: man_fr_d = wdata_i[6:0];
        AddrLolCfg: begin
          lol_max_d = wdata_i[3:0];
          lol_win_d = wdata_i[7:4];
        end
        default: ;  // read-only address: the write is ignored
      endcase
    end else if (we_i && page_q == PageSettings) begin
      unique case (addr_i)
        AddrLockK:   cfg_d.lock_k     = wdata_i[4:0];
        AddrLockTry: cfg_d.lock_tries = wdata_i[6:0];
        AddrLockThr: begin
          cfg_d.lock_band = wdata_i[3:0];
          cfg_d.loss_thr  = wdata_i[7:4];
        end
        AddrWait:    cfg_d.wait_cyc   = wdata_i;
        AddrWinCfg: begin
          cfg_d.settle  = wdata_i[3:0];
          cfg_d.vtol_sh = wdata_i[7:4];
        end
        AddrTrkMgn: begin
          cfg_d.trk_back  = wdata_i[3:0];
          cfg_d.trk_judge = wdata_i[7:4];
        end
        AddrTrkFast: begin
          cfg_d.trk_fast   = wdata_i[3:0];
          cfg_d.trk_ref_sh = wdata_i[7:4];
        end
        AddrTrkQuiet: cfg_d.trk_quiet = wdata_i[4:0];
        default: ;  // unused address: the write is ignored
      endcase
    end
    // page 2 is read-only, page 3 unused: writes there are ignored
  end

  // Read mux (registered below), and the high bits held at a low byte's read.
  logic rb_page;  // page 2 selected
  assign rb_page = (page_q == PageReadback);
  always_comb begin
    mcnt_hi_d  = (rb_page && addr_i == AddrMcntLo) ? m_count_i[CntW-1:8] : mcnt_hi_q;
    rcnt_hi_d  = (rb_page && addr_i == AddrRcntLo) ? r_count_i[CntW-1:8] : rcnt_hi_q;
    hstep_hi_d = (rb_page && addr_i == AddrHstepLo) ? hstep_i[8] : hstep_hi_q;
    rdata_d    = 8'h00;  // unused addresses read 0
    if (addr_i == AddrCtrl) begin
      rdata_d = {page_q, 2'b0, track_q, man_inj_q, manual_q, 1'b0};
    end else if (page_q == Page0) begin
      unique case (addr_i)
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
    end else if (page_q == PageSettings) begin
      unique case (addr_i)
        AddrLockK:    rdata_d = {3'b0, cfg_q.lock_k};
        AddrLockTry:  rdata_d = {1'b0, cfg_q.lock_tries};
        AddrLockThr:  rdata_d = {cfg_q.loss_thr, cfg_q.lock_band};
        AddrWait:     rdata_d = cfg_q.wait_cyc;
        AddrWinCfg:   rdata_d = {cfg_q.vtol_sh, cfg_q.settle};
        AddrTrkMgn:   rdata_d = {cfg_q.trk_judge, cfg_q.trk_back};
        AddrTrkFast:  rdata_d = {cfg_q.trk_ref_sh, cfg_q.trk_fast};
        AddrTrkQuiet: rdata_d = {3'b0, cfg_q.trk_quiet};
        default:      rdata_d = 8'h00;
      endcase
    end else if (rb_page) begin
      unique case (addr_i)
        AddrMcntLo:  rdata_d = m_count_i[7:0];
        AddrMcntHi:  rdata_d = 8'(mcnt_hi_q);
        AddrRcntLo:  rdata_d = r_count_i[7:0];
        AddrRcntHi:  rdata_d = 8'(rcnt_hi_q);
        AddrMd32:    rdata_d = m_d32_i;
        AddrRd32:    rdata_d = r_d32_i;
        AddrHstepLo: rdata_d = hstep_i[7:0];
        AddrHstepHi: rdata_d = {7'b0, hstep_hi_q};
        default:     rdata_d = 8'h00;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q   <= 1'b0;
      manual_q  <= 1'b0;
      man_inj_q <= 1'b0;
      track_q   <= 1'b1;
      page_q    <= Page0;
      ndiv_q    <= NdivReset;
      man_cm_q  <= 3'd0;
      man_fm_q  <= FineMid;
      man_cr_q  <= 3'd0;
      man_fr_q  <= FineMid;
      lol_max_q <= LolMaxReset;
      lol_win_q <= LolWinReset;
      rdata_q   <= 8'h00;
      cfg_q     <= CfgReset;
      mcnt_hi_q <= '0;
      rcnt_hi_q <= '0;
      hstep_hi_q <= 1'b0;
    end else begin
      start_q   <= start_d;
      manual_q  <= manual_d;
      man_inj_q <= man_inj_d;
      track_q   <= track_d;
      page_q    <= page_d;
      ndiv_q    <= ndiv_d;
      man_cm_q  <= man_cm_d;
      man_fm_q  <= man_fm_d;
      man_cr_q  <= man_cr_d;
      man_fr_q  <= man_fr_d;
      lol_max_q <= lol_max_d;
      lol_win_q <= lol_win_d;
      rdata_q   <= rdata_d;
      cfg_q     <= cfg_d;
      mcnt_hi_q <= mcnt_hi_d;
      rcnt_hi_q <= rcnt_hi_d;
      hstep_hi_q <= hstep_hi_d;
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
  assign cfg_o        = cfg_q;

endmodule
