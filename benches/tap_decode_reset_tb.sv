// Power-up test of the mapped tap_decode: inputs leave x for defined codes, and no output may stay x or z.
`timescale 1ns/1ps
module tap_decode_reset_tb;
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

    // CODES
    // {flag2, en2, tap2, speed, flag, hyst, tap}
    // 0 to 11, channel B at 0: channel A's ends (index 0 and 18), each TAP bit alone, FLAG alone,
    // each HYST bit with FLAG 0 and with FLAG 1, alternating bits, both modes
    // 12 to 24: channel B's index 18 with EN2 1 and 0 (index 0 with EN2 0 and 1 in 0 and 18),
    // each TAP2 bit alone, EN2 alone and with SPEED, FLAG2 alone and with each HYST bit,
    // alternating bits in both channels
    localparam int CODES = 25;
    logic [13:0] code [CODES];
    initial begin
        code[0]  = 14'b0_0_0000_0_0_00_0000; code[1]  = 14'b0_0_0000_1_1_11_1111;
        code[2]  = 14'b0_0_0000_0_0_00_0001; code[3]  = 14'b0_0_0000_1_0_00_0010;
        code[4]  = 14'b0_0_0000_0_0_00_0100; code[5]  = 14'b0_0_0000_1_0_00_1000;
        code[6]  = 14'b0_0_0000_0_1_00_0000; code[7]  = 14'b0_0_0000_1_0_01_0000;
        code[8]  = 14'b0_0_0000_0_1_01_0000; code[9]  = 14'b0_0_0000_1_0_10_0000;
        code[10] = 14'b0_0_0000_0_1_10_1010; code[11] = 14'b0_0_0000_1_0_01_0101;
        code[12] = 14'b1_1_1111_1_1_11_1111; code[13] = 14'b1_0_1111_1_1_11_1111;
        code[14] = 14'b0_0_0001_0_0_00_0000; code[15] = 14'b0_0_0010_0_0_00_0000;
        code[16] = 14'b0_0_0100_0_0_00_0000; code[17] = 14'b0_0_1000_0_0_00_0000;
        code[18] = 14'b0_1_0000_0_0_00_0000; code[19] = 14'b0_1_0000_1_0_00_0000;
        code[20] = 14'b1_0_0000_0_0_00_0000; code[21] = 14'b1_0_0000_0_0_01_0000;
        code[22] = 14'b1_0_0000_0_0_10_0000; code[23] = 14'b1_1_0101_1_0_11_1010;
        code[24] = 14'b0_1_1010_0_1_01_0101;
    end

    // POWER-UP
    // every code from an all-x start; unknown outputs counted after 10 ns of settling
    int codes, unknown;
    logic [43:0] got;

    initial begin
        codes = 0;
        unknown = 0;
        #1;
        for (int c = 0; c < CODES; c++) begin
            {flag2, en2, tap2, speed, flag, hyst, tap} = 14'bx;
            #10;
            {flag2, en2, tap2, speed, flag, hyst, tap} = code[c];
            #10;
            codes++;
            got = {sel, sel2, fast, fastb, fast2, fast2b, on2, on2b};
            for (int b = 0; b < 44; b++)
                if ($isunknown(got[b])) unknown++;
            if ($isunknown(got))
                $display("unknown: code %b sel %b sel2 %b fast %b fastb %b fast2 %b fast2b %b on2 %b on2b %b",
                         code[c], sel, sel2, fast, fastb, fast2, fast2b, on2, on2b);
        end
        $display("tap_decode_reset_tb: codes = %0d, unknown = %0d", codes, unknown);
        $finish;
    end
endmodule
