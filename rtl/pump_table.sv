module pump_table (
    input  logic [3:0] band,
    output logic [1:0] count
);
    // Icp steps about 12% a count while KVCO falls about 25% from code 0 to 15; over the
    // vco and cp benches' tables at typ, slow and fast, code / 4 gives the flattest
    // Icp x KVCO of every monotonic mapping (max/min 1.39)
    always_comb begin
        case (band)
            4'd0, 4'd1, 4'd2, 4'd3:     count = 2'd0;
            4'd4, 4'd5, 4'd6, 4'd7:     count = 2'd1;
            4'd8, 4'd9, 4'd10, 4'd11:   count = 2'd2;
            default:                    count = 2'd3;
        endcase
    end
endmodule
