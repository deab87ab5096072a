// A rising-edge register pipeline and a two-phase latch section, neither with a reset
(* flip_flops = 18, latches = 12 *)
module pipeline (
    input  logic       clk,
    input  logic       phi1,
    input  logic       phi2,
    input  logic [3:0] a,
    input  logic [3:0] b,
    input  logic [3:0] c,
    input  logic [3:0] d,
    output logic [4:0] total,
    output logic [3:0] mixed
);

    // register pipeline
    logic [3:0] a_q;
    logic [3:0] b_q;
    logic [4:0] sum_q;

    always_ff @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        sum_q <= a_q + b_q;
        total <= sum_q ^ {sum_q[0], sum_q[4:1]};
    end

    // two-phase latches
    logic [3:0] first;
    logic [3:0] second;

    always_latch
        if (phi1)
            first <= c ^ d;

    always_latch
        if (phi2)
            second <= ~(first & {first[0], first[3:1]});

    always_latch
        if (phi1)
            mixed <= second | {second[2:0], second[3]};

endmodule
