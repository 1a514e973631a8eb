// Tap, hysteresis, speed and enable decode of both channels: one-hot select of TAP (TAP + HYST while the channel's flag is 1) for each tap mux, and the bias mirror switches.
module tap_decode (
    input  logic [3:0]  tap,    // channel A: static trip point 0.80 + 0.02*tap V
    input  logic [1:0]  hyst,   // both channels: static release threshold 20*hyst mV above the trip point
    input  logic        flag,   // channel A's own output: its shift holds while it is 1
    input  logic        speed,
    input  logic [3:0]  tap2,   // channel B: static trip point 0.80 + 0.02*tap2 V
    input  logic        en2,    // channel B on
    input  logic        flag2,  // channel B's gated output: 0 while en2 is 0
    output logic [18:0] sel,    // channel A: transmission gate NMOS gates
    output logic [18:0] selb,   // channel A: transmission gate PMOS gates
    output logic [18:0] sel2,   // channel B: transmission gate NMOS gates
    output logic [18:0] selb2,  // channel B: transmission gate PMOS gates
    output logic        fast,   // channel A: bias mirror drain switches
    output logic        fastb,
    output logic        fast2,  // channel B: fast-mode drain switches, off with en2
    output logic        fast2b,
    output logic        on2,    // channel B: base unit's drain switch and flag gate
    output logic        on2b
);
    logic [4:0] index, index2;

    // a lower tap while flagged: positive feedback, the release threshold sits above the trip point
    assign index  = 5'(tap)  + (flag  ? 5'(hyst) : 5'd0);
    assign index2 = 5'(tap2) + (flag2 ? 5'(hyst) : 5'd0);

    always_comb begin
        for (int k = 0; k < 19; k++) begin
            sel[k]  = (index  == 5'(k));
            sel2[k] = (index2 == 5'(k));
        end
    end

    assign selb   = ~sel;
    assign selb2  = ~sel2;
    assign fast   = speed;  // mapped to a buffer cell, never a wire to the pin
    assign fastb  = ~speed;
    assign fast2  = speed & en2;
    assign fast2b = ~(speed & en2);
    assign on2    = en2;    // mapped to a buffer cell, never a wire to the pin
    assign on2b   = ~en2;
endmodule
