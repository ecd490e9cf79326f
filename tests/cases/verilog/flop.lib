/* ======================================================================
 * flop.lib                  one flop with its ff group
 * ======================================================================
 */
library ("kisma__case_flop") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, ff);

    cell ("kisma__dfrlc_1") {
        area : 22.5;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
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
        pin ("CLK") {
            direction : input;
            clock : true;
        }
        pin ("D") {
            direction : input;
        }
        pin ("RESET_B") {
            direction : input;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
