/* ------------------------------------------------------------------------
 * fdc_delays_small.lib    round-number Liberty for the delay script tests
 * ------------------------------------------------------------------------ */
library ("small_tt") {
    time_unit : "1ns";
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.002, 0.004");
                    values("0.10, 0.20, 0.40", \
                        "0.30, 0.40, 0.60");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.002, 0.004");
                    values("0.15, 0.25, 0.45", \
                        "0.35, 0.45, 0.65");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.002, 0.004");
                    values("0.02, 0.04, 0.08", \
                        "0.03, 0.05, 0.09");
                }
                rise_transition ("del_1_2_3") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.002, 0.004");
                    values("0.03, 0.06, 0.12", \
                        "0.04, 0.07, 0.13");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("A") {
            capacitance : 0.0044;
        }
        pin ("X") {
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.10, 0.30", "0.20, 0.40");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.10, 0.30", "0.20, 0.40");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.02, 0.04", "0.02, 0.04");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.02, 0.04", "0.02, 0.04");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.50, 0.70", "0.60, 0.80");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.05, 0.25", "0.15, 0.35");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.02, 0.04", "0.02, 0.04");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.11");
                    index_2("0.001, 0.003");
                    values("0.02, 0.04", "0.02, 0.04");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
