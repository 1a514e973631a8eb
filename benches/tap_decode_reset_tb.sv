// Power-up test of the mapped tap_decode: inputs leave x for defined codes, and no output may stay x or z.
`timescale 1ns/1ps
module tap_decode_reset_tb;
    logic [3:0]  tap;
    logic        speed;
    wire  [15:0] sel, selb;
    wire         fast, fastb;

    tap_decode dut (.tap(tap), .speed(speed), .sel(sel), .selb(selb), .fast(fast), .fastb(fastb));

    // CODES
    // {speed, tap}: both ends, each TAP bit alone, alternating bits, both modes
    localparam int CODES = 8;
    logic [4:0] code [CODES];
    initial begin
        code[0] = 5'b0_0000; code[1] = 5'b1_1111; code[2] = 5'b0_0001; code[3] = 5'b1_0010;
        code[4] = 5'b0_0100; code[5] = 5'b1_1000; code[6] = 5'b0_1010; code[7] = 5'b1_0101;
    end

    // POWER-UP
    // every code from an all-x start; unknown outputs counted after 10 ns of settling
    int codes, unknown;
    logic [33:0] got;

    initial begin
        codes = 0;
        unknown = 0;
        #1;
        for (int c = 0; c < CODES; c++) begin
            {speed, tap} = 5'bx;
            #10;
            {speed, tap} = code[c];
            #10;
            codes++;
            got = {sel, selb, fast, fastb};
            for (int b = 0; b < 34; b++)
                if ($isunknown(got[b])) unknown++;
            if ($isunknown(got))
                $display("unknown: code %b sel %b selb %b fast %b fastb %b", code[c], sel, selb, fast, fastb);
        end
        $display("tap_decode_reset_tb: codes = %0d, unknown = %0d", codes, unknown);
        $finish;
    end
endmodule
