// Functions of the kit-neutral cells, the reference for the equivalence check of every mapped netlist.

module SUTAU_INV1 (input A, output Y); assign Y = ~A; endmodule
module SUTAU_INV2 (input A, output Y); assign Y = ~A; endmodule
module SUTAU_INV4 (input A, output Y); assign Y = ~A; endmodule
module SUTAU_INV8 (input A, output Y); assign Y = ~A; endmodule
module SUTAU_NAND2 (input A, input B, output Y); assign Y = ~(A & B); endmodule
module SUTAU_MUX2I (input A0, input A1, input S, output Y); assign Y = ~(S ? A1 : A0); endmodule
module SUTAU_XNOR2 (input A, input B, output Y); assign Y = ~(A ^ B); endmodule
module SUTAU_O22AI (input A1, input A2, input B1, input B2, output Y); assign Y = ~((A1 | A2) & (B1 | B2)); endmodule
module SUTAU_A21OI (input A1, input A2, input B1, output Y); assign Y = ~((A1 & A2) | B1); endmodule

// Drive variants
module SUTAU_NAND2_2 (input A, input B, output Y); assign Y = ~(A & B); endmodule
module SUTAU_NAND2_4 (input A, input B, output Y); assign Y = ~(A & B); endmodule
module SUTAU_NOR2_2 (input A, input B, output Y); assign Y = ~(A | B); endmodule
module SUTAU_NOR2_4 (input A, input B, output Y); assign Y = ~(A | B); endmodule
module SUTAU_NAND3_2 (input A, input B, input C, output Y); assign Y = ~(A & B & C); endmodule
module SUTAU_NAND3_4 (input A, input B, input C, output Y); assign Y = ~(A & B & C); endmodule
module SUTAU_O22AI_2 (input A1, input A2, input B1, input B2, output Y); assign Y = ~((A1 | A2) & (B1 | B2)); endmodule
module SUTAU_O22AI_4 (input A1, input A2, input B1, input B2, output Y); assign Y = ~((A1 | A2) & (B1 | B2)); endmodule
module SUTAU_A21OI_2 (input A1, input A2, input B1, output Y); assign Y = ~((A1 & A2) | B1); endmodule
module SUTAU_A21OI_4 (input A1, input A2, input B1, output Y); assign Y = ~((A1 & A2) | B1); endmodule
module SUTAU_MUX2I_2 (input A0, input A1, input S, output Y); assign Y = ~(S ? A1 : A0); endmodule
module SUTAU_MUX2I_4 (input A0, input A1, input S, output Y); assign Y = ~(S ? A1 : A0); endmodule
module SUTAU_XNOR2_2 (input A, input B, output Y); assign Y = ~(A ^ B); endmodule
module SUTAU_XNOR2_4 (input A, input B, output Y); assign Y = ~(A ^ B); endmodule
