library ("compare_base") {
    /* Made-up numbers for the comparison tests */
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template (delay_1x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01");
        index_2 ("0.001, 0.01");
    }
    power_lut_template (energy_1x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01");
        index_2 ("0.001, 0.01");
    }
    lu_table_template (width) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.65");
    }
    cell ("cell_a") {
        pin (A) {
            direction : input;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            timing () {
                related_pin : CLK;
                timing_type : min_pulse_width;
                rise_constraint (width) {
                    values ("WIDTH_0, 1.1");
                }
            }
        }
        pin (Y) {
            direction : output;
            internal_power () {
                related_pin : CLK;
                rise_power (energy_1x2) {
                    values ("ENERGY_0, 0.02");
                }
            }
            timing () {
                related_pin : CLK;
                timing_type : rising_edge;
                cell_rise (delay_1x2) {
                    values ("DELAY_0, DELAY_1");
                }
                rise_transition (delay_1x2) {
                    values ("SLEW_0, 0.2");
                }
            }
        }
    }
}
