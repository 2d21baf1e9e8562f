module arbwake_blanking #(
    parameter int unsigned BLANK_EDGES = 54
) (
    input  logic clk,
    input  logic enable,
    input  logic bias_good,
    input  logic cmp,
    output logic data,
    output logic cmp_reset_n
);

    localparam int unsigned COUNT_EDGES = BLANK_EDGES - 2;
    localparam int unsigned WIDTH = $clog2(COUNT_EDGES + 1);

    logic armed;
    logic [1:0] release_sync;
    logic running;
    logic [WIDTH-1:0] count;
    logic ready;

    assign armed = enable & bias_good;

    // reset asserts at once, releases on the second clock edge
    always_ff @(posedge clk or negedge armed) begin
        if (!armed) release_sync <= '0;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // blanking count, the two release edges included
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            ready <= (count == WIDTH'(COUNT_EDGES - 1));
        end
    end

    assign data = cmp & ready;
    assign cmp_reset_n = running;

endmodule
