library ("diode_domino__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map("VPWR", 1.80);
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
        cell_leakage_power : 0.0231000;
        leakage_power () { value : 0.0412000; when : "!CLK&!A&!B"; }
        leakage_power () { value : 0.0050000; when : "CLK&A&B"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.0011630;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("hold_2x2") { values("0.0100000, 0.0200000", "0.0300000, 0.0400000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) { values ("-0.0380000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                fall_constraint (scalar) { values ("0.0257000"); }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0012270;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_falling";
                rise_constraint ("hold_2x2") { values("0.0100000, 0.0200000", "0.0300000, 0.0400000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) { values ("-0.0257000"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                fall_constraint (scalar) { values ("0.0196000"); }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0021450;
            timing () {
                related_pin : CLK;
                timing_type : min_pulse_width;
                rise_constraint (width) {
                    values ("0.1420000, 0.1550000, 0.2130000, 0.4790000, 1.0845720");
                }
                fall_constraint (width) {
                    values ("0.1610000, 0.1740000, 0.2360000, 0.4920000, 1.1210000");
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
                    values("0.0500000, 0.0600000, 0.0800000, 0.1200000, 0.2000000", \
                        "0.0550000, 0.0660000, 0.0880000, 0.1320000, 0.2200000", \
                        "0.0620000, 0.0740000, 0.0980000, 0.1460000, 0.2400000", \
                        "0.0750000, 0.0890000, 0.1160000, 0.1700000, 0.2750000", \
                        "0.1000000, 0.1160000, 0.1460000, 0.2060000, 0.3200000");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0812000, 0.0974400, 0.1136800, 0.1299200, 0.1461600", \
                        "0.1055600, 0.1234240, 0.1412880, 0.1591520, 0.1770160", \
                        "0.1299200, 0.1494080, 0.1688960, 0.1883840, 0.2078720", \
                        "0.1542800, 0.1753920, 0.1965040, 0.2176160, 0.2387280", \
                        "0.1786400, 0.2013760, 0.2241120, 0.2468480, 0.2695840");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0455000, 0.0546000, 0.0637000, 0.0728000, 0.0819000", \
                        "0.0591500, 0.0691600, 0.0791700, 0.0891800, 0.0991900", \
                        "0.0728000, 0.0837200, 0.0946400, 0.1055600, 0.1164800", \
                        "0.0864500, 0.0982800, 0.1101100, 0.1219400, 0.1337700", \
                        "0.1001000, 0.1128400, 0.1255800, 0.1383200, 0.1510600");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0634000, 0.0760800, 0.0887600, 0.1014400, 0.1141200", \
                        "0.0824200, 0.0963680, 0.1103160, 0.1242640, 0.1382120", \
                        "0.1014400, 0.1166560, 0.1318720, 0.1470880, 0.1623040", \
                        "0.1204600, 0.1369440, 0.1534280, 0.1699120, 0.1863960", \
                        "0.1394800, 0.1572320, 0.1749840, 0.1927360, 0.2104880");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0311000, 0.0373200, 0.0435400, 0.0497600, 0.0559800", \
                        "0.0404300, 0.0472720, 0.0541140, 0.0609560, 0.0677980", \
                        "0.0497600, 0.0572240, 0.0646880, 0.0721520, 0.0796160", \
                        "0.0590900, 0.0671760, 0.0752620, 0.0833480, 0.0914340", \
                        "0.0684200, 0.0771280, 0.0858360, 0.0945440, 0.1032520");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.1104000, 0.1324800, 0.1545600, 0.1766400, 0.1987200", \
                        "0.1435200, 0.1678080, 0.1920960, 0.2163840, 0.2406720", \
                        "0.1766400, 0.2031360, 0.2296320, 0.2561280, 0.2826240", \
                        "0.2097600, 0.2384640, 0.2671680, 0.2958720, 0.3245760", \
                        "0.2428800, 0.2737920, 0.3047040, 0.3356160, 0.3665280");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0521000, 0.0625200, 0.0729400, 0.0833600, 0.0937800", \
                        "0.0677300, 0.0791920, 0.0906540, 0.1021160, 0.1135780", \
                        "0.0833600, 0.0958640, 0.1083680, 0.1208720, 0.1333760", \
                        "0.0989900, 0.1125360, 0.1260820, 0.1396280, 0.1531740", \
                        "0.1146200, 0.1292080, 0.1437960, 0.1583840, 0.1729720");
                }
                rise_transition ("delay_5x5") {
                    values("0.1187000, 0.1424400, 0.1661800, 0.1899200, 0.2136600", \
                        "0.1543100, 0.1804240, 0.2065380, 0.2326520, 0.2587660", \
                        "0.1899200, 0.2184080, 0.2468960, 0.2753840, 0.3038720", \
                        "0.2255300, 0.2563920, 0.2872540, 0.3181160, 0.3489780", \
                        "0.2611400, 0.2943760, 0.3276120, 0.3608480, 0.3940840");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0502000, 0.0602400, 0.0702800, 0.0803200, 0.0903600", \
                        "0.0652600, 0.0763040, 0.0873480, 0.0983920, 0.1094360", \
                        "0.0803200, 0.0923680, 0.1044160, 0.1164640, 0.1285120", \
                        "0.0953800, 0.1084320, 0.1214840, 0.1345360, 0.1475880", \
                        "0.1104400, 0.1244960, 0.1385520, 0.1526080, 0.1666640");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0146000, 0.0175200, 0.0204400, 0.0233600, 0.0262800", \
                        "0.0189800, 0.0221920, 0.0254040, 0.0286160, 0.0318280", \
                        "0.0233600, 0.0268640, 0.0303680, 0.0338720, 0.0373760", \
                        "0.0277400, 0.0315360, 0.0353320, 0.0391280, 0.0429240", \
                        "0.0321200, 0.0362080, 0.0402960, 0.0443840, 0.0484720");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0093000, 0.0111600, 0.0130200, 0.0148800, 0.0167400", \
                        "0.0120900, 0.0141360, 0.0161820, 0.0182280, 0.0202740", \
                        "0.0148800, 0.0171120, 0.0193440, 0.0215760, 0.0238080", \
                        "0.0176700, 0.0200880, 0.0225060, 0.0249240, 0.0273420", \
                        "0.0204600, 0.0230640, 0.0256680, 0.0282720, 0.0308760");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.0531329, 0.122474, 0.282311, 0.650743");
                    index_2("0.0005, 0.0013, 0.0034085, 0.0089, 0.0232");
                    values("0.0121000, 0.0145200, 0.0169400, 0.0193600, 0.0217800", \
                        "0.0157300, 0.0183920, 0.0210540, 0.0237160, 0.0263780", \
                        "0.0193600, 0.0222640, 0.0251680, 0.0280720, 0.0309760", \
                        "0.0229900, 0.0261360, 0.0292820, 0.0324280, 0.0355740", \
                        "0.0266200, 0.0300080, 0.0333960, 0.0367840, 0.0401720");
                }
            }
        }
    }
}
