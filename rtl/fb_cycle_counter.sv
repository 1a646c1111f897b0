module fb_cycle_counter (
    input  logic       fb_div4,
    input  logic       rst_n,
    output logic [5:0] gray
);
    logic [5:0] cycles;
    logic [5:0] next_cycles;

    assign next_cycles = cycles + 6'd1;

    always_ff @(posedge fb_div4 or negedge rst_n) begin
        if (!rst_n) begin
            cycles <= '0;
            gray <= '0;
        end else begin
            cycles <= next_cycles;
            gray <= next_cycles ^ (next_cycles >> 1);
        end
    end
endmodule
