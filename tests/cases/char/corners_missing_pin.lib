/* corners_base.lib with no pin B in xor2_1 */
library ("case__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    cell ("inv_1") {
        area : 7.5;
        leakage_power () {
            when : "!A";
            value : 0.25;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("scalar") {
                    values ( \
                        "0.1");
                }
            }
            internal_power () {
                related_pin : "A";
            }
        }
    }
    cell ("buf_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("xor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A ^ B";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }
}
