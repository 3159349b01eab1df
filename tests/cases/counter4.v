// The digital path's test design (nested_ratio/digital, tests/test_digital_path.py): a 4-bit
// synchronous up counter with an enable, an active-low asynchronous reset and a terminal-count output.
// Plain Verilog-2001, read by Yosys (synthesis) and by Icarus (the RTL reference).
module counter4 (
    input  wire       clk,
    input  wire       rst_n,   // asynchronous, active low: q = 0 while low
    input  wire       en,      // count on a rising clk edge while high, hold while low
    output reg  [3:0] q,
    output wire       carry    // terminal count: q = 15 with en high (the next edge wraps to 0)
);
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 4'd0;
        else if (en)
            q <= q + 4'd1;
    end

    assign carry = en & (q == 4'd15);
endmodule
