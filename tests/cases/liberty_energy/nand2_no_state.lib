/* VPHI without its power group for A&B */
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
    cell ("zi_mq_nand2_1") {
        area : 10.0096;
        pin ("VPHI") {
            direction : "input";
            clock : "true";
            capacitance : 0.00398642;
            internal_power () {
                when : "!A&!B";
                rise_power ("energy_5") {
                    values("0.00123606, 0.00107938, 0.00082266, 0.000360086, 0.000168105");
                }
                fall_power ("energy_5") {
                    values("0, 0, 0, 0, 0");
                }
            }
            internal_power () {
                when : "!A&B";
                rise_power ("energy_5") {
                    values("0.0011231, 0.000946384, 0.000757293, 0.000347144, 0.000164144");
                }
                fall_power ("energy_5") {
                    values("0, 0, 0, 0, 0");
                }
            }
            internal_power () {
                when : "A&!B";
                rise_power ("energy_5") {
                    values("0.00113156, 0.000915326, 0.000736988, 0.000346187, 0.000170921");
                }
                fall_power ("energy_5") {
                    values("0, 0, 0, 0, 0");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.009;
            internal_power () {
                related_pin : "VPHI";
                rise_power ("energy_5x5") {
                    index_1 ("0.74, 1.48, 2.95, 14.8, 73.8");
                    index_2 ("0.001, 0.00225, 0.0045, 0.00675, 0.009");
                    values("0.00385054, 0.00520524, 0.00768355, 0.0101197, 0.0124746", \
                        "0.00330959, 0.00446585, 0.00673682, 0.00915033, 0.0116272", \
                        "0.00288937, 0.00385564, 0.0057625, 0.00782852, 0.0100204", \
                        "0.0022765, 0.0029513, 0.00425326, 0.0056481, 0.0071183", \
                        "0.00192463, 0.00243501, 0.00341556, 0.00444879, 0.00552505");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.74, 1.48, 2.95, 14.8, 73.8");
                    index_2 ("0.001, 0.00225, 0.0045, 0.00675, 0.009");
                    values("0.0015391, 0.00298447, 0.00578371, 0.00871243, 0.0116103", \
                        "0.00119872, 0.00237054, 0.00466519, 0.00717586, 0.00985906", \
                        "0.000949379, 0.00192081, 0.00379842, 0.00583993, 0.00803466", \
                        "0.000588745, 0.00127892, 0.0025681, 0.00393354, 0.00536985", \
                        "0.000383327, 0.000904561, 0.00189805, 0.00291917, 0.00398344");
                }
            }
        }
    }
}
