/* State powers put in by the tests in place of the @ names */
library ("pair") {
  leakage_power_unit : "1nW";
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
    }
    leakage_power () {
      when : "!A";
      value : @A0@;
    }
    leakage_power () {
      when : "A";
      value : @A1@;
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
    leakage_power () {
      when : "!A&!B";
      value : @A0B0@;
    }
    leakage_power () {
      when : "!A&B";
      value : @A0B1@;
    }
    leakage_power () {
      when : "A&!B";
      value : @A1B0@;
    }
    leakage_power () {
      when : "A&B";
      value : @A1B1@;
    }
  }
}
