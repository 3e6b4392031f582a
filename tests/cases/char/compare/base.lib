library ("typical") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.74, 1.48");
        index_2 ("0.001, 0.014");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.74, 73.8");
        index_2 ("0.74, 73.8");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.74, 1.48");
        index_2 ("0.001, 0.014");
    }
    power_lut_template ("energy_2") {
        variable_1 : "input_transition_time";
        index_1 ("0.74, 1.48");
    }
    cell ("zi_mq_inv_1") {
        area : 10.0096;
        cell_leakage_power : 396.142;
        leakage_power () {
            when : "!A&VPHI";
            value : 1227.47;
        }
        leakage_power () {
            when : "A&VPHI";
            value : 357.071;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00312975;
            timing () {
                related_pin : "VPHI";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    values("0.1000, 0.621", \
                        "27.00, 33.31");
                }
                fall_constraint ("constraint_2x2") {
                    values("0.939, 17.75", \
                        "30.87, 46.10");
                }
            }
            timing () {
                related_pin : "VPHI";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    values("-0.420, 16.43", \
                        "-25.00, -28.27");
                }
                fall_constraint ("constraint_2x2") {
                    values("-0.648, -7.951", \
                        "-26.07, -38.79");
                }
            }
        }
        pin ("VPHI") {
            direction : "input";
            clock : "true";
            capacitance : 0.00361793;
            internal_power () {
                when : "!A";
                rise_power ("energy_2") {
                    values("0.00144, 0.00119");
                }
                fall_power ("energy_2") {
                    values("0, 0");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.014;
            internal_power () {
                related_pin : "VPHI";
                rise_power ("energy_2x2") {
                    values("0.001500, 0.0156", \
                        "0.00243, 0.0154");
                }
                fall_power ("energy_2x2") {
                    values("0.00134, 0.0173", \
                        "0.00104, 0.0148");
                }
            }
            timing () {
                related_pin : "VPHI";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.74, 1.48");
                    index_2 ("0.001, 0.014");
                    values("0.0500, 1.563", \
                        "1.007, 30.00");
                }
                cell_fall ("delay_2x2") {
                    values("0.477, 0.863", \
                        "0.833, 1.285");
                }
                rise_transition ("delay_2x2") {
                    values("0.0400, 2.199", \
                        "0.585, 12.50");
                }
                fall_transition ("delay_2x2") {
                    values("0.185, 0.809", \
                        "0.281, 0.870");
                }
            }
        }
    }
}
