library ("cases") {
    cell ("inv_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VNB") {
            pg_type : "pwe
