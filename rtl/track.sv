// ---------------------------------------------------------------
// track.sv  bang-bang tracking integrator for the DAC
// ---------------------------------------------------------------
`timescale 1ns / 1ps

module track (
    input  logic       clock,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       freeze,
    input  logic       dither,
    input  logic [2:0] shift,
    input  logic [5:0] preset,
    output logic [5:0] dac,
    output logic       rail
);

    // 6 integer bits, FRACTION fractional bits: any shift from 0 to 7 is a whole step
    localparam int               FRACTION = 7;
    localparam int               WIDTH    = 6 + FRACTION;
    localparam logic [WIDTH-1:0] TOP      = '1;
    localparam logic [5:0]       CODE_TOP = 6'd63;

    logic                  loaded;
    logic [WIDTH-1:0]      accumulator;
    logic [FRACTION-1:0]   residue;
    logic [5:0]            code;
    logic                  code_rail;

    logic [WIDTH-1:0]      step;
    logic [WIDTH-1:0]      next_accumulator;
    logic [FRACTION:0]     sum;
    logic                  carry;
    logic [5:0]            integer_part;
    logic [5:0]            next_code;
    logic [FRACTION-1:0]   next_residue;
    logic                  preset_rail;

    // Step of 2^-shift LSB; shift 6 is the default. The reference's -150 dBc/Hz floor alone
    // puts 0.014 rad rms on the detector at 12.8 GHz, a linearised gain of 56 /rad, so the
    // bandwidth 2^-shift * 56 * 2 MHz * 100 MHz / (beta * 800 MHz) is 1.1 MHz at beta 0.2.
    // Shift 5 gives 2.2 MHz and rings against the DAC's 3 MHz pole.
    assign step = WIDTH'(1) << (3'(FRACTION) - shift);

    // bb high: oscillator fast, step down
    always_comb begin
        if (bb)
            next_accumulator = (accumulator < step) ? '0 : accumulator - step;
        else
            next_accumulator = (accumulator > TOP - step) ? TOP : accumulator + step;
    end

    // first-order sigma-delta on the LSB
    assign integer_part = next_accumulator[WIDTH-1:FRACTION];
    assign sum          = {1'b0, residue} + {1'b0, next_accumulator[FRACTION-1:0]};
    assign carry        = dither & sum[FRACTION];
    assign next_residue = dither ? sum[FRACTION-1:0] : '0;
    assign next_code    = (integer_part == CODE_TOP) ? CODE_TOP : integer_part + 6'(carry);

    // loaded clears at once on reset, so the outputs show the preset before any clock edge
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            loaded  <= 1'b0;
            residue <= '0;
        end else begin
            loaded <= 1'b1;
            if (loaded && !freeze)
                residue <= next_residue;
        end
    end

    // preset loads on every edge until the first one after release
    always_ff @(posedge clock) begin
        if (!loaded) begin
            accumulator <= {preset, 1'b1, {(FRACTION-1){1'b0}}};
            code        <= preset;
            code_rail   <= preset_rail;
        end else if (!freeze) begin
            accumulator <= next_accumulator;
            code        <= next_code;
            code_rail   <= (integer_part == '0) || (integer_part == CODE_TOP);
        end
    end

    // rail reads the integer part, so the dither cannot make it chatter
    assign preset_rail = (preset == '0) || (preset == CODE_TOP);
    assign dac         = loaded ? code : preset;
    assign rail        = loaded ? code_rail : preset_rail;

endmodule
