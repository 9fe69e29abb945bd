(* blackbox *) module SUTAU_INV1 (input A, output Y); endmodule
(* blackbox *) module SUTAU_INV2 (input A, output Y); endmodule
(* blackbox *) module SUTAU_INV4 (input A, output Y); endmodule
(* blackbox *) module SUTAU_INV8 (input A, output Y); endmodule
(* blackbox *) module SUTAU_NAND2 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_MUX2I (input A0, input A1, input S, output Y); endmodule
(* blackbox *) module SUTAU_XNOR2 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_O22AI (input A1, input A2, input B1, input B2, output Y); endmodule
(* blackbox *) module SUTAU_A21OI (input A1, input A2, input B1, output Y); endmodule

// Drive variants
(* blackbox *) module SUTAU_NAND2_2 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_NAND2_4 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_NOR2_2 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_NOR2_4 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_NAND3_2 (input A, input B, input C, output Y); endmodule
(* blackbox *) module SUTAU_NAND3_4 (input A, input B, input C, output Y); endmodule
(* blackbox *) module SUTAU_O22AI_2 (input A1, input A2, input B1, input B2, output Y); endmodule
(* blackbox *) module SUTAU_O22AI_4 (input A1, input A2, input B1, input B2, output Y); endmodule
(* blackbox *) module SUTAU_A21OI_2 (input A1, input A2, input B1, output Y); endmodule
(* blackbox *) module SUTAU_A21OI_4 (input A1, input A2, input B1, output Y); endmodule
(* blackbox *) module SUTAU_MUX2I_2 (input A0, input A1, input S, output Y); endmodule
(* blackbox *) module SUTAU_MUX2I_4 (input A0, input A1, input S, output Y); endmodule
(* blackbox *) module SUTAU_XNOR2_2 (input A, input B, output Y); endmodule
(* blackbox *) module SUTAU_XNOR2_4 (input A, input B, output Y); endmodule
