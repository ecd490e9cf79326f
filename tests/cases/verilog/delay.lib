/* ======================================================================
 * delay.lib                 5 x 3 tables, every entry distinct
 * ======================================================================
 */
library ("kisma__case_delay") {
    time_unit : "1ns";
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40, 80, 160");
        index_2 ("1, 2, 4");
    }

    cell ("kisma__slowrise_1") {
        area : 6.9;
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_template") {
                    values ("100.0000, 110.0001, 120.0002", \
                            "130.0003, 140.0004, 150.0005", \
                            "160.0006, 170.0007, 180.0008", \
                            "190.0009, 200.0010, 210.0011", \
                            "220.0012, 230.0013, 240.0014");
                }
                cell_fall ("delay_template") {
                    values ("50.0000, 51.0001, 52.0002", \
                            "53.0003, 54.0004, 55.0005", \
                            "56.0006, 57.0007, 58.0008", \
                            "59.0009, 60.0010, 61.0011", \
                            "62.0012, 63.0013, 64.0014");
                }
            }
        }
    }

    cell ("kisma__slowfall_1") {
        area : 6.9;
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pin ("A") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_template") {
                    values ("60.0000, 61.0001, 62.0002", \
                            "63.0003, 64.0004, 65.0005", \
                            "66.0006, 67.0007, 68.0008", \
                            "69.0009, 70.0010, 71.0011", \
                            "72.0012, 73.0013, 74.0014");
                }
                cell_fall ("delay_template") {
                    values ("200.0000, 210.0001, 220.0002", \
                            "230.0003, 240.0004, 250.0005", \
                            "260.0006, 270.0007, 280.0008", \
                            "290.0009, 300.0010, 310.0011", \
                            "320.0012, 330.0013, 340.0014");
                }
            }
        }
    }
}
