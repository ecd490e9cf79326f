/* ======================================================================
 * physical.lib              tie, tap and fill cells
 * ======================================================================
 */
library ("kisma__case_physical") {
    time_unit : "1ns";

    cell ("kisma__tie_1") {
        area : 6.9;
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
        pin ("HI") {
            direction : output;
            function : "1";
        }
        pin ("LO") {
            direction : output;
            function : "0";
        }
    }

    cell ("kisma__tap_1") {
        area : 2.3;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
    }

    cell ("kisma__fill_1") {
        area : 2.3;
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
    }
}
