// ---------------------------------------------------------------
// sequencer.sv  start-up, standby and wake of the multiplier
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 256,   // bandgap, bias and oscillator amplitude
    parameter int POWER_CYCLES  = 2,     // oscillator start on wake
    parameter int GATE_CYCLES   = 4,     // injection on to output gate open
    parameter int DRAIN_PERIODS = 4,     // D16 periods after the gate closes
    parameter int CLOSE_CYCLES  = 16     // CLK_CTRL cycles if D16 has stopped
) (
    input  logic clock,
    input  logic rst_n,          // released after REF_LOST
    input  logic por_n,          // RST_N alone
    input  logic clock_d16,
    input  logic rst_d16_n,
    input  logic standby,        // pin, asynchronous
    input  logic out_enable,     // pin, asynchronous
    input  logic recal,
    input  logic shadow_valid,
    input  logic cal_inject,
    input  logic cal_done,
    input  logic cal_fail,
    input  logic lock,

    output logic cal_run,
    output logic searching,
    output logic restore,
    output logic restarting,
    output logic track_run,
    output logic freeze,
    output logic lock_enable,
    output logic capture,
    output logic sleeping,
    output logic warm,
    output logic cal_failed,

    output logic stby,
    output logic en_vco,
    output logic en_div,
    output logic en_inj,
    output logic en_out,
    output logic inj_on,
    output logic gate_rst,
    output logic out_en
);

    typedef enum logic [3:0] {
        RESTART, SETTLE, CALIBRATE, ACQUIRE, LOCKED, CLOSE, FREEZE, SLEEP, WAKE, FAILED
    } state_t;

    localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES + 1);

    state_t                 state;
    state_t                 next_state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   closing;
    logic                   standby_seen;
    logic                   out_enable_seen;
    logic                   drained;
    logic                   gate_open;
    logic                   next_gate_open;
    logic                   running;
    logic                   timer_done;
    logic [6:0]             powers;
    logic [6:0]             next_powers;

    // crossing: pins -> CLK_CTRL
    synchroniser #(.WIDTH(2)) pin_sync (
        .clock (clock),
        .rst_n (por_n),
        .d     ({standby, out_enable}),
        .q     ({standby_seen, out_enable_seen})
    );

    // ---- drain count in D16 ----
    logic                               closing_d16;
    logic [$clog2(DRAIN_PERIODS+1)-1:0] drain;
    logic                               drained_d16;

    // crossing: CLK_CTRL -> D16, level
    synchroniser #(.WIDTH(1)) closing_sync (
        .clock (clock_d16),
        .rst_n (rst_d16_n),
        .d     (closing),
        .q     (closing_d16)
    );

    always_ff @(posedge clock_d16 or negedge rst_d16_n) begin
        if (!rst_d16_n) begin
            drain       <= '0;
            drained_d16 <= 1'b0;
        end else if (!closing_d16) begin
            drain       <= '0;
            drained_d16 <= 1'b0;
        end else if (drain != $bits(drain)'(DRAIN_PERIODS)) begin
            drain <= drain + 1'b1;
        end else begin
            drained_d16 <= 1'b1;
        end
    end

    // crossing: D16 -> CLK_CTRL, level
    synchroniser #(.WIDTH(1)) drained_sync (
        .clock (clock),
        .rst_n (rst_n),
        .d     (drained_d16),
        .q     (drained)
    );

    // ---- state ----
    assign running    = (state == ACQUIRE) || (state == LOCKED);
    assign timer_done = (state == SETTLE)  ? (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) :
                        (state == WAKE)    ? (timer == TIMER_WIDTH'(POWER_CYCLES - 1)) :
                        (state == CLOSE)   ? (timer == TIMER_WIDTH'(CLOSE_CYCLES - 1)) :
                        (state == ACQUIRE || state == LOCKED) ?
                                             (timer == TIMER_WIDTH'(GATE_CYCLES - 1)) : 1'b0;

    always_comb begin
        next_state = state;
        case (state)
            RESTART:   next_state = state_t'((warm && shadow_valid) ? ACQUIRE : SETTLE);
            SETTLE:    if (timer_done) next_state = CALIBRATE;
            CALIBRATE: if (cal_fail) next_state = FAILED;
                       else if (cal_done) next_state = ACQUIRE;
            ACQUIRE:   if (recal) next_state = SETTLE;
                       else if (standby_seen) next_state = CLOSE;
                       else if (lock) next_state = LOCKED;
            LOCKED:    if (recal) next_state = SETTLE;
                       else if (standby_seen) next_state = CLOSE;
                       else if (!lock) next_state = ACQUIRE;
            CLOSE:     if (drained || timer_done) next_state = FREEZE;
            FREEZE:    next_state = SLEEP;
            SLEEP:     if (!standby_seen) next_state = WAKE;
            WAKE:      if (timer_done) next_state = ACQUIRE;
            FAILED:    if (recal) next_state = SETTLE;
                       else if (standby_seen) next_state = CLOSE;
            default:   next_state = SETTLE;
        endcase
    end

    // every timer starts at zero on entry; the gate's counts from the start of injection
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESTART;
            timer         <= '0;
            closing       <= 1'b0;
            track_run     <= 1'b0;
        end else begin
            state <= next_state;
            if (next_state != state && !(running && (next_state == ACQUIRE || next_state == LOCKED)))
                timer <= '0;
            else if (!timer_done)
                timer <= timer + 1'b1;
            closing   <= next_state == CLOSE;
            track_run <= !(next_state == RESTART || next_state == SETTLE ||
                           next_state == CALIBRATE || next_state == FAILED);
        end
    end

    // ---- outputs held through REF_LOST ----
    // {stby, en_vco, en_div, en_inj, en_out, inj_on, gate_rst}
    always_comb begin
        next_powers    = powers;
        next_gate_open = gate_open;
        case (next_state)
            SETTLE, FAILED: begin
                next_powers    = 7'b011_0001;
                next_gate_open = 1'b0;
            end
            CALIBRATE: begin
                // the DAC search counts with the pulses on; the output gate stays in reset
                next_powers    = cal_inject ? 7'b011_1011 : 7'b011_0001;
                next_gate_open = 1'b0;
            end
            ACQUIRE, LOCKED: begin
                next_powers = 7'b011_1110;
                if (running && timer_done)
                    next_gate_open = 1'b1;
            end
            CLOSE: begin
                next_powers    = 7'b011_1110;
                next_gate_open = 1'b0;
            end
            FREEZE: begin
                next_powers    = 7'b011_1100;
                next_gate_open = 1'b0;
            end
            SLEEP: begin
                next_powers    = 7'b100_0001;
                next_gate_open = 1'b0;
            end
            WAKE: begin
                next_powers    = 7'b011_1101;
                next_gate_open = 1'b0;
            end
            default: ;   // RESTART holds
        endcase
    end

    always_ff @(posedge clock or negedge por_n) begin
        if (!por_n) begin
            powers     <= 7'b100_0001;
            gate_open  <= 1'b0;
            out_en     <= 1'b0;
            warm       <= 1'b0;
            cal_failed <= 1'b0;
        end else begin
            powers    <= next_powers;
            gate_open <= next_gate_open;
            out_en    <= next_gate_open && out_enable_seen;
            if (state == CALIBRATE && next_state == ACQUIRE)
                warm <= 1'b1;
            if (next_state == SETTLE)
                warm <= 1'b0;
            if (next_state == FAILED)
                cal_failed <= 1'b1;
            if (next_state == SETTLE)
                cal_failed <= 1'b0;
        end
    end

    assign {stby, en_vco, en_div, en_inj, en_out, inj_on, gate_rst} = powers;

    assign cal_run       = state == CALIBRATE || state == FAILED;
    assign searching     = state == SETTLE || state == CALIBRATE || state == FAILED;
    assign restore       = state == RESTART && warm && shadow_valid;
    assign restarting    = state == RESTART;
    assign freeze        = state == FREEZE || state == SLEEP || state == WAKE;
    assign lock_enable   = running;
    assign capture       = state == CALIBRATE && next_state == ACQUIRE;
    assign sleeping      = state == SLEEP;

endmodule
