/* mv_inv_wp1 without timing, and a nom_temperature that is no number */
library ("garbled_temperature") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : hot;

    cell ("mv_inv_wp1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
