module band_counter (
    input  logic        fb_div4,
    input  logic        rst_n,
    input  logic        request,
    output logic        acknowledge,
    output logic [10:0] count
);
    logic       request_rise;
    logic       request_fall_stage;
    logic       request_fall;
    logic       running_rise;
    logic       running_fall;
    logic [9:0] rise_count;
    logic [9:0] fall_count;

    synchroniser sync_rise (
        .clk(fb_div4),
        .rst_n(rst_n),
        .d(request),
        .q(request_rise)
    );

    // rising edges
    always_ff @(posedge fb_div4 or negedge rst_n) begin
        if (!rst_n) begin
            running_rise <= 1'b0;
            acknowledge <= 1'b0;
            rise_count <= '0;
        end else begin
            running_rise <= request_rise;
            acknowledge <= request_rise || running_fall;
            if (request_rise && !running_rise)
                rise_count <= 10'd1;
            else if (request_rise)
                rise_count <= rise_count + 10'd1;
        end
    end

    // falling edges, with their own synchroniser: one shared with the rising edges would
    // give both halves the same window and an even count, a resolution of two counts
    always_ff @(negedge fb_div4 or negedge rst_n) begin
        if (!rst_n) begin
            request_fall_stage <= 1'b0;
            request_fall <= 1'b0;
            running_fall <= 1'b0;
            fall_count <= '0;
        end else begin
            request_fall_stage <= request;
            request_fall <= request_fall_stage;
            running_fall <= request_fall;
            if (request_fall && !running_fall)
                fall_count <= 10'd1;
            else if (request_fall)
                fall_count <= fall_count + 10'd1;
        end
    end

    // read in clk80 only after acknowledge has fallen: both halves are frozen by then
    assign count = {1'b0, rise_count} + {1'b0, fall_count};
endmodule
