// A small design that maps onto every kind of cell the XSPICE netlister models differently: a mux
// (d_lut), flip-flops with an asynchronous reset and with an asynchronous set (d_dff, reset and set
// ports), a NOR (a d_ gate), and constant outputs (the tie cells: d_pullup, d_pulldown). Used by
// tests/test_digital_path.py beside the counter.
module cell_tour (
    input  wire clk,
    input  wire rst_n,
    input  wire s,
    input  wire a,
    input  wire b,
    output reg  r,       // set to 1 by rst_n low; else s ? a : b on each rising clk edge
    output reg  z,       // reset to 0 by rst_n low; else !(a | r)
    output wire one,
    output wire zero,
    output wire y        // s ? r : a
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) r <= 1'b1;
        else        r <= s ? a : b;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) z <= 1'b0;
        else        z <= ~(a | r);

    assign one  = 1'b1;
    assign zero = 1'b0;
    // the mux as the library's cell itself under synthesis (Yosys defines SYNTHESIS; ABC alone may
    // prefer NAND2s, and the mux's XSPICE model must be exercised whatever it prefers); its function
    // in the RTL that Icarus runs
`ifdef SYNTHESIS
    mux2_x1 u_mux (.A0(a), .A1(r), .S(s), .Y(y));
`else
    assign y    = s ? r : a;
`endif
endmodule
