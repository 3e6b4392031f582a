/* Y without its power group on VPHI */
library ("zirad__tt_027C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    power_lut_template ("energy_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.74, 1.48, 2.95, 14.8, 73.8");
        index_2 ("0.001, 0.00325, 0.0065, 0.00975, 0.013");
    }
    power_lut_template ("energy_5") {
        variable_1 : "input_transition_time";
        index_1 ("0.74, 1.48, 2.95, 14.8, 73.8");
    }
    cell ("zi_mq_inv_1") {
        area : 10.0096;
        pin ("A") {
            direction : "input";
            capacitance : 0.00308392;
        }
        pin ("VPHI") {
            direction : "input";
            clock : "true";
            internal_power () {
                when : "!A";
                rise_power ("energy_5") {
                    values("0.00130159, 0.00112707, 0.000913594, 0.000416986, 0.000200343");
                }
                fall_power ("energy_5") {
                    values("0, 0, 0, 0, 0");
                }
            }
            internal_power () {
                when : "A";
                rise_power ("energy_5") {
                    values("0.00147828, 0.00117738, 0.000900781, 0.000530104, 0.000400468");
                }
                fall_power ("energy_5") {
                    values("0, 0, 0, 0, 0");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.013;
        }
    }
}
