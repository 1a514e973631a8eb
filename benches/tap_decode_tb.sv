// Self-checking bench of tap_decode: every TAP and SPEED code against a lookup model, RTL or gate netlist.
`timescale 1ns/1ps
module tap_decode_tb;
    logic [3:0]  tap;
    logic        speed;
    wire  [15:0] sel, selb;
    wire         fast, fastb;

    tap_decode dut (.tap(tap), .speed(speed), .sel(sel), .selb(selb), .fast(fast), .fastb(fastb));

    // MODEL
    // one-hot select by lookup; SPEED passed true and complement
    logic [15:0] one_hot [16];
    initial begin
        one_hot[0]  = 16'h0001; one_hot[1]  = 16'h0002; one_hot[2]  = 16'h0004; one_hot[3]  = 16'h0008;
        one_hot[4]  = 16'h0010; one_hot[5]  = 16'h0020; one_hot[6]  = 16'h0040; one_hot[7]  = 16'h0080;
        one_hot[8]  = 16'h0100; one_hot[9]  = 16'h0200; one_hot[10] = 16'h0400; one_hot[11] = 16'h0800;
        one_hot[12] = 16'h1000; one_hot[13] = 16'h2000; one_hot[14] = 16'h4000; one_hot[15] = 16'h8000;
    end

    // CHECK
    // 34 output bits at each of 32 codes; x or z counts as a failure (!==)
    int checks, failures;
    logic [33:0] want, got;

    initial begin
        checks = 0;
        failures = 0;
        #1;
        for (int t = 0; t < 16; t++) begin
            for (int s = 0; s < 2; s++) begin
                tap = t[3:0];
                speed = s[0];
                #10;
                want = {one_hot[t], ~one_hot[t], s[0], ~s[0]};
                got  = {sel, selb, fast, fastb};
                for (int b = 0; b < 34; b++) begin
                    checks++;
                    if (got[b] !== want[b]) failures++;
                end
                if (got !== want)
                    $display("mismatch: tap %0d speed %0d sel %b selb %b fast %b fastb %b", t, s,
                             sel, selb, fast, fastb);
            end
        end
        $display("tap_decode_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end
endmodule
