/* ======================================================================
 * functions.lib             cells the generator refuses
 * ======================================================================
 */
library ("kisma__case_functions") {
    time_unit : "1ns";
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("1, 2, 4");
    }

    cell ("kisma__badpin_1") {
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
        pin ("Y") {
            direction : output;
            function : "!B";
        }
    }

    cell ("kisma__badchar_1") {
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
        pin ("Y") {
            direction : output;
            function : "A'";
        }
    }

    cell ("kisma__even_1") {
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
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_template") {
                    index_1 ("10, 20, 40, 80");
                    index_2 ("1, 2, 4");
                    values ("1.1, 1.2, 1.3", \
                            "2.1, 2.2, 2.3", \
                            "3.1, 3.2, 3.3", \
                            "4.1, 4.2, 4.3");
                }
                cell_fall ("delay_template") {
                    index_1 ("10, 20, 40, 80");
                    index_2 ("1, 2, 4");
                    values ("5.1, 5.2, 5.3", \
                            "6.1, 6.2, 6.3", \
                            "7.1, 7.2, 7.3", \
                            "8.1, 8.2, 8.3");
                }
            }
        }
    }
}
