library ("small") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.002;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.10, 0.20", \
                           "0.14, 0.24");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.05, 0.15", \
                           "0.07, 0.17");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.10, 0.10", \
                           "0.10, 0.10");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.10, 0.10", \
                           "0.10, 0.10");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        pin ("Q") {
            timing () {
                related_pin : "GATE";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.40, 0.40", "0.40, 0.40");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.30, 0.30", "0.30, 0.30");
                }
            }
            timing () {
                related_pin : "D";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.50, 0.50", "0.50, 0.50");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.20, 0.20", "0.20, 0.20");
                }
            }
            timing () {
                related_pin : "D";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.45, 0.45", "0.45, 0.45");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.001, 0.011");
                    values("0.25, 0.25", "0.25, 0.25");
                }
            }
        }
    }
}
