/* ======================================================================
 * good.lib                  small flop Liberty for the constraint check
 * ======================================================================
 * A flop's setup and hold is the
 * least time at which its output switches as the function says, ends
 * within 10 % of its rail and crosses VDD/2 no more than 10 %
 * later than with the event far away.
 */
library ("case_tt_025C_0v40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    nom_temperature : 25;
    nom_voltage : 0.4;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("100, 1000");
        index_2 ("100, 1000");
    }
    cell ("kisma__dfrlc_1") {
        /* constraints found by bisection to within 50 ns, in at most 10 steps */
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("100, 1000");
                    index_2 ("100, 1000");
                    values ("2000, 2100", \
                            "1900, -300");
                }
                fall_constraint ("constraint_template") {
                    values ("1500, 1600", \
                            "1400, 1700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("100, 1000");
                    index_2 ("100, 1000");
                    values ("250, 200", \
                            "500, 450");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("100, 1000");
                    index_2 ("100, 1000");
                    values ("60, 70", \
                            "350, 300");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("100, 1000");
                    index_2 ("2, 4");
                    values ("2000, 2400", \
                            "3000, 3400");
                }
                cell_fall ("delay_template") {
                    index_1 ("100, 1000");
                    index_2 ("2, 4");
                    values ("3500, 3900", \
                            "4500, 4900");
                }
            }
        }
    }
}
