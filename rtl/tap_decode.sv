// Decode of both channels: one tap_channel each, channel B's speed gated by its enable.
module tap_decode (
    input  logic [3:0]  tap,    // channel A: static trip point 0.80 + 0.02*tap V
    input  logic [1:0]  hyst,   // both channels: static release threshold 20*hyst mV above the trip point
    input  logic        flag,   // channel A's own output
    input  logic        speed,
    input  logic [3:0]  tap2,   // channel B: static trip point 0.80 + 0.02*tap2 V
    input  logic        en2,    // channel B on
    input  logic        flag2,  // channel B's gated output: 0 while en2 is 0
    output logic [18:0] sel,    // channel A: one-hot tap select
    output logic [18:0] sel2,   // channel B: one-hot tap select
    output logic        fast,   // channel A: bias mirror drain switches
    output logic        fastb,
    output logic        fast2,  // channel B: fast-mode drain switches, off with en2
    output logic        fast2b,
    output logic        on2,    // channel B: base unit's drain switch and flag gate
    output logic        on2b
);
    logic speed2;

    assign speed2 = speed & en2;

    tap_channel channel_a (.tap(tap), .hyst(hyst), .flag(flag), .speed(speed),
                           .sel(sel), .fast(fast), .fastb(fastb));
    tap_channel channel_b (.tap(tap2), .hyst(hyst), .flag(flag2), .speed(speed2),
                           .sel(sel2), .fast(fast2), .fastb(fast2b));

    assign on2  = en2;  // mapped to a buffer cell, never a wire to the pin
    assign on2b = ~en2;
endmodule
