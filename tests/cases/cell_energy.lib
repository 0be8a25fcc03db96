/* ----------------------------------------------------------------------------
   cell_energy.lib  two cells with known energies
   ---------------------------------------------------------------------------- */
library ("cases_tt_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    operating_conditions ("tt_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("case_dff") {
        area : 20.0;
        cell_leakage_power : 10.000000000;
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0200000000, 0.0400000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0100000000, 0.0300000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("case_and") {
        area : 6.0;
        cell_leakage_power : 5.0000000000;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0020000000, 0.0020000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("-0.0010000000, -0.0010000000");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0000000000, 0.0000000000", \
                        "0.0200000000, 0.0200000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.0100000000, 0.0200000000", \
                        "0.0300000000, 0.0400000000");
                }
            }
        }
    }
}
