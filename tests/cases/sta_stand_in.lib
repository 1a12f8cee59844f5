/* Stand-in for tests/sta.test. Every value below is made up for the test and
   none is characterised. The cell has the pins, function and timing groups of
   dom_and2_x1, and a hold_falling and setup_rising check on each data input. */
library ("sta_stand_in") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map (VPWR, 1.6);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 0.65;
    lu_table_template (width) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.65");
    }
    lu_table_template (check) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.65");
        index_2 ("0.01, 0.65");
    }
    lu_table_template (delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.65");
        index_2 ("0.0005, 0.0232");
    }
    cell ("dom_stand_in") {
        area : 13.1376;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0008;
            max_transition : 0.65;
            timing () {
                related_pin : CLK;
                timing_type : hold_falling;
                fall_constraint (check) {
                    values ("0.05, 0.08", "0.06, 0.09");
                }
            }
            timing () {
                related_pin : CLK;
                timing_type : setup_rising;
                fall_constraint (check) {
                    values ("0.10, 0.14", "0.12, 0.16");
                }
            }
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0009;
            max_transition : 0.65;
            timing () {
                related_pin : CLK;
                timing_type : hold_falling;
                fall_constraint (check) {
                    values ("0.05, 0.08", "0.06, 0.09");
                }
            }
            timing () {
                related_pin : CLK;
                timing_type : setup_rising;
                fall_constraint (check) {
                    values ("0.10, 0.14", "0.12, 0.16");
                }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0019;
            max_transition : 0.65;
            timing () {
                related_pin : CLK;
                timing_type : min_pulse_width;
                rise_constraint (width) {
                    values ("0.15, 1.08");
                }
                fall_constraint (width) {
                    values ("0.30, 1.08");
                }
            }
        }
        pin (Y) {
            direction : output;
            function : "CLK&A&B";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.0232;
            timing () {
                related_pin : CLK;
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay) {
                    values ("0.12, 0.31", "0.24, 0.44");
                }
                rise_transition (delay) {
                    values ("0.04, 0.28", "0.05, 0.28");
                }
                cell_fall (delay) {
                    values ("0.24, 0.46", "0.52, 0.74");
                }
                fall_transition (delay) {
                    values ("0.06, 0.31", "0.06, 0.31");
                }
            }
            timing () {
                related_pin : A;
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay) {
                    values ("0.10, 0.29", "0.28, 0.48");
                }
                rise_transition (delay) {
                    values ("0.04, 0.28", "0.06, 0.28");
                }
            }
            timing () {
                related_pin : B;
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay) {
                    values ("0.11, 0.30", "0.26, 0.46");
                }
                rise_transition (delay) {
                    values ("0.04, 0.28", "0.06, 0.28");
                }
            }
        }
    }
}
