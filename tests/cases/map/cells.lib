library (cases) {
  cell ("sky130_fd_sc_hd__inv_1") { area : 3.75; }
  cell ("sky130_fd_sc_hd__inv_2") { area : 3.75; }
  cell ("sky130_fd_sc_hd__inv_4") { area : 6.26; }
  cell ("sky130_fd_sc_hd__inv_8") { area : 11.26; }
  cell ("sky130_fd_sc_hd__nand2_1") { area : 3.75; }
  cell ("sky130_fd_sc_hd__nor2_1") { area : 3.75; }
  cell ("sky130_fd_sc_hd__nand3_1") { area : 5.0; }
  cell (sky130_fd_sc_hd__o22ai_1) { area : 6.26; }
  cell ("sky130_fd_sc_hd__a21oi_1") { area : 5.0; }
  cell ("sky130_fd_sc_hd__mux2i_1") { area : 10.0; }
  cell ("sky130_fd_sc_hd__xnor2_1") { area : 8.76; }
}
