/* Made-up state powers with the nor2_1 A&B row left out */
library ("three") {
  leakage_power_unit : "1nW";
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
    cell_leakage_power : 0.017;
    leakage_power () {
      when : "!A";
      related_pg_pin : "VPWR";
      value : 0.011;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : "VPWR";
      value : 0.023;
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    pin ("A") {
      direction : input;
    }
    pin ("B") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
    }
    cell_leakage_power : 0.014;
    leakage_power () {
      when : "!A&!B";
      related_pg_pin : "VPWR";
      value : 0.005;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : "VPWR";
      value : 0.007;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : "VPWR";
      value : 0.013;
    }
    leakage_power () {
      when : "A&B";
      related_pg_pin : "VPWR";
      value : 0.031;
    }
  }
  cell ("sky130_fd_sc_hd__nor2_1") {
    pin ("A") {
      direction : input;
    }
    pin ("B") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!(A|B)";
    }
    cell_leakage_power : 0.02;
    leakage_power () {
      when : "!A&!B";
      related_pg_pin : "VPWR";
      value : 0.041;
    }
    leakage_power () {
      when : "!A&B";
      related_pg_pin : "VPWR";
      value : 0.017;
    }
    leakage_power () {
      when : "A&!B";
      related_pg_pin : "VPWR";
      value : 0.019;
    }
  }
}
