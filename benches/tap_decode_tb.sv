// Self-checking bench of tap_decode: every TAP, HYST, FLAG and SPEED code against a reference model, RTL or gate netlist.
`timescale 1ns/1ps
module tap_decode_tb;
    logic [3:0]  tap;
    logic [1:0]  hyst;
    logic        flag;
    logic        speed;
    wire  [18:0] sel, selb;
    wire         fast, fastb;

    tap_decode dut (.tap(tap), .hyst(hyst), .flag(flag), .speed(speed),
                    .sel(sel), .selb(selb), .fast(fast), .fastb(fastb));

    // MODEL
    // one-hot of TAP + HYST*FLAG over 19 selects, by shift in integers; selb its complement;
    // SPEED passed true and complement
    function automatic logic [18:0] one_hot(int t, int h, int f);
        return 19'd1 << (t + h * f);
    endfunction

    // CHECK
    // 40 output bits at each of 256 codes; x or z counts as a failure (!==)
    int checks, failures;
    logic [39:0] want, got;

    initial begin
        checks = 0;
        failures = 0;
        #1;
        for (int t = 0; t < 16; t++) begin
            for (int h = 0; h < 4; h++) begin
                for (int f = 0; f < 2; f++) begin
                    for (int s = 0; s < 2; s++) begin
                        tap = t[3:0];
                        hyst = h[1:0];
                        flag = f[0];
                        speed = s[0];
                        #10;
                        want = {one_hot(t, h, f), ~one_hot(t, h, f), s[0], ~s[0]};
                        got  = {sel, selb, fast, fastb};
                        for (int b = 0; b < 40; b++) begin
                            checks++;
                            if (got[b] !== want[b]) failures++;
                        end
                        if (got !== want)
                            $display("mismatch: tap %0d hyst %0d flag %0d speed %0d sel %b selb %b fast %b fastb %b",
                                     t, h, f, s, sel, selb, fast, fastb);
                    end
                end
            end
        end
        $display("tap_decode_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end
endmodule
