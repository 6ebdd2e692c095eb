rtl/emilc_pkg.sv
rtl/emilc_rst_sync.sv
rtl/emilc_sync2.sv
rtl/emilc_gray_cnt.sv
rtl/emilc_gray2bin.sv
rtl/emilc_freq_cnt.sv
rtl/emilc_regs.sv
rtl/emilc_search.sv
rtl/emilc_lock_det.sv
rtl/emilc_track.sv
rtl/emilc_seq.sv
rtl/emilc_ctrl.sv
