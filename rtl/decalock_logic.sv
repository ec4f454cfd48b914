// ---------------------------------------------------------------
// decalock_logic.sv  control logic of the clock multiplier
// ---------------------------------------------------------------
`timescale 1ns / 1ps

// Clock domains: CLK_CTRL (reference / 8), CLK_WD (oscillator / 128) and D16 (oscillator / 16),
// with no known phase between them. Crossings, each through synchroniser or reset_sync:
//   CLK_WD   -> CLK_CTRL  oscillator count, 16-bit Gray (osc_count)
//   CLK_CTRL -> CLK_WD    2-bit Gray count of CLK_CTRL (watchdog)
//   CLK_CTRL -> CLK_WD    snapshot codes and their toggle, data two cycles ahead (watchdog)
//   CLK_WD   -> CLK_CTRL  shadow codes, still for 16 cycles before use (watchdog)
//   CLK_WD   -> CLK_CTRL  REF_LOST, level, for the status register
//   CLK_WD   -> CLK_CTRL  REF_LOST as the asynchronous reset of the running logic
//   CLK_CTRL -> D16       gate closing, level; D16 -> CLK_CTRL drain done, level (sequencer)
//   pins     -> CLK_CTRL  STANDBY and OUT_EN (sequencer)
// BB and REG_* are synchronous to CLK_CTRL. Outputs are registers, but for the codes and
// inj_on, which REF_LOST switches without a clock: the analog blocks take them unclocked.
module decalock_logic (
    input  logic       RST_N,
    input  logic       STANDBY,
    input  logic       OUT_EN,
    input  logic [3:0] REG_ADDR,
    input  logic [7:0] REG_WDATA,
    input  logic       REG_WE,
    output logic [7:0] REG_RDATA,
    output logic       LOCK,
    output logic       LOL,
    output logic       REF_LOST,
    output logic       CAL_FAIL,

    input  logic       CLK_CTRL,
    input  logic       CLK_WD,
    input  logic       D16,
    input  logic       BB,

    output logic       en_vco,
    output logic       en_inj,
    output logic       en_div,
    output logic       en_out,
    output logic       inj_on,
    output logic       stby,
    output logic       out_en,
    output logic       gate_rst,
    output logic [4:0] bank,
    output logic [5:0] dac
);

    // ---- resets ----
    logic por_n;      // CLK_CTRL, RST_N only
    logic run_n;      // CLK_CTRL, RST_N and REF_LOST
    logic wd_n;
    logic d16_n;
    logic ref_lost;

    reset_sync por_sync (.clock(CLK_CTRL), .rst_in_n(RST_N), .rst_n(por_n));
    reset_sync wd_sync  (.clock(CLK_WD),   .rst_in_n(RST_N), .rst_n(wd_n));
    reset_sync d16_sync (.clock(D16),      .rst_in_n(RST_N), .rst_n(d16_n));

    // REF_LOST holds the running logic of CLK_CTRL in reset, so runt clocks cannot move it;
    // the Gray count, enables, output gate and registers stay on por_n
    reset_sync run_sync (.clock(CLK_CTRL), .rst_in_n(RST_N && !ref_lost), .rst_n(run_n));

    // ---- oscillator count ----
    logic [15:0] count;

    osc_count #(.WIDTH(16)) counter (
        .clock_wd (CLK_WD),
        .rst_wd_n (wd_n),
        .clock    (CLK_CTRL),
        .rst_n    (por_n),
        .count    (count)
    );

    // ---- sequencer ----
    logic       recal;
    logic       shadow_valid_ctrl;
    logic [4:0] shadow_bank_ctrl;
    logic [5:0] shadow_dac_ctrl;
    logic       cal_inject;
    logic       cal_done;
    logic       cal_fail;
    logic       lock;
    logic       cal_run;
    logic       searching;
    logic       restore;
    logic       restarting;
    logic       track_run;
    logic       seq_freeze;
    logic       lock_enable;
    logic       cal_capture;
    logic       sleeping;
    logic       warm;
    logic       cal_failed;
    logic       gate_inj;

    sequencer control (
        .clock        (CLK_CTRL),
        .rst_n        (run_n),
        .por_n        (por_n),
        .clock_d16    (D16),
        .rst_d16_n    (d16_n),
        .standby      (STANDBY),
        .out_enable   (OUT_EN),
        .recal        (recal),
        .shadow_valid (shadow_valid_ctrl),
        .cal_inject   (cal_inject),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .lock         (lock),
        .cal_run      (cal_run),
        .searching    (searching),
        .restore      (restore),
        .restarting   (restarting),
        .track_run    (track_run),
        .freeze       (seq_freeze),
        .lock_enable  (lock_enable),
        .capture      (cal_capture),
        .sleeping     (sleeping),
        .warm         (warm),
        .cal_failed   (cal_failed),
        .stby         (stby),
        .en_vco       (en_vco),
        .en_div       (en_div),
        .en_inj       (en_inj),
        .en_out       (en_out),
        .inj_on       (gate_inj),
        .gate_rst     (gate_rst),
        .out_en       (out_en)
    );

    // ---- calibration ----
    logic [4:0] cal_bank;
    logic [5:0] cal_dac;
    logic [7:0] cal_error;

    cal search (
        .clock  (CLK_CTRL),
        .rst_n  (run_n),
        .run    (cal_run),
        .count  (count),
        .bank   (cal_bank),
        .dac    (cal_dac),
        .inject (cal_inject),
        .done   (cal_done),
        .fail   (cal_fail),
        .error  (cal_error)
    );

    // ---- registers ----
    logic [2:0] shift;
    logic       dither;
    logic       bank_override;
    logic [4:0] bank_value;
    logic       dac_override;
    logic [5:0] dac_value;
    logic       lol;
    logic       ref_lost_ctrl;
    logic [4:0] bank_live;
    logic [5:0] dac_live;

    // crossing: CLK_WD -> CLK_CTRL, level
    synchroniser #(.WIDTH(1)) ref_lost_sync (
        .clock (CLK_CTRL),
        .rst_n (por_n),
        .d     (ref_lost),
        .q     (ref_lost_ctrl)
    );

    regs registers (
        .clock         (CLK_CTRL),
        .rst_n         (por_n),
        .address       (REG_ADDR),
        .write_data    (REG_WDATA),
        .write         (REG_WE),
        .read_data     (REG_RDATA),
        .lock          (lock),
        .lol           (lol),
        .ref_lost      (ref_lost_ctrl),
        .cal_failed    (cal_failed),
        .warm          (warm),
        .sleeping      (sleeping),
        .bank          (bank_live),
        .dac           (dac_live),
        .cal_error     (cal_error),
        .shift         (shift),
        .dither        (dither),
        .recal         (recal),
        .bank_override (bank_override),
        .bank_value    (bank_value),
        .dac_override  (dac_override),
        .dac_value     (dac_value)
    );

    // ---- codes ----
    logic [4:0] bank_ctrl;
    logic [5:0] preset_code;
    logic [5:0] track_dac;
    logic       track_rail;
    logic [5:0] dac_ctrl;

    // the bank follows the search, then holds; a restart after REF_LOST takes the shadow
    always_ff @(posedge CLK_CTRL or negedge por_n) begin
        if (!por_n) begin
            bank_ctrl   <= 5'd16;
            preset_code <= 6'd32;
        end else begin
            if (searching)
                bank_ctrl <= cal_bank;
            else if (restore)
                bank_ctrl <= shadow_bank_ctrl;
            if (cal_capture)
                preset_code <= cal_dac;
            else if (restore)
                preset_code <= shadow_dac_ctrl;
        end
    end

    track integrator (
        .clock  (CLK_CTRL),
        .rst_n  (track_run),
        .bb     (BB),
        .freeze (seq_freeze || dac_override),
        .dither (dither),
        .shift  (shift),
        .preset (preset_code),
        .dac    (track_dac),
        .rail   (track_rail)
    );

    assign dac_ctrl  = track_run ? track_dac : cal_dac;
    assign bank_live = bank_override ? bank_value : bank_ctrl;
    assign dac_live  = dac_override ? dac_value : dac_ctrl;

    // ---- lock detection ----
    logic       window_good;
    logic [5:0] window_dac;

    lock_detect detector (
        .clock       (CLK_CTRL),
        .rst_n       (run_n),
        .enable      (lock_enable),
        .count       (count),
        .dac         (dac_live),
        .rail        (track_rail),
        .lock        (lock),
        .lol         (lol),
        .window_good (window_good),
        .window_dac  (window_dac)
    );

    // ---- watchdog and shadow codes ----
    logic       shadow_valid;
    logic [4:0] shadow_bank;
    logic [5:0] shadow_dac;
    logic       use_shadow;

    watchdog guard (
        .clock             (CLK_CTRL),
        .rst_n             (por_n),
        .capture           (cal_capture || window_good),
        .capture_bank      (bank_live),
        .capture_dac       (cal_capture ? cal_dac : window_dac),
        .shadow_valid_ctrl (shadow_valid_ctrl),
        .shadow_bank_ctrl  (shadow_bank_ctrl),
        .shadow_dac_ctrl   (shadow_dac_ctrl),
        .clock_wd          (CLK_WD),
        .rst_wd_n          (wd_n),
        .ref_lost          (ref_lost),
        .shadow_valid      (shadow_valid),
        .shadow_bank       (shadow_bank),
        .shadow_dac        (shadow_dac)
    );

    // Shadow codes from the trip until the running logic has restarted from them. The terms
    // overlap at each hand-over, so the select has no gap: the reset asserts with REF_LOST
    // and releases two CLK_CTRL cycles after it, into RESTART.
    assign use_shadow = shadow_valid && (ref_lost || !run_n || restarting);

    assign bank   = use_shadow ? shadow_bank : bank_live;
    assign dac    = use_shadow ? shadow_dac : dac_live;
    assign inj_on = gate_inj && !ref_lost;

    // ---- status ----
    assign LOCK     = lock;
    assign LOL      = lol;
    assign REF_LOST = ref_lost;
    assign CAL_FAIL = cal_failed;

endmodule
