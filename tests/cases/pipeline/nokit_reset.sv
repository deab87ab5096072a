// A flip-flop with an asynchronous reset, which no cell of the CI library has
(* flip_flops = 2, latches = 0 *)
module nokit_reset (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [1:0] d,
    output logic [1:0] q
);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= '0;
        else
            q <= d;

endmodule
