/* ======================================================================
 * inv.lib                   one inverter, 3 x 3 tables
 * ======================================================================
 */
library ("kisma__case_inv") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, ff);
    voltage_map ("VPWR", 0.4);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("1, 2, 4");
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 20, 40");
        index_2 ("1, 2, 4");
    }

    cell ("kisma__inv_1") {
        area : 6.9;
        cell_leakage_power : 1.5;
        leakage_power () {
            value : 0.5;
            when : "!A";
        }
        leakage_power () {
            value : 2.5;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 3.8;
            rise_capacitance : 3.7;
            fall_capacitance : 3.9;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 4;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("11.1, 12.2, 13.3", \
                            "21.4, 22.5, 23.6", \
                            "31.7, 32.8, 33.9");
                }
                rise_transition ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("5.1, 6.2, 7.3", \
                            "8.4, 9.5, 10.6", \
                            "11.7, 12.8, 13.9");
                }
                cell_fall ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("14.1, 15.2, 16.3", \
                            "24.4, 25.5, 26.6", \
                            "34.7, 35.8, 36.9");
                }
                fall_transition ("delay_template") {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 2, 4");
                    values ("4.1, 4.2, 4.3", \
                            "4.4, 4.5, 4.6", \
                            "4.7, 4.8, 4.9");
                }
            }
            /* indices left to the template */
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23", \
                            "0.31, 0.32, 0.33");
                }
                fall_power ("energy_template") {
                    values ("-0.01, -0.02, -0.03", \
                            "-0.04, -0.05, -0.06", \
                            "-0.07, -0.08, -0.09");
                }
            }
        }
    }
}
