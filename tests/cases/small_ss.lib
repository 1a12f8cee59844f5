library ("diode_domino__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0;
        temperature : 100.0;
    }
    voltage_map("VPWR", 1.60);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    /* Made-up numbers for the reader, Verilog and datasheet tests */
    lu_table_template ("delay_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
        index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
        index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
    }
    lu_table_template ("hold_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.650743");
        index_2("0.01, 0.650743");
    }
    lu_table_template (width) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
    }
    cell ("dom_and2_x1") {
        area : 13.1376;
        cell_leakage_power : 0.0438900;
        leakage_power () { value : 0.0782800; when : "!CLK&!A&!B"; }
        leakage_power () { value : 0.0095000; when : "CLK&A&B"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0022097;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("hold_2x2") { values("0.0100000, 0.0200000", "0.0300000, 0.0400000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) { values ("-0.0795000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                fall_constraint (scalar) { values ("0.0256000"); }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023313;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("hold_2x2") { values("0.0100000, 0.0200000", "0.0300000, 0.0400000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) { values ("-0.0521000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                fall_constraint (scalar) { values ("0.0231000"); }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0040755;
            timing () {
                related_pin : CLK;
                timing_type : min_pulse_width;
                rise_constraint (width) {
                    values ("0.2680000, 0.2890000, 0.4047000, 0.6120000, 1.2380000");
                }
                fall_constraint (width) {
                    values ("0.3050000, 0.3270000, 0.3553000, 0.5810000, 1.0845720");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(CLK&A&B)";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.1542800, 0.1851360, 0.2159920, 0.2468480, 0.2777040", \
                        "0.2005640, 0.2345056, 0.2684472, 0.3023888, 0.3363304", \
                        "0.2468480, 0.2838752, 0.3209024, 0.3579296, 0.3949568", \
                        "0.2931320, 0.3332448, 0.3733576, 0.4134704, 0.4535832", \
                        "0.3394160, 0.3826144, 0.4258128, 0.4690112, 0.5122096");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0864500, 0.1037400, 0.1210300, 0.1383200, 0.1556100", \
                        "0.1123850, 0.1314040, 0.1504230, 0.1694420, 0.1884610", \
                        "0.1383200, 0.1590680, 0.1798160, 0.2005640, 0.2213120", \
                        "0.1642550, 0.1867320, 0.2092090, 0.2316860, 0.2541630", \
                        "0.1901900, 0.2143960, 0.2386020, 0.2628080, 0.2870140");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.1204600, 0.1445520, 0.1686440, 0.1927360, 0.2168280", \
                        "0.1565980, 0.1830992, 0.2096004, 0.2361016, 0.2626028", \
                        "0.1927360, 0.2216464, 0.2505568, 0.2794672, 0.3083776", \
                        "0.2288740, 0.2601936, 0.2915132, 0.3228328, 0.3541524", \
                        "0.2650120, 0.2987408, 0.3324696, 0.3661984, 0.3999272");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0590900, 0.0709080, 0.0827260, 0.0945440, 0.1063620", \
                        "0.0768170, 0.0898168, 0.1028166, 0.1158164, 0.1288162", \
                        "0.0945440, 0.1087256, 0.1229072, 0.1370888, 0.1512704", \
                        "0.1122710, 0.1276344, 0.1429978, 0.1583612, 0.1737246", \
                        "0.1299980, 0.1465432, 0.1630884, 0.1796336, 0.1961788");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.2097600, 0.2517120, 0.2936640, 0.3356160, 0.3775680", \
                        "0.2726880, 0.3188352, 0.3649824, 0.4111296, 0.4572768", \
                        "0.3356160, 0.3859584, 0.4363008, 0.4866432, 0.5369856", \
                        "0.3985440, 0.4530816, 0.5076192, 0.5621568, 0.6166944", \
                        "0.4614720, 0.5202048, 0.5789376, 0.6376704, 0.6964032");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0989900, 0.1187880, 0.1385860, 0.1583840, 0.1781820", \
                        "0.1286870, 0.1504648, 0.1722426, 0.1940204, 0.2157982", \
                        "0.1583840, 0.1821416, 0.2058992, 0.2296568, 0.2534144", \
                        "0.1880810, 0.2138184, 0.2395558, 0.2652932, 0.2910306", \
                        "0.2177780, 0.2454952, 0.2732124, 0.3009296, 0.3286468");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.2255300, 0.2706360, 0.3157420, 0.3608480, 0.4059540", \
                        "0.2931890, 0.3428056, 0.3924222, 0.4420388, 0.4916554", \
                        "0.3608480, 0.4149752, 0.4691024, 0.5232296, 0.5773568", \
                        "0.4285070, 0.4871448, 0.5457826, 0.6044204, 0.6630582", \
                        "0.4961660, 0.5593144, 0.6224628, 0.6856112, 0.7487596");
                }
                rise_transition ("delay_5x5") {
                    values("0.0953800, 0.1144560, 0.1335320, 0.1526080, 0.1716840", \
                        "0.1239940, 0.1449776, 0.1659612, 0.1869448, 0.2079284", \
                        "0.1526080, 0.1754992, 0.1983904, 0.2212816, 0.2441728", \
                        "0.1812220, 0.2060208, 0.2308196, 0.2556184, 0.2804172", \
                        "0.2098360, 0.2365424, 0.2632488, 0.2899552, 0.3166616");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0277400, 0.0332880, 0.0388360, 0.0443840, 0.0499320", \
                        "0.0360620, 0.0421648, 0.0482676, 0.0543704, 0.0604732", \
                        "0.0443840, 0.0510416, 0.0576992, 0.0643568, 0.0710144", \
                        "0.0527060, 0.0599184, 0.0671308, 0.0743432, 0.0815556", \
                        "0.0610280, 0.0687952, 0.0765624, 0.0843296, 0.0920968");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0176700, 0.0212040, 0.0247380, 0.0282720, 0.0318060", \
                        "0.0229710, 0.0268584, 0.0307458, 0.0346332, 0.0385206", \
                        "0.0282720, 0.0325128, 0.0367536, 0.0409944, 0.0452352", \
                        "0.0335730, 0.0381672, 0.0427614, 0.0473556, 0.0519498", \
                        "0.0388740, 0.0438216, 0.0487692, 0.0537168, 0.0586644");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0229900, 0.0275880, 0.0321860, 0.0367840, 0.0413820", \
                        "0.0298870, 0.0349448, 0.0400026, 0.0450604, 0.0501182", \
                        "0.0367840, 0.0423016, 0.0478192, 0.0533368, 0.0588544", \
                        "0.0436810, 0.0496584, 0.0556358, 0.0616132, 0.0675906", \
                        "0.0505780, 0.0570152, 0.0634524, 0.0698896, 0.0763268");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0222300, 0.0266760, 0.0311220, 0.0355680, 0.0400140", \
                        "0.0288990, 0.0337896, 0.0386802, 0.0435708, 0.0484614", \
                        "0.0355680, 0.0409032, 0.0462384, 0.0515736, 0.0569088", \
                        "0.0422370, 0.0480168, 0.0537966, 0.0595764, 0.0653562", \
                        "0.0489060, 0.0551304, 0.0613548, 0.0675792, 0.0738036");
                }
            }
        }
    }
}
