/* ======================================================================
 * nonnumeric.lib            a word among the table values
 * ======================================================================
 */
library ("kisma__case_broken") {
    time_unit : "1ns";
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("1, 2, 4");
    }

    cell ("kisma__inv_1") {
        area : 6.9;
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pin ("A") {
            direction : input;
            capacitance : 3.8;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    values ("11.1, 12.2, 13.3", \
                            "21.4, 22.5, none", \
                            "31.7, 32.8, 33.9");
                }
            }
        }
    }
}
