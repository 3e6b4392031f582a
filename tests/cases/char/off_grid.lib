library ("typical") {
    time_unit : "1ns";
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.74, 1.48");
        index_2 ("0.001, 0.02");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.74, 1.48");
        index_2 ("0.74, 1.48");
    }
    cell ("zi_mq_inv_1") {
        pin ("A") {
            direction : "input";
            timing () {
                related_pin : "VPHI";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") { values("0.5, 1.0", \
                "1.5, 2.0"); }
                fall_constraint ("constraint_2x2") { values("0.25, 0.5", \
                "0.75, 1.0"); }
            }
            timing () {
                related_pin : "VPHI";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") { values("-0.5, -1.0", \
                "-1.5, -2.0"); }
                fall_constraint ("constraint_2x2") { values("-0.25, -0.5", \
                "-0.75, -1.0"); }
            }
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "VPHI";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") { values("1, 2", \
                "3, 4"); }
                cell_fall ("delay_2x2") { values("2, 4", \
                "6, 8"); }
            }
        }
    }
}
