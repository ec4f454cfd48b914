// ---------------------------------------------------------------
// cal.sv  bank and DAC searches by counting CLK_WD
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module cal #(
    parameter int BANK_WINDOW = 1024,   // 0.1 % a count
    parameter int DAC_WINDOW  = 8192,   // 0.012 % a count
    parameter int SETTLE      = 32,     // six DAC filter time constants, and the pulses' pull-in
    parameter int CONFIRM     = 3,      // codes either side: 0.05 % over 2.8 MHz (slow), rounded up
    parameter int COUNT_WIDTH = 16
) (
    input  logic                   clock,
    input  logic                   rst_n,
    input  logic                   run,
    input  logic [COUNT_WIDTH-1:0] count,
    output logic [4:0]             bank,
    output logic [5:0]             dac,
    output logic                   inject,
    output logic                   done,
    output logic                   fail,
    output logic [7:0]             error
);

    // On frequency CLK_WD (osc/128) and CLK_CTRL (ref/8) run at the same rate, so a window
    // of N CLK_CTRL cycles holds N CLK_WD edges. A higher bank code is slower, a higher DAC
    // code faster.
    //
    // The DAC is searched with the pulses on. Every code inside the lock range then counts
    // the window exactly, and the range is not centred on zero free-running error, so the
    // search finds both edges of the locking codes and takes the middle. A count within one
    // of the window is exact: a locked CLK_WD edge that sits on CLK_CTRL's reads one count
    // either way at each end.
    typedef enum logic [2:0] {IDLE, SETTLING, OPEN, COUNTING, DONE, FAILED} state_t;
    typedef enum logic [2:0] {
        BANK_SEARCH, BANK_OTHER, SLOW_EDGE, FAST_EDGE, CONFIRM_BELOW, CONFIRM_ABOVE, CONFIRM_CHOSEN
    } step_t;

    localparam int TIMER_WIDTH = $clog2(DAC_WINDOW + 1);
    localparam int ERROR_WIDTH = COUNT_WIDTH + 1;

    state_t                         state;
    step_t                          step;
    logic [5:0]                     mask;
    logic [5:0]                     result;
    logic [5:0]                     trial;
    logic [4:0]                     known_code;
    logic signed [ERROR_WIDTH-1:0]  known_error;
    logic [TIMER_WIDTH-1:0]         timer;
    logic [COUNT_WIDTH-1:0]         start_count;
    logic [4:0]                     bank_result;
    logic [5:0]                     slow_edge;
    logic [5:0]                     middle;

    logic                           bank_step;
    logic [TIMER_WIDTH-1:0]         window;
    logic [COUNT_WIDTH-1:0]         measured;
    logic signed [ERROR_WIDTH-1:0]  window_error;
    logic [ERROR_WIDTH-1:0]         window_magnitude;
    logic [ERROR_WIDTH-1:0]         known_magnitude;
    logic                           slow;
    logic                           fast;
    logic                           exact;
    logic                           keep;
    logic [5:0]                     searched;
    logic [5:0]                     top;
    logic                           last_bit;
    logic                           other_nearer;
    logic [4:0]                     nearest;
    logic [5:0]                     centre;
    logic                           too_narrow;

    // window
    assign bank_step        = (step == BANK_SEARCH) || (step == BANK_OTHER);
    assign window           = bank_step ? TIMER_WIDTH'(BANK_WINDOW) : TIMER_WIDTH'(DAC_WINDOW);
    assign measured         = count - start_count;
    assign window_error     = $signed({1'b0, measured}) - $signed(ERROR_WIDTH'(window));
    assign window_magnitude = window_error[ERROR_WIDTH-1] ? -window_error : window_error;
    assign known_magnitude  = known_error[ERROR_WIDTH-1] ? -known_error : known_error;

    // DAC windows
    assign slow  = window_error < -1;
    assign fast  = window_error > 1;
    assign exact = !slow && !fast;

    // search: the bank keeps a bit while the oscillator is fast; the slow edge's search
    // while the code slips slow, the fast edge's while it does not slip fast
    always_comb begin
        case (step)
            SLOW_EDGE: keep = slow;
            FAST_EDGE: keep = !fast;
            default:   keep = window_error > 0;
        endcase
    end
    assign searched = keep ? trial : result;
    assign top      = bank_step ? 6'd31 : 6'd63;
    assign last_bit = mask == 6'd1;

    // nearest of the last two bank codes; a tie keeps the one found by the search
    assign other_nearer = window_magnitude < known_magnitude;
    assign nearest      = other_nearer ? trial[4:0] : known_code;

    // middle of the locking codes, rounded up; the last fast-edge trial gives the top code
    assign centre     = 6'(({1'b0, slow_edge} + {1'b0, searched} + 7'd1) >> 1);
    assign too_narrow = {1'b0, searched} < {1'b0, slow_edge} + 7'(2 * CONFIRM);

    // saturated error of a window, for the register map
    function automatic logic [7:0] saturate(input logic signed [ERROR_WIDTH-1:0] value);
        if (value > 127)
            return 8'sd127;
        if (value < -127)
            return -8'sd127;
        return value[7:0];
    endfunction

    // codes under measurement
    assign bank   = bank_step ? trial[4:0] : bank_result;
    assign dac    = bank_step ? 6'd32 : trial;
    assign inject = !bank_step;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= BANK_SEARCH;
            mask        <= '0;
            result      <= '0;
            trial       <= 6'd16;
            known_code  <= '0;
            known_error <= '0;
            timer       <= '0;
            start_count <= '0;
            bank_result <= 5'd16;
            slow_edge   <= '0;
            middle      <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            error       <= '0;
        end else if (!run) begin
            state <= IDLE;
            step  <= BANK_SEARCH;
            trial <= 6'd16;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    step   <= BANK_SEARCH;
                    mask   <= 6'b010000;
                    result <= '0;
                    trial  <= 6'd16;
                    timer  <= '0;
                    state  <= SETTLING;
                end

                SETTLING: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(SETTLE - 1))
                        state <= OPEN;
                end

                OPEN: begin
                    start_count <= count;
                    timer       <= TIMER_WIDTH'(1);
                    state       <= COUNTING;
                end

                COUNTING: begin
                    timer <= timer + 1'b1;
                    if (timer == window) begin
                        timer <= '0;
                        state <= SETTLING;
                        error <= saturate(window_error);
                        case (step)
                            BANK_SEARCH: begin
                                result <= searched;
                                if (!last_bit) begin
                                    mask  <= mask >> 1;
                                    trial <= searched | (mask >> 1);
                                end else if (keep && trial == top) begin
                                    // the top code has no upper neighbour
                                    bank_result <= trial[4:0];
                                    step        <= SLOW_EDGE;
                                    mask        <= 6'b100000;
                                    result      <= '0;
                                    trial       <= 6'd32;
                                end else begin
                                    // the last trial is one neighbour; measure the other
                                    known_code  <= trial[4:0];
                                    known_error <= window_error;
                                    trial       <= keep ? trial + 1'b1 : searched;
                                    step        <= BANK_OTHER;
                                end
                            end

                            BANK_OTHER: begin
                                bank_result <= nearest[4:0];
                                step        <= SLOW_EDGE;
                                mask        <= 6'b100000;
                                result      <= '0;
                                trial       <= 6'd32;
                            end

                            SLOW_EDGE: begin
                                result <= searched;
                                if (!last_bit) begin
                                    mask  <= mask >> 1;
                                    trial <= searched | (mask >> 1);
                                end else if (keep && trial == top) begin
                                    // slips slow at the top code: no code locks
                                    state <= FAILED;
                                end else begin
                                    // the lowest code that does not slip slow
                                    slow_edge <= searched + 1'b1;
                                    step      <= FAST_EDGE;
                                    mask      <= 6'b100000;
                                    result    <= '0;
                                    trial     <= 6'd32;
                                end
                            end

                            FAST_EDGE: begin
                                result <= searched;
                                if (!last_bit) begin
                                    mask  <= mask >> 1;
                                    trial <= searched | (mask >> 1);
                                end else if (too_narrow) begin
                                    // fewer locking codes than the confirmation spans
                                    state <= FAILED;
                                end else begin
                                    middle <= centre;
                                    trial  <= centre - 6'(CONFIRM);
                                    step   <= CONFIRM_BELOW;
                                end
                            end

                            CONFIRM_BELOW: begin
                                if (exact) begin
                                    trial <= middle + 6'(CONFIRM);
                                    step  <= CONFIRM_ABOVE;
                                end else begin
                                    state <= FAILED;
                                end
                            end

                            CONFIRM_ABOVE: begin
                                if (exact) begin
                                    trial <= middle;
                                    step  <= CONFIRM_CHOSEN;
                                end else begin
                                    state <= FAILED;
                                end
                            end

                            default: begin
                                if (exact)
                                    state <= DONE;
                                else
                                    state <= FAILED;
                            end
                        endcase
                    end
                end

                DONE:    done <= 1'b1;
                FAILED:  fail <= 1'b1;
                default: state <= FAILED;
            endcase
        end
    end

endmodule
