library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.122474, 0.650743");
        index_2("0.0005, 0.0034085, 0.0232");
    }
    cell ("dom_and2_x1") {
        area = 13.1376;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_3x3") {
                    values("0.050, 0.080, 0.200", \
                        "0.062, 0.098, 0.240", \
                        "0.100, 0.146, 0.320");
                }
            }
        }
    }
}
