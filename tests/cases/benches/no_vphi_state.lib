/* VPHI without its power group for A low */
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
            internal_power () {
                related_pin : "VPHI";
                rise_power ("energy_5x5") {
                    values("0.00284826, 0.00513794, 0.00861537, 0.0119276, 0.0148418", \
                        "0.00244492, 0.00439524, 0.00753384, 0.0109101, 0.01439", \
                        "0.00213674, 0.00378737, 0.00645392, 0.00935643, 0.0124555", \
                        "0.00167164, 0.00285592, 0.00471928, 0.00672373, 0.00883758", \
                        "0.00137975, 0.00229977, 0.00373123, 0.00522005, 0.00678553");
                }
                fall_power ("energy_5x5") {
                    values("0.00132611, 0.00376029, 0.00770245, 0.0119076, 0.016068", \
                        "0.00101872, 0.00299203, 0.00619856, 0.00976903, 0.0136219", \
                        "0.000797955, 0.00244044, 0.00506881, 0.00796819, 0.0111025", \
                        "0.000462281, 0.00164538, 0.00346738, 0.00541677, 0.00748009", \
                        "0.000248146, 0.00117035, 0.00257912, 0.00405796, 0.00559674");
                }
            }
        }
    }
}
