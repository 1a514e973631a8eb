// Self-checking bench of tap_decode: every code of its fourteen input bits against a reference model, RTL or gate netlist.
`timescale 1ns/1ps
module tap_decode_tb;
    logic [3:0]  tap, tap2;
    logic [1:0]  hyst;
    logic        flag, speed, en2, flag2;
    wire  [18:0] sel, sel2;
    wire         fast, fastb, fast2, fast2b, on2, on2b;

    tap_decode dut (.tap(tap), .hyst(hyst), .flag(flag), .speed(speed),
                    .tap2(tap2), .en2(en2), .flag2(flag2),
                    .sel(sel), .sel2(sel2),
                    .fast(fast), .fastb(fastb), .fast2(fast2), .fast2b(fast2b),
                    .on2(on2), .on2b(on2b));

    // MODEL
    // each channel: one-hot of its TAP + HYST*its flag over 19 selects, by shift in integers;
    // SPEED true and complement; SPEED AND EN2 true and complement; EN2 true and complement
    function automatic logic [18:0] one_hot(int t, int h, int f);
        return 19'd1 << (t + h * f);
    endfunction

    // CHECK
    // 44 output bits at each of 16384 codes; x or z counts as a failure (!==)
    localparam int SHOWN = 16;  // mismatch lines printed; every one is counted
    int checks, failures, mismatches;
    logic [43:0] want, got;

    initial begin
        checks = 0;
        failures = 0;
        mismatches = 0;
        #1;
        for (int t = 0; t < 16; t++)
        for (int h = 0; h < 4; h++)
        for (int f = 0; f < 2; f++)
        for (int s = 0; s < 2; s++)
        for (int t2 = 0; t2 < 16; t2++)
        for (int e = 0; e < 2; e++)
        for (int f2 = 0; f2 < 2; f2++) begin
            tap = t[3:0];
            hyst = h[1:0];
            flag = f[0];
            speed = s[0];
            tap2 = t2[3:0];
            en2 = e[0];
            flag2 = f2[0];
            #10;
            want = {one_hot(t, h, f), one_hot(t2, h, f2),
                    s[0], ~s[0], s[0] & e[0], ~(s[0] & e[0]), e[0], ~e[0]};
            got  = {sel, sel2, fast, fastb, fast2, fast2b, on2, on2b};
            for (int b = 0; b < 44; b++) begin
                checks++;
                if (got[b] !== want[b]) failures++;
            end
            if (got !== want) begin
                mismatches++;
                if (mismatches <= SHOWN)
                    $display("mismatch: tap %0d hyst %0d flag %0d speed %0d tap2 %0d en2 %0d flag2 %0d sel %b sel2 %b fast %b fastb %b fast2 %b fast2b %b on2 %b on2b %b",
                             t, h, f, s, t2, e, f2, sel, sel2, fast, fastb, fast2, fast2b, on2, on2b);
            end
        end
        if (mismatches > SHOWN)
            $display("mismatching codes: %0d, the first %0d shown", mismatches, SHOWN);
        $display("tap_decode_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end
endmodule
