// wrapper bits against the small netlist

`timescale 1ns/1ps

module small_ctrl_tb;

    logic [4:0] logic_in;
    wire [12:0] logic_out;
    integer failures = 0;

    naicap_ctrl_cosim dut (.logic_in(logic_in), .logic_out(logic_out));

    // GAIN[1] and OFS[2] are high in reset, so they come inverted; SDO follows SDI
    task automatic expect_out(input logic [12:0] expected, input string what);
        if (logic_out !== (expected ^ 13'b0_0010_0010_0000)) begin
            $display("FAIL %s: %b, expected %b", what, logic_out, expected);
            failures++;
        end
    endtask

    // inputs RSTN SCLK SDI CSN PHI1, most significant first
    initial begin
        logic_in = 5'b11100;
        #1 expect_out(13'b1_1_1_0_1_0_1_0_1_x_x_1_1, "before reset");
        logic_in = 5'b00100;
        #1 expect_out(13'b0_0_1_0_1_0_0_0_0_0_0_1_0, "in reset");
        logic_in = 5'b10100;
        #1 logic_in = 5'b10101;
        #1 expect_out(13'b1_0_1_0_1_1_1_0_0_1_1_1_0, "after a PHI1 edge");
        logic_in = 5'b11010;
        #1 expect_out(13'b1_1_0_1_0_0_1_1_1_1_1_0_0, "SDI low, CSN high");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
