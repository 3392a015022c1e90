// Logic of the clock generator
module puttick_logic
  import puttick_pkg::*;
(
    // system
    input  logic        pclk,
    input  logic        rst_n,
    input  logic [ 3:0] addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // from the analog
    input  logic        ref_clk,
    input  logic        ck8,
    input  logic [ 3:0] q,
    input  logic        inphase,

    // to the analog
    output logic [ 3:0] band,
    output logic [ 4:0] icp,
    output logic [ 1:0] psel,
    output logic [ 3:0] ptap,
    output logic        preset,
    output logic        pfdrst,
    output logic        rstb,
    output logic [ 4:0] n,
    output logic        en,

    // status
    output logic        lock,
    output logic        loss_of_lock,
    output logic        ref_dead
);

  // Resets, one per clock
  logic pclk_rst_n, ref_rst_n, ck8_rst_n;

  puttick_reset_sync u_pclk_reset (
      .clk       (pclk),
      .rst_n     (rst_n),
      .rst_sync_n(pclk_rst_n)
  );

  puttick_reset_sync u_ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  puttick_reset_sync u_ck8_reset (
      .clk       (ck8),
      .rst_n     (rst_n),
      .rst_sync_n(ck8_rst_n)
  );

  // Registers
  logic [4:0] n_cfg, code_ovr;
  logic [3:0] band_ovr;
  logic band_ovr_en, code_ovr_en, start_toggle;
  state_t state;
  logic [2:0] fail;
  logic lock_ref, window_bad, bad_toggle;
  logic [15:0] monitor_count;
  logic [3:0] monitor_windows;

  logic [16:0] status_pclk;
  logic [19:0] monitor_pclk;
  logic bad_toggle_pclk, bad_toggle_last, ref_dead_pclk;

  regs u_regs (
      .pclk           (pclk),
      .pclk_rst_n     (pclk_rst_n),
      .addr           (addr),
      .wdata          (wdata),
      .we             (we),
      .rdata          (rdata),
      .n              (n_cfg),
      .band_ovr_en    (band_ovr_en),
      .band_ovr       (band_ovr),
      .code_ovr_en    (code_ovr_en),
      .code_ovr       (code_ovr),
      .start_toggle   (start_toggle),
      .state          (status_pclk[3:0]),
      .lock           (status_pclk[4]),
      .fail           (status_pclk[7:5]),
      .band           (status_pclk[11:8]),
      .icp            (status_pclk[16:12]),
      .monitor_count  (monitor_pclk[15:0]),
      .monitor_windows(monitor_pclk[19:16]),
      .bad_window     (bad_toggle_pclk != bad_toggle_last),
      .ref_dead       (ref_dead_pclk)
  );

  // Configuration into the reference domain; the sequencer takes it at the end of its preset wait
  logic [15:0] config_ref;
  logic start_ref, start_last, ref_dead_ref;

  puttick_sync #(.WIDTH(16)) u_config_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    ({n_cfg, band_ovr_en, band_ovr, code_ovr_en, code_ovr}),
      .q    (config_ref)
  );

  puttick_sync u_start_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (start_toggle),
      .q    (start_ref)
  );

  puttick_sync u_dead_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (ref_dead),
      .q    (ref_dead_ref)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) start_last <= 1'b0;
    else start_last <= start_ref;
  end

  // Sequencer, counter and lock detector
  logic count_restart, count_valid, lock_enable, lock_found, seq_pfdrst;
  logic [8:0] count_window;
  logic [15:0] count;

  seq u_seq (
      .ref_clk        (ref_clk),
      .ref_rst_n      (ref_rst_n),
      .n_cfg          (config_ref[15:11]),
      .band_ovr_en    (config_ref[10]),
      .band_ovr       (config_ref[9:6]),
      .code_ovr_en    (config_ref[5]),
      .code_ovr       (config_ref[4:0]),
      .start          (start_ref != start_last),
      .ref_dead       (ref_dead_ref),
      .count_restart  (count_restart),
      .count_window   (count_window),
      .count          (count),
      .count_valid    (count_valid),
      .lock_enable    (lock_enable),
      .lock_in        (lock_found),
      .band           (band),
      .icp            (icp),
      .psel           (psel),
      .ptap           (ptap),
      .preset         (preset),
      .pfdrst         (seq_pfdrst),
      .rstb           (rstb),
      .n              (n),
      .en             (en),
      .state          (state),
      .fail           (fail),
      .lock           (lock_ref),
      .window_bad     (window_bad),
      .bad_toggle     (bad_toggle),
      .monitor_count  (monitor_count),
      .monitor_windows(monitor_windows)
  );

  freqmon u_freqmon (
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .ck8      (ck8),
      .ck8_rst_n(ck8_rst_n),
      .q        (q),
      .restart  (count_restart),
      .window   (count_window),
      .count    (count),
      .valid    (count_valid)
  );

  lockdet u_lockdet (
      .ref_clk    (ref_clk),
      .ref_rst_n  (ref_rst_n),
      .enable     (lock_enable),
      .inphase    (inphase),
      .n          (n),
      .count      (count),
      .count_valid(count_valid),
      .lock       (lock_found)
  );

  refwatch u_refwatch (
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .ck8      (ck8),
      .ck8_rst_n(ck8_rst_n),
      .n        (n),
      .ref_dead (ref_dead)
  );

  // The watchdog holds the detector reset itself, because the sequencer stops with the reference
  assign pfdrst = seq_pfdrst | ref_dead;
  assign lock = lock_ref & ~ref_dead;
  assign loss_of_lock = window_bad;

  // Status into the pclk domain
  puttick_handshake #(.WIDTH(17)) u_status_cdc (
      .src_clk  (ref_clk),
      .src_rst_n(ref_rst_n),
      .src_data ({icp, band, fail, lock_ref, 4'(state)}),
      .dst_clk  (pclk),
      .dst_rst_n(pclk_rst_n),
      .dst_data (status_pclk)
  );

  puttick_handshake #(.WIDTH(20)) u_monitor_cdc (
      .src_clk  (ref_clk),
      .src_rst_n(ref_rst_n),
      .src_data ({monitor_windows, monitor_count}),
      .dst_clk  (pclk),
      .dst_rst_n(pclk_rst_n),
      .dst_data (monitor_pclk)
  );

  puttick_sync u_bad_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .d    (bad_toggle),
      .q    (bad_toggle_pclk)
  );

  puttick_sync u_dead_pclk_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .d    (ref_dead),
      .q    (ref_dead_pclk)
  );

  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) bad_toggle_last <= 1'b0;
    else bad_toggle_last <= bad_toggle_pclk;
  end

endmodule
