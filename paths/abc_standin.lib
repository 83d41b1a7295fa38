/* ----------------------------------------------------------------------------
 * abc_standin.lib
 * Stand-in cells for ABC's mapper
 * ---------------------------------------------------------------------------- */

/* Area and delay are set far above those of any own cell, so that ABC places a stand-in only where the
 * mapped library has no match. The inverter gives ABC the third cell function it demands of a library. */

library ("abc_standin") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");

    lu_table_template ("stand_in") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 8.0");
        index_2 ("0.0005, 0.2");
    }

    cell ("standin_buf") {
        area : 1000.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                rise_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
                cell_fall ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                fall_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
            }
        }
    }

    cell ("standin_inv") {
        area : 1000.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                rise_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
                cell_fall ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                fall_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
            }
        }
    }

    cell ("standin_nand2") {
        area : 1000.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                rise_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
                cell_fall ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                fall_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                rise_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
                cell_fall ("stand_in") { values ("100.0, 100.0", "100.0, 100.0"); }
                fall_transition ("stand_in") { values ("1.0, 1.0", "1.0, 1.0"); }
            }
        }
    }
}
