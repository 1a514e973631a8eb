// One channel's tap, hysteresis and speed decode: one-hot select of tap TAP (TAP + HYST while its flag is 1) for its tap mux, true/complement SPEED for its bias mirror.
module tap_channel (
    input  logic [3:0]  tap,    // static trip point 0.80 + 0.02*tap V
    input  logic [1:0]  hyst,   // static release threshold 20*hyst mV above the trip point
    input  logic        flag,   // the channel's own output: the shift holds while it is 1
    input  logic        speed,
    output logic [18:0] sel,    // one-hot tap select; the mux makes each complement beside its switch
    output logic        fast,   // bias mirror drain switch
    output logic        fastb
);
    logic [4:0] index;

    // a lower tap while flagged: positive feedback, the release threshold sits above the trip point
    assign index = 5'(tap) + (flag ? 5'(hyst) : 5'd0);

    always_comb begin
        for (int k = 0; k < 19; k++) sel[k] = (index == 5'(k));
    end

    assign fast  = speed;   // mapped to a buffer cell, never a wire to the pin
    assign fastb = ~speed;
endmodule
