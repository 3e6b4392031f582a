library (case) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.48, 14.8");
        index_2 ("0.001, 0.014");
    }
    lu_table_template ("constraint_1x1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.48");
        index_2 ("1.48");
    }
    cell (zi_mq_inv_1) {
        pin (A) {
            direction : "input";
            timing () {
                related_pin : "VPHI";
                timing_type : "setup_falling";
                rise_constraint ("constraint_1x1") {
                    values("1.05708");
                }
                fall_constraint ("constraint_1x1") {
                    values("1.58263");
                }
            }
            timing () {
                related_pin : "VPHI";
                timing_type : "hold_falling";
                rise_constraint ("constraint_1x1") {
                    values("-0.771442");
                }
                fall_constraint ("constraint_1x1") {
                    values("-1.18786");
                }
            }
        }
        pin (Y) {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    values("1, 1", "1, 1");
                }
                cell_fall ("delay_2x2") {
                    values("1, 1", "1, 1");
                }
                rise_transition ("delay_2x2") {
                    values("9, 9", "9, 9");
                }
                fall_transition ("delay_2x2") {
                    values("9, 9", "9, 9");
                }
            }
            timing () {
                related_pin : "VPHI";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    values("1.4682, 2.0048", "8.4596, 9.0221");
                }
                cell_fall ("delay_2x2") {
                    values("0.8741, 1.2852", "5.9382, 6.6901");
                }
                rise_transition ("delay_2x2") {
                    values("0.5856, 2.2247", "11.3183, 4.0965");
                }
                fall_transition ("delay_2x2") {
                    values("0.2816, 0.8707", "2.4043, 2.69");
                }
            }
        }
    }
}
