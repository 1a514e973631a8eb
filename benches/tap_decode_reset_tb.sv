// Power-up test of the mapped tap_decode: inputs leave x for defined codes, and no output may stay x or z.
`timescale 1ns/1ps
module tap_decode_reset_tb;
    logic [3:0]  tap;
    logic [1:0]  hyst;
    logic        flag;
    logic        speed;
    wire  [18:0] sel, selb;
    wire         fast, fastb;

    tap_decode dut (.tap(tap), .hyst(hyst), .flag(flag), .speed(speed),
                    .sel(sel), .selb(selb), .fast(fast), .fastb(fastb));

    // CODES
    // {speed, flag, hyst, tap}: both ends (index 0 and 18), each TAP bit alone, FLAG alone,
    // each HYST bit with FLAG 0 and with FLAG 1, alternating bits, both modes
    localparam int CODES = 12;
    logic [7:0] code [CODES];
    initial begin
        code[0]  = 8'b0_0_00_0000; code[1]  = 8'b1_1_11_1111; code[2]  = 8'b0_0_00_0001; code[3]  = 8'b1_0_00_0010;
        code[4]  = 8'b0_0_00_0100; code[5]  = 8'b1_0_00_1000; code[6]  = 8'b0_1_00_0000; code[7]  = 8'b1_0_01_0000;
        code[8]  = 8'b0_1_01_0000; code[9]  = 8'b1_0_10_0000; code[10] = 8'b0_1_10_1010; code[11] = 8'b1_0_01_0101;
    end

    // POWER-UP
    // every code from an all-x start; unknown outputs counted after 10 ns of settling
    int codes, unknown;
    logic [39:0] got;

    initial begin
        codes = 0;
        unknown = 0;
        #1;
        for (int c = 0; c < CODES; c++) begin
            {speed, flag, hyst, tap} = 8'bx;
            #10;
            {speed, flag, hyst, tap} = code[c];
            #10;
            codes++;
            got = {sel, selb, fast, fastb};
            for (int b = 0; b < 40; b++)
                if ($isunknown(got[b])) unknown++;
            if ($isunknown(got))
                $display("unknown: code %b sel %b selb %b fast %b fastb %b", code[c], sel, selb, fast, fastb);
        end
        $display("tap_decode_reset_tb: codes = %0d, unknown = %0d", codes, unknown);
        $finish;
    end
endmodule
