module registers (
    input  logic        clk80,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [7:0]  prdata,
    input  logic [3:0]  band,
    input  logic        lock,
    input  logic        lol,
    input  logic        search_fail,
    input  logic [2:0]  state,
    input  logic [10:0] count,
    output logic        enable,
    output logic        n31,
    output logic        manual,
    output logic        auto_relock,
    output logic [3:0]  manual_band,
    output logic        n31_changed,
    output logic        lol_clear
);
    logic       write;
    logic [7:0] count_low;
    logic [2:0] count_high;

    assign count_low = count[7:0];
    assign count_high = count[10:8];

    assign write = psel && penable && pwrite;

    always_ff @(posedge clk80 or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            n31 <= 1'b0;
            manual <= 1'b0;
            auto_relock <= 1'b0;
            manual_band <= '0;
            n31_changed <= 1'b0;
            lol_clear <= 1'b0;
        end else begin
            n31_changed <= 1'b0;
            lol_clear <= 1'b0;
            if (write) begin
                case (paddr)
                    4'd0: begin  // ctrl
                        enable <= pwdata[0];
                        n31 <= pwdata[1];
                        manual <= pwdata[2];
                        auto_relock <= pwdata[3];
                        n31_changed <= (pwdata[1] != n31);
                    end
                    4'd1: manual_band <= pwdata[3:0];  // band
                    4'd2: lol_clear <= pwdata[1];  // status: loss of lock is sticky, write 1 to clear
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (paddr)
            4'd0: prdata = {4'd0, auto_relock, manual, n31, enable};
            4'd1: prdata = {4'd0, band};
            4'd2: prdata = {2'd0, state, search_fail, lol, lock};
            4'd3: prdata = count_low;  // count
            4'd4: prdata = {5'd0, count_high};
            default: prdata = 8'd0;
        endcase
    end
endmodule
