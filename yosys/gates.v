// Gates that abc -g NAND leaves, matched to library cells by function
module gate_nand (input A, input B, output Y);
    assign Y = ~(A & B);
endmodule

module gate_not (input A, output Y);
    assign Y = ~A;
endmodule
