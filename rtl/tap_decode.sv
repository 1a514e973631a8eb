// Tap and speed decode: one-hot TAP select for the analog tap mux, true/complement SPEED for the bias mirror.
module tap_decode (
    input  logic [3:0]  tap,    // static trip point 0.80 + 0.02*tap V
    input  logic        speed,
    output logic [15:0] sel,    // transmission gate NMOS gates
    output logic [15:0] selb,   // transmission gate PMOS gates
    output logic        fast,   // bias mirror drain switch
    output logic        fastb
);
    always_comb begin
        for (int k = 0; k < 16; k++) sel[k] = (tap == 4'(k));
    end

    assign selb  = ~sel;
    assign fast  = speed;   // mapped to a buffer cell, never a wire to the pin
    assign fastb = ~speed;
endmodule
