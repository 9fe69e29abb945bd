`define CELL(name) `KIT``__``name
module SUTAU_INV1 (input A, output Y); `CELL(inv_1) _TECHMAP_REPLACE_ (.A(A), .Y(Y)); endmodule
module SUTAU_INV2 (input A, output Y); `CELL(inv_2) _TECHMAP_REPLACE_ (.A(A), .Y(Y)); endmodule
module SUTAU_INV4 (input A, output Y); `CELL(inv_4) _TECHMAP_REPLACE_ (.A(A), .Y(Y)); endmodule
module SUTAU_INV8 (input A, output Y); `CELL(inv_8) _TECHMAP_REPLACE_ (.A(A), .Y(Y)); endmodule
module SUTAU_NAND2 (input A, input B, output Y); `CELL(nand2_1) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_MUX2I (input A0, input A1, input S, output Y); `CELL(mux2i_1) _TECHMAP_REPLACE_ (.A0(A0), .A1(A1), .S(S), .Y(Y)); endmodule
module SUTAU_XNOR2 (input A, input B, output Y); `CELL(xnor2_1) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_O22AI (input A1, input A2, input B1, input B2, output Y); `CELL(o22ai_1) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .Y(Y)); endmodule
module SUTAU_A21OI (input A1, input A2, input B1, output Y); `CELL(a21oi_1) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .Y(Y)); endmodule

// Drive variants
module SUTAU_NAND2_2 (input A, input B, output Y); `CELL(nand2_2) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_NAND2_4 (input A, input B, output Y); `CELL(nand2_4) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_NOR2_2 (input A, input B, output Y); `CELL(nor2_2) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_NOR2_4 (input A, input B, output Y); `CELL(nor2_4) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_NAND3_2 (input A, input B, input C, output Y); `CELL(nand3_2) _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .Y(Y)); endmodule
module SUTAU_NAND3_4 (input A, input B, input C, output Y); `CELL(nand3_4) _TECHMAP_REPLACE_ (.A(A), .B(B), .C(C), .Y(Y)); endmodule
module SUTAU_O22AI_2 (input A1, input A2, input B1, input B2, output Y); `CELL(o22ai_2) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .Y(Y)); endmodule
module SUTAU_O22AI_4 (input A1, input A2, input B1, input B2, output Y); `CELL(o22ai_4) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .Y(Y)); endmodule
module SUTAU_A21OI_2 (input A1, input A2, input B1, output Y); `CELL(a21oi_2) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .Y(Y)); endmodule
module SUTAU_A21OI_4 (input A1, input A2, input B1, output Y); `CELL(a21oi_4) _TECHMAP_REPLACE_ (.A1(A1), .A2(A2), .B1(B1), .Y(Y)); endmodule
module SUTAU_MUX2I_2 (input A0, input A1, input S, output Y); `CELL(mux2i_2) _TECHMAP_REPLACE_ (.A0(A0), .A1(A1), .S(S), .Y(Y)); endmodule
module SUTAU_MUX2I_4 (input A0, input A1, input S, output Y); `CELL(mux2i_4) _TECHMAP_REPLACE_ (.A0(A0), .A1(A1), .S(S), .Y(Y)); endmodule
module SUTAU_XNOR2_2 (input A, input B, output Y); `CELL(xnor2_2) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
module SUTAU_XNOR2_4 (input A, input B, output Y); `CELL(xnor2_4) _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y)); endmodule
