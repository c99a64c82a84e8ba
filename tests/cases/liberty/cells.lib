library ("demo_tt_1v80") {
    /* made-up values in the shape of the kit's text */
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2000000000;
    default_operating_conditions : "demo_tt";
    operating_conditions ("demo_tt") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("demo__inv_2") {
        leakage_power () {
            value : 0.0031000000;
            when : "A";
        }
        area : 3.7536000000;
        cell_footprint : "demo__inv";
        cell_leakage_power : 0.0025000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0045000000;
            direction : "input";
            max_transition : 1.5000000000;
            rise_capacitance : 0.0047000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2500000000;
            max_transition : 1.4900000000;
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0210000000, 0.0340000000, 0.1500000000", \
                        "0.0410000000, 0.0620000000, 0.1900000000", \
                        "0.1800000000, 0.2300000000, 0.4100000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0250000000, 0.0400000000, 0.1800000000", \
                        "0.0480000000, 0.0710000000, 0.2200000000", \
                        "0.2000000000, 0.2600000000, 0.4700000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0110000000, 0.0300000000, 0.2000000000", \
                        "0.0350000000, 0.0500000000, 0.2200000000", \
                        "0.1500000000, 0.1700000000, 0.3000000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0130000000, 0.0360000000, 0.2500000000", \
                        "0.0390000000, 0.0580000000, 0.2700000000", \
                        "0.1600000000, 0.1900000000, 0.3600000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("demo__and2_1") {
        area : 6.2560000000;
        cell_footprint : "demo__and2";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0016000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.1500000000");
                    values("0.1100000000, 0.1400000000, 0.3000000000", \
                        "0.1600000000, 0.1900000000, 0.3500000000", \
                        "0.3300000000, 0.3700000000, 0.5400000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.1500000000");
                    values("0.0900000000, 0.1300000000, 0.4100000000", \
                        "0.1200000000, 0.1600000000, 0.4400000000", \
                        "0.2400000000, 0.2900000000, 0.5800000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.1500000000");
                    values("0.0200000000, 0.0400000000, 0.1500000000", \
                        "0.0300000000, 0.0500000000, 0.1600000000", \
                        "0.0700000000, 0.0900000000, 0.2000000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.1500000000");
                    values("0.0300000000, 0.0800000000, 0.4500000000", \
                        "0.0400000000, 0.0900000000, 0.4600000000", \
                        "0.0600000000, 0.1100000000, 0.4800000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.0800000000");
                    values("0.1200000000, 0.1500000000, 0.2300000000", \
                        "0.1700000000, 0.2000000000, 0.2800000000", \
                        "0.3400000000, 0.3800000000, 0.4600000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.0800000000");
                    values("0.1000000000, 0.1400000000, 0.2500000000", \
                        "0.1300000000, 0.1700000000, 0.2800000000", \
                        "0.2500000000, 0.3000000000, 0.4100000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.0800000000");
                    values("0.0210000000, 0.0410000000, 0.0900000000", \
                        "0.0310000000, 0.0510000000, 0.1000000000", \
                        "0.0710000000, 0.0910000000, 0.1400000000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0200000000, 0.0800000000");
                    values("0.0310000000, 0.0810000000, 0.2200000000", \
                        "0.0410000000, 0.0910000000, 0.2300000000", \
                        "0.0610000000, 0.1110000000, 0.2500000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
