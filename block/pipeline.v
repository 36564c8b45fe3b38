// =====================================================================
// pipeline.v   KADET register pipeline, first routed block
// =====================================================================

module pipeline (
    input  wire       clk,
    input  wire [3:0] d,
    output wire [3:0] q,
    output wire       ready
);

    wire       clk_tree;
    wire [3:0] d_in;
    wire [3:0] stage_a;
    wire [3:0] stage_b_d;
    wire [3:0] stage_b;
    wire       tie_high;
    wire       tie_low;
    wire       ready_a;
    wire       ready_b;

    genvar bit_index;

    // clock and inputs
    buf_x4 clk_buffer (.A(clk), .X(clk_tree));

    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : lane
            buf_x4 d_buffer (.A(d[bit_index]), .X(d_in[bit_index]));

            // register A
            detff_jk_x1 reg_a (.D(d_in[bit_index]), .CK(clk_tree), .Q(stage_a[bit_index]));

            // register B
            detff_pe_x1 reg_b (.D(stage_b_d[bit_index]), .CK(clk_tree), .Q(stage_b[bit_index]));

            // outputs
            buf_x4 q_buffer (.A(stage_b[bit_index]), .X(q[bit_index]));
        end
    endgenerate

    // lane 1 is stored inverted in register B
    assign stage_b_d[0] = stage_a[0];
    inv_x2 lane1_invert (.A(stage_a[1]), .Y(stage_b_d[1]));
    assign stage_b_d[2] = stage_a[2];
    assign stage_b_d[3] = stage_a[3];

    // ready after two clock edges
    tiehilo tie (.HI(tie_high), .LO(tie_low));
    detff_jk_x1 ready_reg_a (.D(tie_high), .CK(clk_tree), .Q(ready_a));
    detff_pe_x1 ready_reg_b (.D(ready_a), .CK(clk_tree), .Q(ready_b));
    buf_x4 ready_buffer (.A(ready_b), .X(ready));

endmodule
