module pll_ctrl #(
    // waits in clk80 cycles of 12.5 ns
    parameter int SUPPLY_CYCLES = 20,   // ldo_en to bias_en
    parameter int BIAS_CYCLES = 200,    // 2.5 us: the supply start limit is 2 us, the varactor taps take 2.35 us at slow
    parameter int SETTLE_CYCLES = 20,   // each band change: 250 ns against the bank's 33 ns at slow
    parameter int CLOSURE_CYCLES = 800  // 10 us from closure to lock
) (
    input  logic       clk80,
    input  logic       fb_div4,
    input  logic       rst_n,
    input  logic       pherr,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       ldo_en,
    output logic       bias_en,
    output logic       hold,
    output logic       cp_en,
    output logic [3:0] band,
    output logic       b2,
    output logic       b3,
    output logic       n31,
    output logic       lock
);
    localparam logic [2:0] OFF = 3'd0;
    localparam logic [2:0] SUPPLY = 3'd1;
    localparam logic [2:0] BIAS = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] CLOSURE = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] TRACK = 3'd6;
    localparam logic [2:0] FAILED = 3'd7;

    logic        rst_n_clk80;
    logic        rst_n_fb;
    logic [2:0]  state;
    logic [9:0]  timer;
    logic        enable;
    logic        manual;
    logic        auto_relock;
    logic [3:0]  manual_band;
    logic        n31_changed;
    logic        lol_clear;
    logic        lol;
    logic        search_fail;
    logic        search_start;
    logic        search_cancel;
    logic        search_busy;
    logic        search_done;
    logic        search_failed;
    logic [3:0]  search_band;
    logic [10:0] search_count;
    logic        request;
    logic        acknowledge;
    logic [10:0] count;
    logic [5:0]  fb_gray;
    logic        loop_lock;
    logic        loss;
    logic [1:0]  pump_count;

    reset_sync reset_clk80 (.clk(clk80), .rst_n(rst_n), .rst_n_sync(rst_n_clk80));
    reset_sync reset_fb (.clk(fb_div4), .rst_n(rst_n), .rst_n_sync(rst_n_fb));

    registers registers (
        .clk80(clk80),
        .rst_n(rst_n_clk80),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .band(band),
        .lock(lock),
        .lol(lol),
        .search_fail(search_fail),
        .state(state),
        .count(search_count),
        .enable(enable),
        .n31(n31),
        .manual(manual),
        .auto_relock(auto_relock),
        .manual_band(manual_band),
        .n31_changed(n31_changed),
        .lol_clear(lol_clear)
    );

    band_counter band_counter (
        .fb_div4(fb_div4),
        .rst_n(rst_n_fb),
        .request(request),
        .acknowledge(acknowledge),
        .count(count)
    );

    band_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) band_search (
        .clk80(clk80),
        .rst_n(rst_n_clk80),
        .start(search_start),
        .cancel(search_cancel),
        .acknowledge(acknowledge),
        .count(count),
        .request(request),
        .band(search_band),
        .busy(search_busy),
        .done(search_done),
        .fail(search_failed),
        .result_count(search_count)
    );

    fb_cycle_counter fb_cycle_counter (.fb_div4(fb_div4), .rst_n(rst_n_fb), .gray(fb_gray));

    lock_monitor lock_monitor (
        .clk80(clk80),
        .rst_n(rst_n_clk80),
        .active(state == CLOSURE || state == LOCKED || state == TRACK),
        .pherr(pherr),
        .fb_gray(fb_gray),
        .lock(loop_lock),
        .loss(loss)
    );

    pump_table pump_table (.band(band), .count(pump_count));

    assign {b3, b2} = pump_count;
    assign lock = (state == LOCKED);
    assign ldo_en = (state != OFF);
    assign bias_en = (state != OFF) && (state != SUPPLY);
    assign hold = !(state == CLOSURE || state == LOCKED || state == TRACK);
    assign cp_en = !hold && bias_en;
    assign search_cancel = n31_changed || ((state != SEARCH) && search_busy);

    // sequencer
    always_ff @(posedge clk80 or negedge rst_n_clk80) begin
        if (!rst_n_clk80) begin
            state <= OFF;
            timer <= '0;
            band <= '0;
            search_start <= 1'b0;
            search_fail <= 1'b0;
            lol <= 1'b0;
        end else begin
            search_start <= 1'b0;
            if (loss)
                lol <= 1'b1;
            else if (lol_clear)
                lol <= 1'b0;

            if (!enable) begin
                state <= OFF;
            end else if (n31_changed && state >= SEARCH) begin
                search_start <= !manual;
                search_fail <= 1'b0;
                timer <= '0;
                state <= SEARCH;
            end else begin
                case (state)
                    OFF: begin
                        timer <= 10'(SUPPLY_CYCLES - 1);
                        state <= SUPPLY;
                    end

                    SUPPLY: begin
                        if (timer == '0) begin
                            timer <= 10'(BIAS_CYCLES - 1);
                            state <= BIAS;
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    BIAS: begin
                        if (timer == '0) begin
                            search_start <= !manual;
                            search_fail <= 1'b0;
                            state <= SEARCH;
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    SEARCH: begin
                        if (manual) begin
                            band <= manual_band;
                            timer <= 10'(CLOSURE_CYCLES - 1);
                            state <= CLOSURE;
                        end else begin
                            if (search_busy)
                                band <= search_band;
                            if (search_done) begin
                                band <= search_band;
                                search_fail <= search_failed;
                                timer <= 10'(CLOSURE_CYCLES - 1);
                                state <= search_failed ? FAILED : CLOSURE;
                            end
                        end
                    end

                    CLOSURE: begin
                        if (loop_lock) begin
                            state <= LOCKED;
                        end else if (timer == '0) begin
                            search_fail <= 1'b1;
                            state <= FAILED;
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    LOCKED: begin
                        if (loss) begin
                            search_start <= auto_relock && !manual;
                            search_fail <= 1'b0;
                            state <= auto_relock ? SEARCH : TRACK;
                        end
                    end

                    TRACK: begin
                        if (loop_lock)
                            state <= LOCKED;
                    end

                    default: ;
                endcase
            end
        end
    end
endmodule
