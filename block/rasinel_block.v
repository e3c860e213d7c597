module rasinel_block (
    input        clk,
    input        rst_n,
    input  [3:0] a,
    input  [3:0] b,
    output [7:0] sum,
    output       parity_n
);
    wire [3:0] a_q, b_q;
    wire [7:0] product_q, sum_q;
    wire [7:0] product = a_q * b_q;
    wire [7:0] next_sum = sum_q + product_q;

    register #(4) stage_a (.clk(clk), .rst_n(rst_n), .d(a), .q(a_q));
    register #(4) stage_b (.clk(clk), .rst_n(rst_n), .d(b), .q(b_q));
    register #(8) stage_product (.clk(clk), .rst_n(rst_n), .d(product), .q(product_q));
    register #(8) stage_sum (.clk(clk), .rst_n(rst_n), .d(next_sum), .q(sum_q));

    rasinel_sccerrb_1 stage_parity (
        .D(^sum_q), .CLK(clk), .RESET_B(rst_n), .Q(), .Q_N(parity_n)
    );

    assign sum = sum_q;
endmodule

module register #(parameter WIDTH = 1) (
    input              clk,
    input              rst_n,
    input  [WIDTH-1:0] d,
    output [WIDTH-1:0] q
);
    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            rasinel_sccerrb_1 flop (
                .D(d[i]), .CLK(clk), .RESET_B(rst_n), .Q(q[i]), .Q_N()
            );
        end
    endgenerate
endmodule
