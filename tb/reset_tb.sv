`timescale 1ns / 1ps

// every input driven, reset held low for a few clocks: no output may be X or Z
module reset_tb;
    logic       clk80 = 1'b0;
    logic       fb_div4 = 1'b0;
    logic       rst_n = 1'b0;
    logic       pherr = 1'b1;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [3:0] paddr = 4'd0;
    logic [7:0] pwdata = 8'd0;
    wire  [7:0] prdata;
    wire        ldo_en;
    wire        bias_en;
    wire        hold;
    wire        cp_en;
    wire  [3:0] band;
    wire        b2;
    wire        b3;
    wire        n31;
    wire        lock;
    int         unknown = 0;
    int         checks = 0;

    pll_ctrl dut (.*);

    always #6.25 clk80 = ~clk80;
    always #6.1 fb_div4 = ~fb_div4;

    // a reduction over any X or Z bit is X
    task automatic check(input string name, input logic [7:0] value, input logic [7:0] mask);
        checks++;
        if ((^(value & mask)) === 1'bx) begin
            unknown++;
            $display("unknown output %s = %b", name, value);
        end
    endtask

    task automatic check_outputs();
        check("prdata", prdata, 8'hff);
        check("ldo_en", {7'd0, ldo_en}, 8'h01);
        check("bias_en", {7'd0, bias_en}, 8'h01);
        check("hold", {7'd0, hold}, 8'h01);
        check("cp_en", {7'd0, cp_en}, 8'h01);
        check("band", {4'd0, band}, 8'h0f);
        check("b2", {7'd0, b2}, 8'h01);
        check("b3", {7'd0, b3}, 8'h01);
        check("n31", {7'd0, n31}, 8'h01);
        check("lock", {7'd0, lock}, 8'h01);
    endtask

    initial begin
        repeat (4) @(posedge clk80);
        #1;
        check_outputs();

        // every register read while still in reset
        for (int address = 0; address < 16; address++) begin
            paddr = 4'(address);
            psel = 1'b1;
            #1;
            check_outputs();
        end
        psel = 1'b0;

        // release, with the clocks running
        @(negedge clk80);
        rst_n = 1'b1;
        repeat (8) @(posedge clk80);
        #1;
        check_outputs();

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
