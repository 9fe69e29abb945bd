library ("nokit_tt") {
    capacitive_load_unit (1.0, "pf");
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
            fall_capacitance : 0.0022;
            rise_capacitance : 0.0026;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("nokit__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.0023;
            rise_capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            fall_capacitance : 0.00x1;
            rise_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
