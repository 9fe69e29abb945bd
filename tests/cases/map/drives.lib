library (cases_drives) {
  cell ("sky130_fd_sc_hd__nand2_2") { area : 6.26; }
  cell ("sky130_fd_sc_hd__a21oi_4") { area : 16.27; }
}
