// ---------------------------------------------------------------
// track_cosim.sv  track as ngspice's d_cosim sees it
// ---------------------------------------------------------------
`timescale 1ps / 1ps

module track_cosim (
    input  logic       clock,
    input  logic       rst_n,
    input  logic       bb,
    input  logic       freeze,
    input  logic       dither,
    input  logic [2:0] shift,
    input  logic [5:0] preset,
    output logic [5:0] flip,
    output logic       rail
);

    logic [5:0] dac;
    logic [1:0] start;
    logic       reset_n;

    // A reset level already present at time 0 gives no negedge, so the core would stay
    // unknown until its first clock edge. A pulse from 1 to 2 ps resets it at once.
    initial begin
        start = 2'd0;
        #1 start = 2'd1;
        #1 start = 2'd2;
    end

    assign reset_n = (start == 2'd0) ? 1'b1 : (start == 2'd1) ? 1'b0 : rst_n;

    track core (
        .clock   (clock),
        .rst_n   (reset_n),
        .bb      (bb),
        .freeze  (freeze),
        .dither  (dither),
        .shift   (shift),
        .preset  (preset),
        .dac     (dac),
        .rail    (rail)
    );

    // d_cosim outputs are zero at the operating point; the deck inverts the preset's ones
    assign flip = dac ^ preset;

endmodule
