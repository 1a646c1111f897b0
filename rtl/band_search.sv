module band_search #(
    parameter int SETTLE_CYCLES = 20,
    parameter int GATE_CYCLES = 256,
    parameter int TIMEOUT_CYCLES = 16,
    parameter int TARGET = 512,  // 512 fvco / (N fref) at the target, whatever N
    parameter int FAIL_MARGIN = 2
) (
    input  logic        clk80,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic        acknowledge,
    input  logic [10:0] count,
    output logic        request,
    output logic [3:0]  band,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [10:0] result_count
);
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] GATE = 3'd2;
    localparam logic [2:0] DRAIN = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;

    logic [2:0]  state;
    logic [2:0]  step;
    logic [8:0]  timer;
    logic        acknowledge_sync;
    logic        acknowledged;
    logic [10:0] measured;
    logic [3:0]  known_band;
    logic [10:0] known_count;
    logic [3:0]  bit_mask;
    logic [3:0]  kept;
    logic [11:0] distance_measured;
    logic [11:0] distance_known;
    logic        nearer;
    logic [3:0]  final_band;
    logic [10:0] final_count;

    synchroniser sync_acknowledge (
        .clk(clk80),
        .rst_n(rst_n),
        .d(acknowledge),
        .q(acknowledge_sync)
    );

    assign busy = (state != IDLE);
    assign bit_mask = 4'b1000 >> step[1:0];

    // a count above target is a band too fast: keep its bit, moving to lower frequency
    assign kept = (measured > 11'(TARGET)) ? band : (band & ~bit_mask);

    assign distance_measured = (measured > 11'(TARGET)) ? 12'(measured) - 12'(TARGET) : 12'(TARGET) - 12'(measured);
    assign distance_known = (known_count > 11'(TARGET)) ? 12'(known_count) - 12'(TARGET) : 12'(TARGET) - 12'(known_count);
    // a tie keeps the lower code, so a dead VCO ends at code 0 and fails there
    assign nearer = (distance_measured < distance_known) || (distance_measured == distance_known && band < known_band);
    assign final_band = nearer ? band : known_band;
    assign final_count = nearer ? measured : known_count;

    always_ff @(posedge clk80 or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= '0;
            timer <= '0;
            request <= 1'b0;
            acknowledged <= 1'b0;
            measured <= '0;
            known_band <= '0;
            known_count <= '0;
            band <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            result_count <= '0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                state <= IDLE;
                request <= 1'b0;
            end else case (state)
                IDLE: begin
                    if (start) begin
                        band <= 4'b1000;
                        step <= '0;
                        fail <= 1'b0;
                        timer <= 9'(SETTLE_CYCLES - 1);
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == '0) begin
                        request <= 1'b1;
                        acknowledged <= 1'b0;
                        timer <= 9'(GATE_CYCLES - 1);
                        state <= GATE;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                GATE: begin
                    if (acknowledge_sync)
                        acknowledged <= 1'b1;
                    if (timer == '0) begin
                        request <= 1'b0;
                        timer <= 9'(TIMEOUT_CYCLES - 1);
                        state <= DRAIN;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                // a dead or stalled VCO never returns the handshake: it reads as 0
                DRAIN: begin
                    if (acknowledged && !acknowledge_sync) begin
                        measured <= count;
                        state <= DECIDE;
                    end else if (timer == '0) begin
                        measured <= '0;
                        state <= DECIDE;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                DECIDE: begin
                    timer <= 9'(SETTLE_CYCLES - 1);
                    if (step < 3'd3) begin
                        band <= kept | (bit_mask >> 1);
                        step <= step + 3'd1;
                        state <= SETTLE;
                    end else if (step == 3'd3) begin
                        // last trial was kept | 1: the other member of the pair is counted next
                        known_band <= band;
                        known_count <= measured;
                        if (kept[0])
                            band <= (kept == 4'd15) ? 4'd14 : kept + 4'd1;
                        else
                            band <= kept;
                        step <= 3'd4;
                        state <= SETTLE;
                    end else begin
                        band <= final_band;
                        result_count <= final_count;
                        fail <= (final_band == 4'd0 && final_count < 11'(TARGET - FAIL_MARGIN))
                             || (final_band == 4'd15 && final_count > 11'(TARGET + FAIL_MARGIN));
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end
endmodule
