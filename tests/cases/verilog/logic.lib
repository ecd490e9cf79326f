/* ======================================================================
 * logic.lib                 two-input gates
 * ======================================================================
 */
library ("kisma__case_logic") {
    time_unit : "1ns";
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("1, 2, 4");
    }

    cell ("kisma__nand2_1") {
        area : 9.2;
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
        pin ("B") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("1.11, 1.12, 1.13", \
                            "1.21, 1.22, 1.23", \
                            "1.31, 1.32, 1.33");
                }
                cell_fall ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("2.11, 2.12, 2.13", \
                            "2.21, 2.22, 2.23", \
                            "2.31, 2.32, 2.33");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("3.11, 3.12, 3.13", \
                            "3.21, 3.22, 3.23", \
                            "3.31, 3.32, 3.33");
                }
                cell_fall ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("4.11, 4.12, 4.13", \
                            "4.21, 4.22, 4.23", \
                            "4.31, 4.32, 4.33");
                }
            }
        }
    }

    cell ("kisma__or2_1") {
        area : 9.2;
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
        pin ("B") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "A+B";
        }
    }

    cell ("kisma__xor2_1") {
        area : 9.2;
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
        pin ("B") {
            direction : input;
            capacitance : 2;
        }
        pin ("Y") {
            direction : output;
            function : "A^B";
        }
    }
}
