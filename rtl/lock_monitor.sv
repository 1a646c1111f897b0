module lock_monitor #(
    parameter int CLEAN_CYCLES = 64,
    parameter int FLAGGED_CYCLES = 4,
    parameter int SLIP_LIMIT = 2
) (
    input  logic       clk80,
    input  logic       rst_n,
    input  logic       active,
    input  logic       pherr,
    input  logic [5:0] fb_gray,
    output logic       lock,
    output logic       loss
);
    logic [5:0] fb_gray_sync;
    logic [5:0] fb_cycles;
    logic [5:0] reference_cycles;
    logic [5:0] offset;
    logic [5:0] locked_offset;
    logic [5:0] slip;
    logic [6:0] clean;
    logic [2:0] flagged;
    logic       slipped;

    // Gray code changes one bit an edge, so each bit may be synchronised alone
    synchroniser #(.WIDTH(6)) sync_fb (
        .clk(clk80),
        .rst_n(rst_n),
        .d(fb_gray),
        .q(fb_gray_sync)
    );

    for (genvar i = 0; i < 6; i++) begin : gray_to_binary
        assign fb_cycles[i] = ^fb_gray_sync[5:i];
    end

    assign offset = fb_cycles - reference_cycles;
    assign slip = offset - locked_offset;
    assign slipped = (slip >= 6'(SLIP_LIMIT)) && (slip <= 6'(64 - SLIP_LIMIT));

    // never reset but by rst_n
    always_ff @(posedge clk80 or negedge rst_n) begin
        if (!rst_n)
            reference_cycles <= '0;
        else
            reference_cycles <= reference_cycles + 6'd1;
    end

    // pherr is a clk80-domain level: the cell is clocked by the same reference and sets it
    // a fixed fraction of a nanosecond after clk80 rises, so it is sampled directly
    always_ff @(posedge clk80 or negedge rst_n) begin
        if (!rst_n) begin
            clean <= '0;
            flagged <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
            locked_offset <= '0;
        end else begin
            loss <= 1'b0;
            if (!active) begin
                clean <= '0;
                flagged <= '0;
                lock <= 1'b0;
            end else if (lock) begin
                flagged <= pherr ? flagged + 3'd1 : '0;
                if ((pherr && flagged == 3'(FLAGGED_CYCLES - 1)) || slipped) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    clean <= '0;
                    flagged <= '0;
                end
            end else begin
                clean <= pherr ? '0 : clean + 7'd1;
                if (!pherr && clean == 7'(CLEAN_CYCLES - 1)) begin
                    lock <= 1'b1;
                    locked_offset <= offset;
                end
            end
        end
    end
endmodule
